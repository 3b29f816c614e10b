* drift: gain over temperature, range H
* ---------------------------------------------------------------------------
* drift.sp    Gain at -20 C and 85 C
* ---------------------------------------------------------------------------
* The gain is the mean over both chopper states and both DEM states, each a
* two-point DC transfer from zero to full scale. The sweep starts at zero,
* where the operating point converges from the guesses.

.include spice/cfia.spice
.include benches/nodeset_cfia.spice

Vdd     vdd         0    {vdd}
Vlogic  vdd_logic   0    {vdd_logic}
Ibias   vdd         ibias {2u*bias_scale}

* ---------------------------------------------------------------------------
* Input at mid-supply, 2 kOhm a side as the bridge
* ---------------------------------------------------------------------------
Bcm     cm_source 0 v = v(vdd)/2
Vsig    vsig 0 0
Bp      drive_p 0 v = v(cm_source) + v(vsig)/2
Bn      drive_n 0 v = v(cm_source) - v(vsig)/2
Rp      drive_p inp 2k
Rn      drive_n inn 2k

* state = chopper + 2 DEM
Vstate  state 0 0
Bchop   chop_source 0 v = (v(state) > 0.5 && v(state) < 1.5) || v(state) > 2.5 ? v(vdd_logic) : 0
Bdem    dem_source  0 v = v(state) > 1.5 ? v(vdd_logic) : 0
Rchop   chop_source chop 1k
Rdem    dem_source  dem  1k
Rrange  range  0  1k
Ren     vdd_logic en 1k

XDUT vdd 0 vdd_logic inp inn outp outn ibias chop dem range en cfia
Cload_p outp 0 4p
Cload_n outn 0 4p

.options reltol=1e-4

.control
option temp = -20
op
dc vsig 0 15m 15m vstate 0 3 1
let output = v(outp) - v(outn)
let input  = v(inp) - v(inn)
let gain_cold = 0.25*((output[1]-output[0])/(input[1]-input[0]) + (output[3]-output[2])/(input[3]-input[2]) + (output[5]-output[4])/(input[5]-input[4]) + (output[7]-output[6])/(input[7]-input[6]))

option temp = 85
op
dc vsig 0 15m 15m vstate 0 3 1
let output = v(outp) - v(outn)
let input  = v(inp) - v(inn)
let gain_hot = 0.25*((output[1]-output[0])/(input[1]-input[0]) + (output[3]-output[2])/(input[3]-input[2]) + (output[5]-output[4])/(input[5]-input[4]) + (output[7]-output[6])/(input[7]-input[6]))

let drift = 1e6*abs(gain_hot - dc1.gain_cold)/dc1.gain_cold/105
echo "gain_drift_ppm_per_c = $&drift"
.endc
.end
