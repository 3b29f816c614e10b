* recovery: whole circuit released from both outputs held at VDD, range H
* ---------------------------------------------------------------------------
* recovery.sp    Release from both outputs held at VDD
* ---------------------------------------------------------------------------
* Switches hold the gates of all four output devices at 0 V through the
* supply ramp and for 30 us after it. The PMOS outputs then pull both outputs
* to VDD, and the divider takes the gates of pair B there, as in the latch of
* the start-up review. Range H runs, its loop being the slower.

.include spice/cfia.spice
.include spice/bolmira.spice
.include benches/fixture.spice

.param half    = 20u
.param release = 40u

* ---------------------------------------------------------------------------
* Ramped supplies and bias
* ---------------------------------------------------------------------------
Vdd     vdd         0    pwl(0 0 10u {vdd})
Vlogic  vdd_logic   0    pwl(0 0 10u {vdd_logic})
* bias source of a PMOS mirror, which leaves the pin near VDD while EN is low
Bbias   vdd         ibias i = 2u*bias_scale*0.5*(1 + tanh((v(vdd, ibias) - 0.1)/0.03))
Cbias   ibias       0     1p
* Output resistance of that mirror. Without it the pin floats while EN is
* low, and a run at tt stopped with "timestep too small" at the pin during
* the supply ramp.
Rbias   vdd         ibias 1G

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

* ---------------------------------------------------------------------------
* Clock and pins
* ---------------------------------------------------------------------------
Vcontrol control 0 0.5
Aclock   control clk master_clock
.model master_clock d_osc(cntl_array=[0 1] freq_array=[1.6e6 1.6e6] duty_cycle=0.5 init_phase=0)

Rrange  range        0     1k
Rconv   conv         0     1k
Ren     vdd_logic    en    1k

* ---------------------------------------------------------------------------
* Amplifier and ADC load
* ---------------------------------------------------------------------------
XDUT vdd 0 vdd_logic inp inn outp outn ibias clk conv range en bolmira

Bref    ref     0 v = v(vdd)/2
Vtrack  track   0 pulse(0 1 {half/2} 2n 2n {half/2-0.1u} {half})
Vreset  reset   0 pulse(0 1 0.1u 2n 2n {half/2-0.2u} {half})
XADCP outp vdd 0 ref track reset fixture_adc
XADCN outn vdd 0 ref track reset fixture_adc

.options method=gear reltol=5e-4

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save outp outn xdut.xamplifier.fbp xdut.xamplifier.fbn

tran 0.5u 240u
wrdata recovery.dat v(outp) v(outn)
meas tran held_cm avg v(outp) from=30u to=39u
meas tran held_gate_b avg v(xdut.xamplifier.fbp) from=30u to=39u
echo "# held outputs $&held_cm V, pair B gates $&held_gate_b V"
.endc
.end
