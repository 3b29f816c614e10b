* ---------------------------------------------------------------------------
* settle_cfia.spice    Analog top settling from a supply ramp
* ---------------------------------------------------------------------------
* benches/nodeset.py includes this after the corner's models and parameters,
* the blocks, cfia and the bench fixtures, with range_select, chop_state and
* dem_state each 0 or 1.

Vdd     vdd           0  pwl 0 0 10u {vdd}
Vlogic  vdd_logic     0  {vdd_logic}
Ibias   vdd           ibias  {2u*bias_scale}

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
