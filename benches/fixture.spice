* ---------------------------------------------------------------------------
* fixture.spice    Bridge, ADC load and logic drive of the benches
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Piezoresistive bridge
* ---------------------------------------------------------------------------
* Four 4 kOhm rppd arms, 10 um wide to keep their flicker noise low. The
* pressure signal enters as two opposite sources at the top of the arms, so
* the bridge output moves by vsig with no change of its common mode.
.subckt fixture_bridge vdd vss inp inn vsig
XRA  ta   inp  vss  rppd w=10u l=153.76u
XRB  inp  vss  vss  rppd w=10u l=153.76u
XRC  tb   inn  vss  rppd w=10u l=153.76u
XRD  inn  vss  vss  rppd w=10u l=153.76u
BSA  ta   vdd  v = v(vsig)
BSB  tb   vdd  v = -v(vsig)
Cwire_inp  inp  vss  200f
Cwire_inn  inn  vss  200f
.ends fixture_bridge

* ---------------------------------------------------------------------------
* ADC sampling load, one side
* ---------------------------------------------------------------------------
* The sampling capacitor tracks the output in the second half of each
* chopper half-period and is reset to the reference in the first half, so
* every sample starts from the full kick. The switch phases come in as 0 to
* 1 V and are scaled to this supply, so they follow a supply ramp.
.subckt fixture_adc out vdd vss ref track_phase reset_phase
Btrack   track   vss  v = v(vdd, vss)*v(track_phase)
Btrackb  trackb  vss  v = v(vdd, vss)*(1 - v(track_phase))
Breset   reset   vss  v = v(vdd, vss)*v(reset_phase)
Bresetb  resetb  vss  v = v(vdd, vss)*(1 - v(reset_phase))
XMT1  out   track   top  vss  sg13_hv_nmos w=10u l=0.45u
XMT2  out   trackb  top  vdd  sg13_hv_pmos w=20u l=0.45u
XMR1  ref   reset   top  vss  sg13_hv_nmos w=10u l=0.45u
XMR2  ref   resetb  top  vdd  sg13_hv_pmos w=20u l=0.45u
XCS   top   vss   cap_cmim w=44.72u l=44.72u
Cwire_out  out  vss  1p
.ends fixture_adc
