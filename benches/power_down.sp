* power_down: VDD current with EN low after a period of operation
* ---------------------------------------------------------------------------
* power_down.sp    Supply current after EN falls
* ---------------------------------------------------------------------------
* The bridge and the ADC load have supplies of their own, so Vdd carries the
* amplifier and its bias current alone. CLK keeps running while EN is low.

* The sequencer leaves reset at the CLK rising edge 9.5 periods in, and no
* conversion restarts the chopper.
.param   clock_period = 625n
.param   run_edge     = {9.5*clock_period}
.param   restart      = {run_edge}
.param   half         = 20u
.param   adc_phase    = 0
.param   enable_rise  = 5u
.param   enable_fall  = 100u
.csparam running_from = {enable_fall - 20u}
.csparam running_to   = {enable_fall}
.csparam window_from  = {enable_fall + 50u}
.csparam window_to    = {enable_fall + 150u}

* ---------------------------------------------------------------------------
* Bridge at half of range L full scale
* ---------------------------------------------------------------------------
Vsig    vsig        0    37.5m
Vbridge vdd_bridge  0    {vdd}
XBRIDGE vdd_bridge 0 inp inn vsig fixture_bridge

* ---------------------------------------------------------------------------
* Pins and enable pulse
* ---------------------------------------------------------------------------
Rconv   conv          0      1k
Vrange  range_source  0      {vdd_logic}
Rrange  range_source  range  1k
Ven     en_source     0 pwl(0 0 {enable_rise} 0 {enable_rise+0.2u} {vdd_logic}
+                           {enable_fall} {vdd_logic} {enable_fall+0.2u} 0)
Ren     en_source     en     1k

.include benches/circuit_harness.spice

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
let timepoints = length(time)
echo "# timepoints $&timepoints"
rusage time
.endc
.end
