* ---------------------------------------------------------------------------
* transfer_harness.spice    Chopped two-point transfer with the sequencer
* ---------------------------------------------------------------------------
* CONV comes every 64 CLK periods, so the DEM state toggles at every
* conversion. A conversion is one chopper period, read whole, because the
* output settles from a full-scale step well within the first half-period.
* Range H comes first, then range L after RANGE is latched at the fifth
* conversion, each as +FS in both DEM states and then -FS in both.

.include spice/cfia.spice
.include benches/wire_loads.spice
.include spice/bolmira.spice
.include benches/fixture.spice
.include benches/nodeset_off_bolmira.spice

* The first restart comes 7 us after EN rises, once the sequencer's
* synchronisers have left reset, and the start-up has settled before the
* first sample, 27 us after EN.
.param clock_period = 625n
.param run_edge     = {9.5*clock_period}
.param conv_edge    = {16.5*clock_period + 5n}
.param restart      = {19.5*clock_period}
.param conv_period  = {64*clock_period}
.param half         = 20u
.param adc_phase    = {restart}
.param fs_h         = 15m
.param fs_l         = 75m
* The run ends 0.1 us after its last sample, ahead of the chopper and DEM
* edges of a ninth restart.
.csparam stop_time  = {restart + 8*conv_period - 0.1u}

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
* Bridge and its signal, changed at each chopper restart
* ---------------------------------------------------------------------------
Vsig  vsig 0 pwl(0 {fs_h}
+  {restart+2*conv_period+0.1u} {fs_h}  {restart+2*conv_period+1.1u} {-fs_h}
+  {restart+4*conv_period+0.1u} {-fs_h} {restart+4*conv_period+1.1u} {fs_l}
+  {restart+6*conv_period+0.1u} {fs_l}  {restart+6*conv_period+1.1u} {-fs_l})
XBRIDGE vdd 0 inp inn vsig fixture_bridge

* ---------------------------------------------------------------------------
* Clock, conversion reset, range and enable
* ---------------------------------------------------------------------------
Vcontrol control 0 0.5
Aclock   control clk master_clock
.model master_clock d_osc(cntl_array=[0 1] freq_array=[1.6e6 1.6e6] duty_cycle=0.5 init_phase=0)
.include benches/chopper_edges.spice

Vconv   conv_source   0 pulse(0 {vdd_logic} {conv_edge} 0.2n 0.2n {20*clock_period} {conv_period})
Vrange  range_source  0 pwl(0 0 {restart+3*conv_period+10u} 0 {restart+3*conv_period+10.2u} {vdd_logic})
Ven     en_source     0 pwl(0 0 5u 0 5.2u {vdd_logic})
Rconv   conv_source   conv   1k
Rrange  range_source  range  1k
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

* reltol = 2e-3 took 17 % fewer timepoints than 1e-3 and moved no gain error
* by more than 0.00013 %. At 4e-3 three of the 30 runs of CI stopped with
* "timestep too small" at node vdd (design notes, item 32).
.options method=gear reltol=2e-3 trtol=30 abstol=1e-10 vntol=1e-5 rshunt=1e12
