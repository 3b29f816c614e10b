* inl: DC transfer over range H, mean of both chopper states
* ---------------------------------------------------------------------------
* inl.sp    Endpoint-line INL of the chopper-averaged DC transfer
* ---------------------------------------------------------------------------

.include spice/cfia.spice
.include benches/fixture.spice
.include benches/nodeset_cfia.spice

Vdd     vdd         0    {vdd}
Vlogic  vdd_logic   0    {vdd_logic}
Ibias   vdd         ibias {2u*bias_scale}

Vsig    vsig 0 0
XBRIDGE vdd 0 inp inn vsig fixture_bridge

* chopper state from the outer sweep
Vstate  state 0 0
Bchop   chop_source 0 v = v(state) > 0.5 ? v(vdd_logic) : 0
Rchop   chop_source chop 1k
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
* The operating point at zero input converges from the guesses, and each
* half of the sweep starts there and walks out to full scale.
op
dc vsig 0 15m 1m vstate 0 1 1
let rising = 0.5*((v(outp) - v(outn))[0,15] + (v(outp) - v(outn))[16,31])
let rising_in = 0.5*((v(inp) - v(inn))[0,15] + (v(inp) - v(inn))[16,31])

dc vsig 0 -15m -1m vstate 0 1 1
let falling = 0.5*((v(outp) - v(outn))[0,15] + (v(outp) - v(outn))[16,31])
let falling_in = 0.5*((v(inp) - v(inn))[0,15] + (v(inp) - v(inn))[16,31])

let slope = (dc1.rising[15] - falling[15])/(dc1.rising_in[15] - falling_in[15])
let error_rising = dc1.rising - (falling[15] + slope*(dc1.rising_in - falling_in[15]))
let error_falling = falling - (falling[15] + slope*(falling_in - falling_in[15]))
let inl = 1e6*max(vecmax(abs(error_rising)), vecmax(abs(error_falling)))/3
echo "inl_h_ppm = $&inl"
echo "# endpoint slope $&slope"
.endc
.end
