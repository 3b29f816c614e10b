* power_down: VDD current with EN low after a period of operation
* ---------------------------------------------------------------------------
* power_down.sp    Supply current after EN falls
* ---------------------------------------------------------------------------
* The bridge and the ADC load have supplies of their own, so Vdd carries the
* amplifier and its bias current alone. CLK keeps running while EN is low.

.include spice/cfia.spice
.include benches/wire_loads.spice
.include spice/bolmira.spice
.include benches/fixture.spice
.include benches/nodeset_off_bolmira.spice

.param   half         = 20u
.param   enable_rise  = 5u
.param   enable_fall  = 100u
.csparam running_from = {enable_fall - 20u}
.csparam running_to   = {enable_fall}
.csparam window_from  = {enable_fall + 50u}
.csparam window_to    = {enable_fall + 150u}

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
Vdd     vdd         0    {vdd}
Vlogic  vdd_logic   0    {vdd_logic}
* bias source of a PMOS mirror, which leaves the pin near VDD while EN is low
Bbias   vdd         ibias i = 2u*bias_scale*0.5*(1 + tanh((v(vdd, ibias) - 0.1)/0.03))
Cbias   ibias       0     1p

* ---------------------------------------------------------------------------
* Bridge at half of range L full scale
* ---------------------------------------------------------------------------
Vsig    vsig        0    37.5m
Vbridge vdd_bridge  0    {vdd}
XBRIDGE vdd_bridge 0 inp inn vsig fixture_bridge

* ---------------------------------------------------------------------------
* Clock, pins and enable pulse
* ---------------------------------------------------------------------------
Vcontrol control 0 0.5
Aclock   control clk master_clock
.model master_clock d_osc(cntl_array=[0 1] freq_array=[1.6e6 1.6e6] duty_cycle=0.5 init_phase=0)

* The sequencer leaves reset at the CLK rising edge 9.5 periods in, and no
* conversion restarts the chopper.
.param clock_period = 625n
.param run_edge     = {9.5*clock_period}
.param restart      = {run_edge}
.include benches/chopper_edges.spice
Rconv   conv          0      1k
Vrange  range_source  0      {vdd_logic}
Rrange  range_source  range  1k
Ven     en_source     0 pwl(0 0 {enable_rise} 0 {enable_rise+0.2u} {vdd_logic}
+                           {enable_fall} {vdd_logic} {enable_fall+0.2u} 0)
Ren     en_source     en     1k

XDUT vdd 0 vdd_logic inp inn outp outn ibias clk conv range en bolmira

* ---------------------------------------------------------------------------
* ADC load on its own supply
* ---------------------------------------------------------------------------
Vadc    vdd_adc 0 {vdd}
Bref    ref     0 v = v(vdd_adc)/2
Vtrack  track   0 pulse(0 1 {half/2} 2n 2n {half/2-0.1u} {half})
Vreset  reset   0 pulse(0 1 0.1u 2n 2n {half/2-0.2u} {half})
XADCP outp vdd_adc 0 ref track reset fixture_adc
XADCN outn vdd_adc 0 ref track reset fixture_adc

.options method=gear reltol=1e-3 trtol=30 abstol=1e-10 vntol=1e-5 rshunt=1e12

.control
save i(vdd)
tran 2u $&window_to
meas tran running avg i(vdd) from=$&running_from to=$&running_to
meas tran current avg i(vdd) from=$&window_from to=$&window_to
let running_ua = -1e6*running
let idd_ua     = abs(1e6*current)
echo "# running_ua $&running_ua"
echo "idd_off_ua = $&idd_ua"
.endc
.end
