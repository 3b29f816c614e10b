* bridge: whole circuit reads a pressure step of the bridge
* ---------------------------------------------------------------------------
* bridge.sp    Pressure step through the whole circuit and sequencer
* ---------------------------------------------------------------------------
* CONV comes every conv_clocks CLK periods, high for 20, launched 5 ns after
* a CLK rising edge as the ADC's own flip-flop would. The sequencer restarts
* the chopper 3 CLK periods after that edge, and the ADC samples at the end
* of every chopper half-period counted from there. Conversions 0 and 1 are
* the baseline pair. The step comes at the restart of conversion 2, after
* the last sample of conversion 1, and conversions 2 and 3 read it. In
* sign-off a conversion is 64 CLK periods, one chopper period read whole as
* in the transfer bench, because a run with conversions of 4096 takes about
* 35 minutes; `make bridge-long` runs them. EN rises at 5 us, because the
* operating point converges reliably only with every current off, and the
* first restart comes 7 us later, once the sequencer's synchronisers have
* left reset, as in the transfer bench. The run ends 0.1 us after its last
* sample, ahead of the chopper and DEM edges of a fifth restart.

.include spice/cfia.spice
.include benches/wire_loads.spice
.include spice/bolmira.spice
.include benches/fixture.spice
.include benches/nodeset_off_bolmira.spice

.param range_select = 0
.param conv_clocks  = 64
.param clock_period = 625n
.param run_edge     = {9.5*clock_period}
.param conv_edge    = {16.5*clock_period + 5n}
.param restart      = {19.5*clock_period}
.param conv_period  = {conv_clocks*clock_period}
.param step_time    = {restart + 2*conv_period + 0.1u}
.param full_scale   = {range_select > 0.5 ? 75m : 15m}
.param vbase        = {-0.3*full_scale}
.param vstep        = {0.5*full_scale}
.param half         = 20u
.param adc_phase    = {restart}
.csparam stop_time  = {restart + 4*conv_period - 0.1u}

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
Vdd     vdd_source  0    {vdd}
Rdd     vdd_source  vdd  1
Cdecap  vdd         0    1n
Vlogic  vdd_logic   0    {vdd_logic}
* bias source of a PMOS mirror, which leaves the pin near VDD while EN is low
Bbias   vdd         ibias i = 2u*bias_scale*0.5*(1 + tanh((v(vdd, ibias) - 0.1)/0.03))
Cbias   ibias       0     1p

* ---------------------------------------------------------------------------
* Bridge with its pressure step
* ---------------------------------------------------------------------------
Vsig  vsig 0 pwl(0 {vbase} {step_time} {vbase} {step_time+1u} {vstep})
XBRIDGE vdd 0 inp inn vsig fixture_bridge

* ---------------------------------------------------------------------------
* Clock, conversion reset, range and enable
* ---------------------------------------------------------------------------
Vcontrol control 0 0.5
Aclock   control clk master_clock
.model master_clock d_osc(cntl_array=[0 1] freq_array=[1.6e6 1.6e6] duty_cycle=0.5 init_phase=0)
.include benches/chopper_edges.spice

Vconv   conv_source   0 pulse(0 {vdd_logic} {conv_edge} 0.2n 0.2n {20*clock_period} {conv_period})
Vrange  range_source  0 {range_select*vdd_logic}
Rconv   conv_source   conv   1k
Rrange  range_source  range  1k
Ven     en_source    0 pwl(0 0 5u 0 5.2u {vdd_logic})
Ren     en_source    en    1k

* ---------------------------------------------------------------------------
* Amplifier and ADC load
* ---------------------------------------------------------------------------
XDUT vdd 0 vdd_logic inp inn outp outn ibias clk conv range en bolmira

Bref    ref     0 v = v(vdd)/2
Vtrack  track   0 pulse(0 1 {adc_phase+half/2} 2n 2n {half/2-0.1u} {half})
Vreset  reset   0 pulse(0 1 {adc_phase+0.1u} 2n 2n {half/2-0.2u} {half})
XADCP outp vdd 0 ref track reset fixture_adc
XADCN outn vdd 0 ref track reset fixture_adc

* Tolerances were checked against reltol=1e-4 on the transfer record: the
* settled samples moved by 11 uV at the output, and the run took a fifth of
* the time. reltol = 2e-3 in place of 1e-3 moved no step error by more than
* 0.00001 % and saved 16 % of the timepoints (design notes, item 32).
.options method=gear reltol=2e-3 trtol=30 abstol=1e-10 vntol=1e-5 rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save outp outn inp inn xdut.xamplifier.m0 xdut.xamplifier.p2
tran 2u $&stop_time
let dem_gate = v(xdut.xamplifier.m0)
let chop_gate = v(xdut.xamplifier.p2)
wrdata bridge.dat v(outp) v(outn) v(inp) v(inn) dem_gate chop_gate
let timepoints = length(time)
echo "# timepoints $&timepoints"
rusage time
.endc
.end
