* stability: loop gain of both ranges and of the common-mode loop
* ---------------------------------------------------------------------------
* stability.sp    Loop gain broken at the pair gates, and at cm_loop
* ---------------------------------------------------------------------------
* The analog top is built here from its blocks, because the loop is broken
* inside it. A 1 GH choke closes each loop at DC and opens it in the ac
* sweep; the test signal enters through 1 F. A second gm_core hangs on the
* divider side of the break, so the taps still see the chopped gate load.

.include benches/fixture.spice

.param range_select = 0

* ---------------------------------------------------------------------------
* Supplies, bias and held logic
* ---------------------------------------------------------------------------
Vdd     vdd         0    {vdd}
Vlogic  vdd_logic   0    {vdd_logic}
Ibias   vdd         ibias {2u*bias_scale}
Vchop   chop        0    0
Vdem    dem         0    0
Vrange  range       0    {range_select*vdd_logic}
Ven     en          0    {vdd_logic}

* ---------------------------------------------------------------------------
* Bridge at zero signal
* ---------------------------------------------------------------------------
Vsig  vsig 0 0
XBRIDGE vdd 0 inp inn vsig fixture_bridge

* ---------------------------------------------------------------------------
* Amplifier blocks
* ---------------------------------------------------------------------------
XCLK  vdd 0 vdd_logic chop dem range en p1 p1b p2 p2b m0 m0b m1 m1b h hb l lb on onb clock_driver
XBIAS vdd 0 ibias nbias vbp_tail vbp_src vbp_casc vbn_casc on onb bias
XGM   vdd 0 inp inn gate_p gate_n fold_p fold_n vbp_tail vbp_casc p1 p1b p2 p2b m0 m0b m1 m1b gm_core
XFC   vdd 0 fold_p fold_n xp_p xp_n xn_p xn_n nbias vbn_casc vbp_src vbp_casc cmc p1 p1b p2 p2b folded_cascode
XOUT  vdd 0 xp_p xn_p xp_n xn_n outp outn nbias vbp_tail on onb output_stage
XCM   vdd 0 cm_gate cmc nbias on onb cm_loop
XDIV  outp outn fbp fbn cm h hb l lb vdd 0 feedback_divider

* gate load on the divider side of the break
XGML  vdd 0 inp inn fbp fbn fold_lp fold_ln vbp_tail vbp_casc p1 p1b p2 p2b m0 m0b m1 m1b gm_core
Vfold_lp fold_lp 0 0.49
Vfold_ln fold_ln 0 0.49

* ---------------------------------------------------------------------------
* Loop breaks
* ---------------------------------------------------------------------------
Lbreak_p  fbp      gate_p   1G
Lbreak_n  fbn      gate_n   1G
Cinj_p    test_p   gate_p   1
Cinj_n    test_n   gate_n   1
Vtest_p   test_p   0        dc 0 ac 0.5
Vtest_n   test_n   0        dc 0 ac -0.5

Lbreak_cm cm       cm_gate  1G
Cinj_cm   test_cm  cm_gate  1
Vtest_cm  test_cm  0        dc 0 ac 0

* ---------------------------------------------------------------------------
* ADC load, tracking
* ---------------------------------------------------------------------------
Vref    ref     0 {vdd/2}
Vtrack  track   0 1
Vreset  reset   0 0
XADCP outp vdd 0 ref track reset fixture_adc
XADCN outn vdd 0 ref track reset fixture_adc

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(cm)={vdd/2} v(fbp)={vdd/2} v(fbn)={vdd/2}
.nodeset v(gate_p)={vdd/2} v(gate_n)={vdd/2} v(cm_gate)={vdd/2} v(h)={vdd} v(hb)=0 v(l)=0 v(lb)={vdd}
.nodeset v(xclk.range_high)=0 v(xclk.range_low)={vdd}
.nodeset v(xp_p)={vdd-0.8} v(xp_n)={vdd-0.8} v(xn_p)=0.75 v(xn_n)=0.75
.nodeset v(fold_p)=0.49 v(fold_n)=0.49 v(cmc)={vdd-1.1}
.nodeset v(p1)={vdd} v(p1b)=0 v(p2)=0 v(p2b)={vdd} v(m0)={vdd} v(m0b)=0 v(m1)=0 v(m1b)={vdd}
.nodeset v(on)={vdd} v(onb)=0 v(xclk.chop_high)=0 v(xclk.chop_low)={vdd}
.nodeset v(xclk.dem_high)=0 v(xclk.dem_low)={vdd} v(xclk.en_high)={vdd} v(xclk.en_low)=0

.options reltol=1e-4

.control
* differential loop, range H
ac dec 40 10 1g
let loop = -(v(fbp) - v(fbn))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac crossover when loop_db=0 fall=1
meas ac phase find loop_deg at=crossover
let pm = 180 + phase
let fc_khz = crossover/1e3
echo "pm_h_deg = $&pm"
echo "# range H crossover $&fc_khz kHz"

* differential loop, range L
alterparam range_select = 1
reset
ac dec 40 10 1g
let loop = -(v(fbp) - v(fbn))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac crossover when loop_db=0 fall=1
meas ac phase find loop_deg at=crossover
let pm = 180 + phase
let fc_khz = crossover/1e3
echo "pm_l_deg = $&pm"
echo "# range L crossover $&fc_khz kHz"

* common-mode loop, differential loop closed
alter vtest_p acmag = 0
alter vtest_n acmag = 0
alter vtest_cm acmag = 1
alter lbreak_p = 1p
alter lbreak_n = 1p
ac dec 40 10 1g
let loop = -v(cm)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac crossover when loop_db=0 fall=1
meas ac phase find loop_deg at=crossover
let pm = 180 + phase
let fc_khz = crossover/1e3
echo "pm_cm_deg = $&pm"
echo "# common-mode crossover $&fc_khz kHz"
.endc
.end
