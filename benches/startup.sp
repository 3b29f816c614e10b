* startup: whole circuit from a supply ramp, both ranges
* ---------------------------------------------------------------------------
* startup.sp    Settling from a 10 us supply ramp with the sequencer
* ---------------------------------------------------------------------------
* Half of full scale is applied. Range L runs first, then range H, each from
* zero supply.

.include spice/cfia.spice
.include benches/wire_loads.spice
.include spice/bolmira.spice
.include benches/fixture.spice

.param half      = 20u
.param ramp_time = 10u

* ---------------------------------------------------------------------------
* Range selection and bridge signal
* ---------------------------------------------------------------------------
Vselect select 0 1
Bsig    vsig   0 v = v(select) > 0.5 ? 37.5m : 7.5m
XBRIDGE vdd 0 inp inn vsig fixture_bridge
Brange  range_source 0 v = v(select)*v(vdd_logic)

.include benches/ramp_harness.spice

.param settle_edge = {run_edge}
.include benches/settle_edges.spice

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save outp outn

tran 0.5u 120u
wrdata startup_l.dat v(outp) v(outn)
let timepoints = length(time)
echo "# range L timepoints $&timepoints"

alter vselect dc = 0
tran 0.5u 120u
wrdata startup_h.dat v(outp) v(outn)
let timepoints = length(time)
echo "# range H timepoints $&timepoints"
rusage time
.endc
.end
