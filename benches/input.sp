* input: input current, differential input impedance and PSRR, chopped
* ---------------------------------------------------------------------------
* input.sp    Input current, input impedance and PSRR, chopped
* ---------------------------------------------------------------------------
* Range H, six conversions of 128 CLK periods, each one settling and one read
* chopper period. Conversions 0 and 1 read zero input, 2 and 3 read +FS, and
* 4 and 5 read zero input again with VDD moved by 100 mV towards the middle
* of its range. Every figure is the mean of a DEM pair.

.include spice/cfia.spice
.include benches/wire_loads.spice
.include spice/bolmira.spice
.include benches/fixture.spice
.include benches/nodeset_off_bolmira.spice

.param clock_period = 625n
.param run_edge     = {9.5*clock_period}
.param conv_edge    = {16.5*clock_period + 5n}
.param restart      = {19.5*clock_period}
.param conv_period  = {128*clock_period}
.param half         = 20u
.param adc_phase    = {restart}
.param full_scale   = 15m
.param supply_step  = {vdd > 3.45 ? -0.1 : 0.1}
.csparam restart     = {restart}
.csparam conv_period = {conv_period}
.csparam half        = {half}
.csparam supply_step = {supply_step}
.csparam full_scale  = {full_scale}
.csparam stop_time   = {restart + 6*conv_period + 2u}

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
Vdd     vdd_source  0    pwl(0 {vdd} {restart+4*conv_period+0.1u} {vdd}
+                            {restart+4*conv_period+1.1u} {vdd+supply_step})
Rdd     vdd_source  vdd  1
Cdecap  vdd         0    1n
Vlogic  vdd_logic   0    {vdd_logic}
* bias source of a PMOS mirror, which leaves the pin near VDD while EN is low
Bbias   vdd         ibias i = 2u*bias_scale*0.5*(1 + tanh((v(vdd, ibias) - 0.1)/0.03))
Cbias   ibias       0     1p

* ---------------------------------------------------------------------------
* Bridge, its signal and the input ammeters
* ---------------------------------------------------------------------------
Vsig     vsig 0 pwl(0 0 {restart+2*conv_period+0.1u} 0 {restart+2*conv_period+1.1u} {full_scale}
+                   {restart+4*conv_period+0.1u} {full_scale} {restart+4*conv_period+1.1u} 0)
XBRIDGE  vdd 0 bridge_p bridge_n vsig fixture_bridge
Vinput_p bridge_p inp 0
Vinput_n bridge_n inn 0

* ---------------------------------------------------------------------------
* Clock, conversion reset, range and enable
* ---------------------------------------------------------------------------
Vcontrol control 0 0.5
Aclock   control clk master_clock
.model master_clock d_osc(cntl_array=[0 1] freq_array=[1.6e6 1.6e6] duty_cycle=0.5 init_phase=0)
.include benches/chopper_edges.spice

Vconv   conv_source   0 pulse(0 {vdd_logic} {conv_edge} 0.2n 0.2n {20*clock_period} {conv_period})
Ven     en_source     0 pwl(0 0 5u 0 5.2u {vdd_logic})
Rconv   conv_source   conv   1k
Rrange  range         0      1k
Ren     en_source     en     1k

* ---------------------------------------------------------------------------
* Amplifier and ADC load
* ---------------------------------------------------------------------------
XDUT vdd 0 vdd_logic inp inn outp outn ibias clk conv range en bolmira

Bref    ref     0 v = v(vdd)/2
Vtrack  track   0 pulse(0 1 {adc_phase+half/2} 2n 2n {half/2-0.1u} {half})
Vreset  reset   0 pulse(0 1 {adc_phase+0.1u} 2n 2n {half/2-0.2u} {half})
XADCP outp vdd 0 ref track reset fixture_adc
XADCN outn vdd 0 ref track reset fixture_adc

