* input: input current and differential input impedance, chopped
* ---------------------------------------------------------------------------
* input.sp    Input current and input impedance, chopped
* ---------------------------------------------------------------------------
* Range H, four conversions of 128 CLK periods, each one settling and one
* read chopper period. Conversions 0 and 1 read zero input and 2 and 3 read
* +FS, and every figure is the mean of a DEM pair. The input currents are
* integrated over one chopper period from the middle of a half-period, so a
* conversion must be longer than one chopper period. In conversions of 64
* every such window would hold a restart, where DEM toggles, and part of the
* next conversion.

.param clock_period = 625n
.param run_edge     = {9.5*clock_period}
.param conv_edge    = {16.5*clock_period + 5n}
.param restart      = {19.5*clock_period}
.param conv_period  = {128*clock_period}
.param half         = 20u
.param adc_phase    = {restart}
.param full_scale   = 15m
.csparam restart     = {restart}
.csparam conv_period = {conv_period}
.csparam half        = {half}
.csparam lead        = 0.2u
.csparam full_scale  = {full_scale}
* The run ends 0.1 us after the last sample, ahead of the chopper and DEM
* edges of the next restart.
.csparam stop_time   = {restart + 4*conv_period - 0.1u}

* ---------------------------------------------------------------------------
* Bridge, its signal and the input ammeters
* ---------------------------------------------------------------------------
Vsig     vsig 0 pwl(0 0 {restart+2*conv_period+0.1u} 0 {restart+2*conv_period+1.1u} {full_scale})
XBRIDGE  vdd 0 bridge_p bridge_n vsig fixture_bridge
Vinput_p bridge_p inp 0
Vinput_n bridge_n inn 0

* ---------------------------------------------------------------------------
* Conversion reset, range and enable
* ---------------------------------------------------------------------------
Vconv   conv_source   0 pulse(0 {vdd_logic} {conv_edge} 0.2n 0.2n {20*clock_period} {conv_period})
Ven     en_source     0 pwl(0 0 5u 0 5.2u {vdd_logic})
Rconv   conv_source   conv   1k
Rrange  range         0      1k
Ren     en_source     en     1k

.include benches/circuit_harness.spice

.options method=gear reltol=1e-3 trtol=30 abstol=1e-10 vntol=1e-5 rshunt=1e12

.control
save outp outn inp inn i(vinput_p) i(vinput_n)
tran 2u $&stop_time

* The output is sampled 0.2 us before the end of each half-period of the
* read period, as the ADC samples. The input currents are integrated over
* one whole chopper period from the middle of the first half-period, so
* that no chopper edge lies at either end of the window.
let output_difference = v(outp) - v(outn)
let input_difference  = v(inp) - v(inn)
let current_p = i(vinput_p)
let current_n = i(vinput_n)
let output_reading = vector(4)
let input_reading  = vector(4)
let common_current = vector(4)
let differential_current = vector(4)
let k = 0
while k < 4
  let read_start = restart + k*conv_period + 2*half
  let first_sample  = read_start + half - lead
  let second_sample = read_start + 2*half - lead
  let window_from   = read_start - half/2
  let window_to     = window_from + 2*half
  meas tran out_first  find output_difference at=$&first_sample
  meas tran out_second find output_difference at=$&second_sample
  meas tran in_first   find input_difference  at=$&first_sample
  meas tran in_second  find input_difference  at=$&second_sample
  meas tran charge_p   integ current_p from=$&window_from to=$&window_to
  meas tran charge_n   integ current_n from=$&window_from to=$&window_to
  let output_reading[k] = (out_first + out_second)/2
  let input_reading[k]  = (in_first + in_second)/2
  let common_current[k] = (charge_p + charge_n)/2/(2*half)
  let differential_current[k] = (charge_p - charge_n)/2/(2*half)
  let k = k + 1
end

* DEM pairs: zero input, +FS
let pair_output = vector(2)
let pair_input  = vector(2)
let pair_common = vector(2)
let pair_differential = vector(2)
let p = 0
while p < 2
  let pair_output[p] = (output_reading[2*p] + output_reading[2*p+1])/2
  let pair_input[p]  = (input_reading[2*p] + input_reading[2*p+1])/2
  let pair_common[p] = (common_current[2*p] + common_current[2*p+1])/2
  let pair_differential[p] = (differential_current[2*p] + differential_current[2*p+1])/2
  let p = p + 1
end

* Figures
let gain_h = 100
let bias_na = abs(1e9*pair_common[0])
let impedance_mohm = 1e-6*(pair_input[1] - pair_input[0])/(pair_differential[1] - pair_differential[0])
let full_scale_out = pair_output[1] - pair_output[0]
let differential_na = 1e9*(pair_differential[1] - pair_differential[0])
let zero_output = pair_output[0]
let ended = abs(time[length(time) - 1] - stop_time) lt 1n

echo "# zero-input output $&zero_output V, +FS step at the output $&full_scale_out V"
echo "# differential input current at +FS $&differential_na nA"
if ended
  if abs(full_scale_out/gain_h/full_scale - 1) < 0.02
    echo "input_bias_na = $&bias_na"
    echo "input_impedance_mohm = $&impedance_mohm"
  else
    echo "# the +FS step does not reach the output at the nominal gain, no figure read"
  end
else
  echo "# the run ended before its last sample, no figure read"
end
let timepoints = length(time)
echo "# timepoints $&timepoints"
rusage time
.endc
.end
