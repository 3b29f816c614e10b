* recovery: whole circuit released from both outputs held at VDD, range H
* ---------------------------------------------------------------------------
* recovery.sp    Release from both outputs held at VDD
* ---------------------------------------------------------------------------
* Switches hold the gates of all four output devices at 0 V through the
* supply ramp and for 30 us after it. The PMOS outputs then pull both outputs
* to VDD, and the divider takes the gates of pair B there, as in the latch of
* the start-up review. Range H runs, its loop being the slower.

.include spice/cfia.spice
.include benches/wire_loads.spice
.include spice/bolmira.spice
.include benches/fixture.spice

.param half      = 20u
.param ramp_time = 10u
.param release   = 40u

* ---------------------------------------------------------------------------
* Output-device gates held at 0 V until the release
* ---------------------------------------------------------------------------
Bhold   hold   0  v = time < release ? v(vdd) : 0
Rhold   hold   hold_gate 10k
Chold   hold_gate 0  1p
XMHPP   xdut.xamplifier.xp_p  hold_gate  0  0  sg13_hv_nmos w=10u l=0.45u
XMHNP   xdut.xamplifier.xn_p  hold_gate  0  0  sg13_hv_nmos w=10u l=0.45u
XMHPN   xdut.xamplifier.xp_n  hold_gate  0  0  sg13_hv_nmos w=10u l=0.45u
XMHNN   xdut.xamplifier.xn_n  hold_gate  0  0  sg13_hv_nmos w=10u l=0.45u

* ---------------------------------------------------------------------------
* Bridge at half of full scale
* ---------------------------------------------------------------------------
Vsig    vsig   0 7.5m
XBRIDGE vdd 0 inp inn vsig fixture_bridge

Vrange  range_source 0 0

.include benches/ramp_harness.spice

* The release at 40 us is a CLK falling edge, half a period before a rising one.
.param settle_edge = {release + clock_period/2}
.include benches/settle_edges.spice

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save outp outn xdut.xamplifier.fbp xdut.xamplifier.fbn

tran 0.5u 120u
wrdata recovery.dat v(outp) v(outn)
meas tran held_cm avg v(outp) from=30u to=39u
meas tran held_gate_b avg v(xdut.xamplifier.fbp) from=30u to=39u
echo "# held outputs $&held_cm V, pair B gates $&held_gate_b V"
let timepoints = length(time)
echo "# timepoints $&timepoints"
rusage time
.endc
.end
