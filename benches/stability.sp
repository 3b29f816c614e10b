* stability: loop gain of both ranges and of the common-mode loop
* ---------------------------------------------------------------------------
* stability.sp    Loop gain at the pair gates, and at cm_loop
* ---------------------------------------------------------------------------
* The analog top is built here from its blocks, so that a test source can sit
* between each divider tap and the gates that it drives. The loops stay
* closed at DC. Each loop gain combines a voltage and a current injection at
* the same point (Middlebrook), which holds for any impedance on either side
* of the break, the chopped gate load included.

.include benches/fixture.spice
.include benches/wire_loads.spice

.param range_select = 0
.param chop_state   = 0
.param dem_state    = 0

* ---------------------------------------------------------------------------
* Supplies, bias and held logic
* ---------------------------------------------------------------------------
Vdd     vdd         0    {vdd}
Vlogic  vdd_logic   0    {vdd_logic}
Ibias   vdd         ibias {2u*bias_scale}
Vchop   chop        0    {chop_state*vdd_logic}
Vdem    dem         0    {dem_state*vdd_logic}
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
XWIRE fbp fbn cm cm_gate cmc fold_p fold_n xp_p xp_n outp outn 0 wire_loads

* ---------------------------------------------------------------------------
* Injection points
* ---------------------------------------------------------------------------
* Each source carries the current from the gate side into the divider tap.
Vinj_p    gate_p   fbp      dc 0 ac 0
Vinj_n    gate_n   fbn      dc 0 ac 0
Iinj_p    0        gate_p   dc 0 ac 0
Iinj_n    0        gate_n   dc 0 ac 0

Vinj_cm   cm_gate  cm       dc 0 ac 0
Iinj_cm   0        cm_gate  dc 0 ac 0

* ---------------------------------------------------------------------------
* ADC load, tracking
* ---------------------------------------------------------------------------
Vref    ref     0 {vdd/2}
Vtrack  track   0 1
Vreset  reset   0 0
XADCP outp vdd 0 ref track reset fixture_adc
XADCN outn vdd 0 ref track reset fixture_adc

.include benches/nodeset_stability.spice

.options reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
* A failed analysis leaves the last plot current, and its vectors would be
* read again. Each analysis therefore starts with no plots, and the voltage
* ratio that the second analysis needs is kept in the const plot.
set ranges = ( h l )
let kept_tv = 0

* Each loop gain is read only from the operating point that the circuit is
* meant to hold, with the outputs at mid-supply and no differential output.
let cm_tolerance     = 0.05
let output_tolerance = 0.05
let common_error     = 1
let output_error     = 1

* differential loop, ranges H and L
foreach select 0 1
  let slot = $select + 1
  set range = $ranges[$&slot]
  alterparam range_select = $select
  reset
  destroy all
  unlet kept_tv

  op
  setplot const
  let common_error = abs(op1.outp + op1.outn - op1.vdd)/2
  let output_error = abs(op1.outp - op1.outn)
  destroy op1

  alter vinj_p acmag = 0.5
  alter vinj_n acmag = 0.5
  alter vinj_n acphase = 180
  ac dec 40 10 1g
  setplot const
  let kept_tv = -(ac1.fbp - ac1.fbn)/(ac1.gate_p - ac1.gate_n)

  destroy ac1
  alter vinj_p acmag = 0
  alter vinj_n acmag = 0
  alter iinj_p acmag = 0.5
  alter iinj_n acmag = 0.5
  alter iinj_n acphase = 180
  ac dec 40 10 1g
  let current_tap = i(vinj_p) - i(vinj_n)
  let ti = current_tap/(1 - current_tap)
  let loop = (kept_tv*ti - 1)/(kept_tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  wrdata loop_{$range}.dat loop_db loop_deg
  meas ac crossover when loop_db=0 fall=1
  meas ac phase find loop_deg at=crossover
  let pm = 180 + phase
  let fc_khz = crossover/1e3
  if common_error < cm_tolerance & output_error < output_tolerance
    echo "pm_{$range}_deg = $&pm"
  else
    echo "# range $range: wrong operating point, common mode off by $&common_error V, differential output $&output_error V"
  end
  echo "# range $range crossover $&fc_khz kHz"
end

* common-mode loop in range L, differential loop closed, from the operating
* point checked above
destroy all
unlet kept_tv
alter iinj_p acmag = 0
alter iinj_n acmag = 0
alter vinj_cm acmag = 1
ac dec 40 10 1g
setplot const
let kept_tv = -ac1.cm/ac1.cm_gate

destroy ac1
alter vinj_cm acmag = 0
alter iinj_cm acmag = 1
ac dec 40 10 1g
let current_tap = i(vinj_cm)
let ti = current_tap/(1 - current_tap)
let loop = (kept_tv*ti - 1)/(kept_tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
wrdata loop_cm.dat loop_db loop_deg
meas ac crossover when loop_db=0 fall=1
meas ac phase find loop_deg at=crossover
let pm = 180 + phase
let fc_khz = crossover/1e3
if common_error < cm_tolerance & output_error < output_tolerance
  echo "pm_cm_deg = $&pm"
else
  echo "# common-mode loop: wrong operating point, no phase margin read"
end
echo "# common-mode crossover $&fc_khz kHz"
.endc
.end
