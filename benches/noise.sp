* noise: input-referred density at the chopping frequency, range H
* ---------------------------------------------------------------------------
* noise.sp    Input noise from .noise with the choppers held
* ---------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the chopped amplifier is
* estimated by the unchopped one in chopper phase 0 at 25 kHz. The bridge
* arms are part of the figure.

.include spice/cfia.spice
.include benches/wire_loads.spice
.include benches/fixture.spice
.include benches/nodeset_cfia.spice

* range H and chopper phase 0, for the guesses
.param range_select = 0
.param chop_state   = 0
.param dem_state    = 0

Vdd     vdd         0    {vdd}
Vlogic  vdd_logic   0    {vdd_logic}
Ibias   vdd         ibias {2u*bias_scale}

Vsig    vsig 0 dc 0 ac 1
XBRIDGE vdd 0 inp inn vsig fixture_bridge

Rchop   chop   0  1k
Rdem    dem    0  1k
Rrange  range  0  1k
Ren     vdd_logic en 1k

XDUT vdd 0 vdd_logic inp inn outp outn ibias chop dem range en cfia

Vref    ref     0 {vdd/2}
Vtrack  track   0 1
Vreset  reset   0 0
XADCP outp vdd 0 ref track reset fixture_adc
XADCN outn vdd 0 ref track reset fixture_adc

.options reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
* The density is read only from the operating point that the circuit is
* meant to hold, with the outputs at mid-supply and no differential output.
op
setplot const
let common_error = abs(op1.outp + op1.outn - op1.vdd)/2
let output_error = abs(op1.outp - op1.outn)
destroy op1

noise v(outp,outn) vsig lin 1 25k 25k
setplot noise1
let density = inoise_spectrum*1e9
let output_density = onoise_spectrum*1e9
if common_error < 0.05 & output_error < 0.05
  echo "density_h_nv = $&density"
else
  echo "# wrong operating point, common mode off by $&common_error V, differential output $&output_error V"
end
echo "# output density $&output_density nV/rtHz"

* spectrum for the datasheet
destroy all
noise v(outp,outn) vsig dec 10 100 1meg
setplot noise1
let input_density_nv = inoise_spectrum*1e9
wrdata noise.dat input_density_nv
.endc
.end
