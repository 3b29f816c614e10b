* slow_ramp: whole circuit from a 1 ms supply ramp, EN tied to the logic supply
* ---------------------------------------------------------------------------
* slow_ramp.sp    Settling after a slow supply ramp, range L
* ---------------------------------------------------------------------------
* EN follows the logic supply, so the sequencer leaves reset halfway up the
* ramp, at a CLK edge that no bench parameter names.

.include spice/cfia.spice
.include benches/wire_loads.spice
.include spice/bolmira.spice
.include benches/fixture.spice

.param   half      = 20u
.param   ramp_time = 1m
.csparam stop_time = {ramp_time + 4*half}

* ---------------------------------------------------------------------------
* Range L and half of full scale
* ---------------------------------------------------------------------------
Vsig    vsig         0 37.5m
XBRIDGE vdd 0 inp inn vsig fixture_bridge
Brange  range_source 0 v = v(vdd_logic)

.include benches/ramp_harness.spice

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save outp outn

* At the slow corner the chopper level shifter follows the sequencer only once
* the logic supply reaches the threshold of its pull-downs, near 708 us, and
* switches there with no breakpoint ahead. With steps of up to 1 us the run
* stopped at that switch with "timestep too small", and with steps of up to
* 0.5 us it stopped there again once the output stage, the folded cascode and
* cm_loop were simulated from their layouts, so steps are held to 0.25 us.
tran 0.25u $&stop_time
wrdata slow_ramp.dat v(outp) v(outn)
let timepoints = length(time)
echo "# timepoints $&timepoints"
rusage time
.endc
.end