.options method=gear reltol=1e-3 trtol=30 abstol=1e-10 vntol=1e-5 rshunt=1e12

.control
save outp outn inp inn vdd i(vinput_p) i(vinput_n)
tran 2u $&stop_time

* The output is sampled 0.2 us before the end of each half-period of the
* read period, as the ADC samples. The input currents are integrated over
* one whole chopper period from the middle of the first half-period, so
* that no chopper edge lies at either end of the window.
let lead = 0.2u
let output_difference = v(outp) - v(outn)
let input_difference  = v(inp) - v(inn)
let supply_voltage    = v(vdd)
let current_p = i(vinput_p)
let current_n = i(vinput_n)
let output_reading = vector(6)
let input_reading  = vector(6)
let common_current = vector(6)
let differential_current = vector(6)
let supply_reading = vector(6)
let k = 0
while k < 6
  let read_start = restart + k*conv_period + 2*half
  let first_sample  = read_start + half - lead
  let second_sample = read_start + 2*half - lead
  let window_from   = read_start - half/2
  let window_to     = window_from + 2*half
  meas tran out_first  find output_difference at=$&first_sample
  meas tran out_second find output_difference at=$&second_sample
  meas tran in_first   find input_difference  at=$&first_sample
  meas tran in_second  find input_difference  at=$&second_sample
  meas tran supply     find supply_voltage    at=$&second_sample
  meas tran charge_p   integ current_p from=$&window_from to=$&window_to
  meas tran charge_n   integ current_n from=$&window_from to=$&window_to
  let output_reading[k] = (out_first + out_second)/2
  let input_reading[k]  = (in_first + in_second)/2
  let supply_reading[k] = supply
  let common_current[k] = (charge_p + charge_n)/2/(2*half)
  let differential_current[k] = (charge_p - charge_n)/2/(2*half)
  let k = k + 1
end

* DEM pairs: zero input, +FS, zero input at the moved supply
let pair_output = vector(3)
let pair_input  = vector(3)
let pair_common = vector(3)
let pair_differential = vector(3)
let pair_supply = vector(3)
let p = 0
while p < 3
  let pair_output[p] = (output_reading[2*p] + output_reading[2*p+1])/2
  let pair_input[p]  = (input_reading[2*p] + input_reading[2*p+1])/2
  let pair_common[p] = (common_current[2*p] + common_current[2*p+1])/2
  let pair_differential[p] = (differential_current[2*p] + differential_current[2*p+1])/2
  let pair_supply[p] = (supply_reading[2*p] + supply_reading[2*p+1])/2
  let p = p + 1
end

* Figures, each from the operating state it needs
let gain_h = 100
let bias_na = abs(1e9*pair_common[0])
let impedance_mohm = 1e-6*(pair_input[1] - pair_input[0])/(pair_differential[1] - pair_differential[0])
let offset_change = (pair_output[2] - pair_output[0])/gain_h - (pair_input[2] - pair_input[0])
let supply_change = pair_supply[2] - pair_supply[0]
let psrr_db = 20*log10(abs(supply_change/offset_change))
let full_scale_out = pair_output[1] - pair_output[0]
let offset_change_uv = 1e6*offset_change
let differential_na = 1e9*(pair_differential[1] - pair_differential[0])
let zero_output = pair_output[0]

echo "# zero-input output $&zero_output V, +FS step at the output $&full_scale_out V"
echo "# differential input current at +FS $&differential_na nA"
echo "# supply change $&supply_change V, input-referred offset change $&offset_change_uv uV"
if abs(full_scale_out/gain_h/full_scale - 1) < 0.02
  echo "input_bias_na = $&bias_na"
  echo "input_impedance_mohm = $&impedance_mohm"
  echo "psrr_db = $&psrr_db"
else
  echo "# the +FS step does not reach the output at the nominal gain, no figure read"
end
let timepoints = length(time)
echo "# timepoints $&timepoints"
rusage time
.endc
.end
