* inl: DC transfer over range H, mean of both chopper states
* ---------------------------------------------------------------------------
* inl.sp    Endpoint-line INL of the chopper-averaged DC transfer
* ---------------------------------------------------------------------------
* Each chopper state is a circuit of its own, reset with its own operating
* point guesses. Each half of the sweep starts at zero input, where the
* operating point converges from them, and walks out to full scale.

.include spice/cfia.spice
.include benches/wire_loads.spice
.include benches/fixture.spice
.include benches/nodeset_cfia.spice

.param range_select = 0
.param chop_state   = 0
.param dem_state    = 0

Vdd     vdd         0    {vdd}
Vlogic  vdd_logic   0    {vdd_logic}
Ibias   vdd         ibias {2u*bias_scale}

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

.options reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
* A failed analysis leaves the last plot current, and its vectors would be
* read again. Each analysis starts with no plots, and the sums are kept in
* the const plot.
let rising    = vector(16)*0
let rising_in = vector(16)*0
let falling    = vector(16)*0
let falling_in = vector(16)*0

* The figure is printed only from operating points that the circuit is meant
* to hold, with the outputs at mid-supply and the differential output at the
* nominal gain of 100 times the input within 2 % of full scale.
let common_error = 0
let output_error = 0

foreach chop 0 1
  alterparam chop_state = $chop
  reset

  destroy all
  dc vsig 0 15m 1m
  setplot const
  let rising    = rising + 0.5*(dc1.outp - dc1.outn)
  let rising_in = rising_in + 0.5*(dc1.inp - dc1.inn)
  let common_error = max(common_error, vecmax(abs(dc1.outp + dc1.outn - dc1.vdd))/2)
  let output_error = max(output_error, vecmax(abs(dc1.outp - dc1.outn - 100*(dc1.inp - dc1.inn))))

  destroy all
  dc vsig 0 -15m -1m
  setplot const
  let falling    = falling + 0.5*(dc1.outp - dc1.outn)
  let falling_in = falling_in + 0.5*(dc1.inp - dc1.inn)
  let common_error = max(common_error, vecmax(abs(dc1.outp + dc1.outn - dc1.vdd))/2)
  let output_error = max(output_error, vecmax(abs(dc1.outp - dc1.outn - 100*(dc1.inp - dc1.inn))))
end

let slope = (rising[15] - falling[15])/(rising_in[15] - falling_in[15])
let error_rising = rising - (falling[15] + slope*(rising_in - falling_in[15]))
let error_falling = falling - (falling[15] + slope*(falling_in - falling_in[15]))
let inl = 1e6*max(vecmax(abs(error_rising)), vecmax(abs(error_falling)))/3
if common_error < 0.05 & output_error < 0.03
  echo "inl_h_ppm = $&inl"
else
  echo "# wrong operating point, common mode off by $&common_error V, differential output off by $&output_error V"
end
echo "# endpoint slope $&slope"

* Curves for the datasheet. A record needs a plot with a scale, so the last
* sweep's plot carries them, each with a scale column that is not read.
setplot dc1
unset wr_singlescale
let input_rising   = const.rising_in
let output_rising  = const.rising
let input_falling  = const.falling_in
let output_falling = const.falling
wrdata inl.dat input_rising output_rising input_falling output_falling
.endc
.end
