* inl: DC transfer over range H, mean of both chopper states
* ---------------------------------------------------------------------------
* inl.sp    Endpoint-line INL of the chopper-averaged DC transfer
* ---------------------------------------------------------------------------

.include spice/cfia.spice
.include benches/fixture.spice
.include benches/nodeset_cfia.spice

Vdd     vdd_source  0    {vdd}
Rdd     vdd_source  vdd  1
Cdecap  vdd         0    1n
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
dc vsig -15m 15m 1m vstate 0 1 1
let points = 31
let output = v(outp) - v(outn)
let input  = v(inp) - v(inn)
let vout = 0.5*(output[0,30] + output[31,61])
let vin  = 0.5*(input[0,30] + input[31,61])
let slope = (vout[30] - vout[0])/(vin[30] - vin[0])
let error = vout - (vout[0] + slope*(vin - vin[0]))
let inl = 1e6*vecmax(abs(error))/3
echo "inl_h_ppm = $&inl"
echo "# endpoint slope $&slope"
.endc
.end
