* ---------------------------------------------------------------------------
* settle_cfia.spice    Analog top settling from a supply ramp
* ---------------------------------------------------------------------------
* benches/nodeset.py includes this after the corner's models and parameters,
* the blocks, cfia and the bench fixtures, with range_select, chop_state,
* dem_state and from_zero each 0 or 1.

Vdd     vdd           0  pwl 0 0 10u {vdd}

* With from_zero set, both supplies ramp from zero and the run starts
* without an operating point, with the compliant bias source of the start-up
* bench.
.if (from_zero > 0.5)
Vlogic  vdd_logic     0  pwl 0 0 10u {vdd_logic}
Bbias   vdd           ibias  i = 2u*bias_scale*0.5*(1 + tanh((v(vdd, ibias) - 0.1)/0.03))
Cbias   ibias         0      1p
Rbias   vdd           ibias  1G
.else
Vlogic  vdd_logic     0  {vdd_logic}
Ibias   vdd           ibias  {2u*bias_scale}
.endif

Vsig    vsig 0 0
XBRIDGE vdd 0 inp inn vsig fixture_bridge

Vchop   chop_source   0  {chop_state*vdd_logic}
Rchop   chop_source   chop   1k
Vdem    dem_source    0  {dem_state*vdd_logic}
Rdem    dem_source    dem    1k
Vrange  range_source  0  {range_select*vdd_logic}
Rrange  range_source  range  1k
Ren     vdd_logic     en     1k

XDUT vdd 0 vdd_logic inp inn outp outn ibias chop dem range en cfia

Vref    ref     0 {vdd/2}
Vtrack  track   0 1
Vreset  reset   0 0
XADCP outp vdd 0 ref track reset fixture_adc
XADCN outn vdd 0 ref track reset fixture_adc

.options method=gear reltol=1e-4
