* model: block figures and chopped gain of one mismatch sample
* ---------------------------------------------------------------------------
* model.sp    Error-model parameters and transistor gain, one deck
* ---------------------------------------------------------------------------
* A mismatch sample is drawn by the order of the instances in one run, so
* every parameter of the model and the chopped transistor gain come from
* this one deck. `python3 -m model.bench` replaces the three include lines
* below with the header, the cells and the kit's standard cells.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $STANDARD_CELLS

.include benches/fixture.spice
.include benches/wire_loads.spice

.param range_select = 0
.param chop_state   = 0
.param dem_state    = 0

* ---------------------------------------------------------------------------
* Timing of the chopped transient
* ---------------------------------------------------------------------------
* A conversion is 64 CLK periods of 625 ns, one chopper period, read
* whole. Each restart is at a multiple of the conversion.
.param half        = 20u
.param conversion  = 40u
.param logic_delay = 1n
.param logic_edge  = 100p
.param fs_h        = 15m
.param fs_l        = 75m
* The run ends 0.1 us after the last sample, ahead of the chopper and DEM
* edges that would start a ninth conversion, after one mismatch sample at the
* slow corner stopped 49 ns after them with "timestep too small".
.csparam stop_time = {8*conversion - 0.1u}

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
* A 1 Ohm supply with 1 nF of decoupling stopped the transient of a
* mismatch sample with "timestep too small" at the supply node 44 ns after
* a range edge, so the supply is ideal.
Vdd     vdd         0     {vdd}
Vlogic  vdd_logic   0     {vdd_logic}
* An ideal bias current stopped the transient of one mismatch sample with
* "timestep too small" at the IBIAS pin, so the pin is fed by the bias
* source of a PMOS mirror, as in the transfer bench. With 1 pF at the pin,
* fast sample 3 under the planted divider fault still stopped there 41 ns
* after a chopper and DEM edge, so the pin carries 5 pF, as a routed bias
* line would.
Bbias   vdd         ibias i = 2u*bias_scale*0.5*(1 + tanh((v(vdd, ibias) - 0.1)/0.03))
Cbias   ibias       0     5p

* ---------------------------------------------------------------------------
* Chopper, DEM and range, as the sequencer drives them
* ---------------------------------------------------------------------------
* The sequencer in d_cosim cannot serve here, because its operating point
* has EN low and the static analyses below need the amplifier on in a held
* state. Timed sources with the sequencer's timing stand in for it. Every
* restart puts the chopper in phase 0 and toggles DEM, RANGE is latched at
* the fifth restart, and each edge comes 1 ns after the restart with 100 ps
* edges, as d_cosim and the dac_bridge give it. The DC value of each source
* is the held state of the static analyses.
Vchop   chop_source   0 pulse({chop_state*vdd_logic}   {(1-chop_state)*vdd_logic}
+                             {half+logic_delay}         {logic_edge} {logic_edge}
+                             {half-logic_edge}          {2*half})
Vdem    dem_source    0 pulse({dem_state*vdd_logic}    {(1-dem_state)*vdd_logic}
+                             {conversion+logic_delay}   {logic_edge} {logic_edge}
+                             {conversion-logic_edge}    {2*conversion})
Vrange  range_source  0 pulse({range_select*vdd_logic} {(1-range_select)*vdd_logic}
+                             {4*conversion+logic_delay} {logic_edge} {logic_edge}
+                             1 2)
Ven     en_source     0 {vdd_logic}

Xchop_buffer   chop   chop_source   vdd_logic 0 sg13g2_buf_1
Xdem_buffer    dem    dem_source    vdd_logic 0 sg13g2_buf_1
Xrange_buffer  range  range_source  vdd_logic 0 sg13g2_buf_1
Xenable_buffer en     en_source     vdd_logic 0 sg13g2_buf_1

* ---------------------------------------------------------------------------
* Bridge and its signal
* ---------------------------------------------------------------------------
* Range H as +FS in DEM states 0 and 1, then -FS in both, then range L alike.
* Vsig is swept in the static analyses and is zero in the transient.
Vstep  vsig_step 0 pwl(0 0  0.1u 0  1.1u {fs_h}
+  {2*conversion+0.1u} {fs_h}  {2*conversion+1.1u} {-fs_h}
+  {4*conversion+0.1u} {-fs_h} {4*conversion+1.1u} {fs_l}
+  {6*conversion+0.1u} {fs_l}  {6*conversion+1.1u} {-fs_l})
Vsig   vsig  vsig_step dc 0 ac 0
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
* Loop gain injection between the divider taps and the feedback gates
* ---------------------------------------------------------------------------
Rbreak_p  fbp     tap_p   1m
Rbreak_n  fbn     tap_n   1m
Vinj_p    gate_p  tap_p   dc 0 ac 0
Vinj_n    gate_n  tap_n   dc 0 ac 0
Iinj_p    0       gate_p  dc 0 ac 0
Iinj_n    0       gate_n  dc 0 ac 0
Vinj_cm   cm_gate cm      dc 0

* ---------------------------------------------------------------------------
* Pins of the opened loop
* ---------------------------------------------------------------------------
* 1 TOhm leaves the closed circuit as it is. The control section opens the
* loop by setting each pin to 1 mOhm and each break above to 1 TOhm, which
* holds the feedback gates, the folding nodes, the X nodes and the outputs
* at their closed-loop values, and restores the closed circuit afterwards.
* The X nodes are held as well because they have no DC path of their own
* once the loop is open, and the operating point did not converge without.
Rpin_gp     gate_p   pin_gp   1T
Rpin_gn     gate_n   pin_gn   1T
Egate_p     pin_gp   hold_gp  gate_sweep 0  0.5
Egate_n     pin_gn   hold_gn  gate_sweep 0 -0.5
Vhold_gp    hold_gp  0        dc 0
Vhold_gn    hold_gn  0        dc 0
Vgate_sweep gate_sweep 0      dc 0 ac 0

Rpin_fp     fold_p   hold_fp  1T
Rpin_fn     fold_n   hold_fn  1T
Vhold_fp    hold_fp  0        dc 0
Vhold_fn    hold_fn  0        dc 0

Rpin_op     outp     pin_op   1T
Rpin_on     outn     pin_on   1T
Eout_p      pin_op   hold_op  out_sweep 0  0.5
Eout_n      pin_on   hold_on  out_sweep 0 -0.5
Vhold_op    hold_op  0        dc 0
Vhold_on    hold_on  0        dc 0
Vout_sweep  out_sweep 0       dc 0

Rpin_xpp    xp_p     hold_xpp 1T
Rpin_xpn    xp_n     hold_xpn 1T
Rpin_xnp    xn_p     hold_xnp 1T
Rpin_xnn    xn_n     hold_xnn 1T
Vhold_xpp   hold_xpp 0        dc 0
Vhold_xpn   hold_xpn 0        dc 0
Vhold_xnp   hold_xnp 0        dc 0
Vhold_xnn   hold_xnn 0        dc 0

Itap_p      0        fbp      dc 0 ac 0
Itap_n      0        fbn      dc 0 ac 0

* ---------------------------------------------------------------------------
* ADC load
* ---------------------------------------------------------------------------
Bref    ref     0 v = v(vdd)/2
* The sampling capacitor tracks in the static analyses, because with both
* of its switches open its plate has no DC path, and the operating points
* of mismatch samples then needed gmin stepping or failed. In the transient
* it tracks in the second half of each half-period, as in the transfer
* bench, and also for the first 10 us, which is settling time.
Vtrack  track   0 pulse(1 0 {half-0.1u} 2n 2n {half/2+0.1u} {half})
Vreset  reset   0 pulse(0 1 0.1u     2n 2n {half/2-0.2u} {half})
XADCP outp vdd 0 ref track reset fixture_adc
XADCN outn vdd 0 ref track reset fixture_adc

.include benches/nodeset_stability.spice

.options reltol=1e-4 rshunt=1e12

.control
* Every figure that model.bench reads is a vector named model_* and
* printed as "name = value". A failed analysis leaves the last plot
* current, so each one starts with no plots, and the values kept between
* analyses live in the const plot.
set ranges = ( h l )
set wr_singlescale
set wr_vecnames
set numdgt=12

foreach select 0 1
  let slot = $select + 1
  set range = $ranges[$&slot]

  * -----------------------------------------------------------------------
  * Closed loop at zero input, DEM state 0, chopper phases 1 and 0
  * -----------------------------------------------------------------------
  * The ripple cancels over whole chopper periods in either DEM state, so
  * it is read in state 0 alone, and the loop gain of state 1 follows from
  * that of state 0 and the pair transconductances. That saves two
  * operating points and two ac analyses a range.
  foreach phase 1 0
    alterparam range_select = $select
    alterparam dem_state = 0
    alterparam chop_state = $phase
    reset
    destroy all
    op
    let model_vdd_{$range}_{$phase}  = op1.vdd
    let model_outp_{$range}_{$phase} = op1.outp
    let model_outn_{$range}_{$phase} = op1.outn
    let model_input_{$range}_{$phase} = op1.inp - op1.inn
    print model_vdd_{$range}_{$phase} model_outp_{$range}_{$phase} model_outn_{$range}_{$phase}
    print model_input_{$range}_{$phase}
  end
  setplot const
  let hold_gp  = op1.gate_p
  let hold_gn  = op1.gate_n
  let hold_fp  = op1.fold_p
  let hold_fn  = op1.fold_n
  let hold_op  = op1.outp
  let hold_on  = op1.outn
  let hold_xpp = op1.xp_p
  let hold_xpn = op1.xp_n
  let hold_xnp = op1.xn_p
  let hold_xnn = op1.xn_n
  destroy all

  * -----------------------------------------------------------------------
  * Loop gain at the pair gates
  * -----------------------------------------------------------------------
  alter vinj_p acmag = 0.5
  alter vinj_n acmag = 0.5
  alter vinj_n acphase = 180
  ac dec 5 1m 100meg
  setplot const
  let kept_tv = -(ac1.tap_p - ac1.tap_n)/(ac1.gate_p - ac1.gate_n)
  destroy ac1
  alter vinj_p acmag = 0
  alter vinj_n acmag = 0
  alter iinj_p acmag = 0.5
  alter iinj_n acmag = 0.5
  alter iinj_n acphase = 180
  ac dec 5 1m 100meg
  let current_tap = i(vinj_p) - i(vinj_n)
  let ti = current_tap/(1 - current_tap)
  let loop = (kept_tv*ti - 1)/(kept_tv + ti + 2)
  let loop_db = db(loop)
  meas ac crossover when loop_db=0 fall=1
  let model_loop_gain_{$range}       = real(loop[0])
  let model_loop_quadrature_{$range} = imag(loop[0])
  let model_loop_frequency_{$range}  = real(frequency[0])
  let model_crossover_{$range}       = crossover
  print model_loop_gain_{$range} model_loop_quadrature_{$range} model_loop_frequency_{$range} model_crossover_{$range}
  alter iinj_p acmag = 0
  alter iinj_n acmag = 0
  unlet kept_tv
  destroy all

  * -----------------------------------------------------------------------
  * Input noise at the chopping frequency, choppers held
  * -----------------------------------------------------------------------
  alter vsig acmag = 1
  noise v(outp,outn) vsig lin 1 25k 25k
  setplot noise1
  let model_noise_{$range} = inoise_spectrum
  print model_noise_{$range}
  alter vsig acmag = 0
  destroy all

  * -----------------------------------------------------------------------
  * Opened loop
  * -----------------------------------------------------------------------
  * Each hold source takes the closed-loop operating point at zero input,
  * so the pairs are measured with their gates, drains and tails where the
  * closed loop keeps them.
  alter vhold_gp  dc = hold_gp
  alter vhold_gn  dc = hold_gn
  alter vhold_fp  dc = hold_fp
  alter vhold_fn  dc = hold_fn
  alter vhold_op  dc = hold_op
  alter vhold_on  dc = hold_on
  alter vhold_xpp dc = hold_xpp
  alter vhold_xpn dc = hold_xpn
  alter vhold_xnp dc = hold_xnp
  alter vhold_xnn dc = hold_xnn
  alter rbreak_p 1e12
  alter rbreak_n 1e12
  foreach pin rpin_gp rpin_gn rpin_fp rpin_fn rpin_op rpin_on rpin_xpp rpin_xpn rpin_xnp rpin_xnn
    alter $pin 1e-3
  end

  op
  let model_open_fold_current_{$range}   = i(vhold_fp) - i(vhold_fn)
  let model_open_output_current_{$range} = i(vhold_op) - i(vhold_on)
  print model_open_fold_current_{$range} model_open_output_current_{$range}
  destroy all

  if $select = 0
    * pair A from the input, pair B from its gates
    dc vsig -75m 75m 2.5m
    wrdata model_input.dat v(inp,inn) i(vhold_fp) i(vhold_fn)
    destroy all
    dc vgate_sweep -75m 75m 2.5m
    wrdata model_feedback.dat v(gate_p,gate_n) i(vhold_fp) i(vhold_fn)
    destroy all

    * gate impedance of the feedback input of gm_core, switches and gates
    alter vgate_sweep acmag = 1
    ac lin 1 1meg 1meg
    let gate_impedance = v(gate_p)/(-i(vhold_gp))
    let model_gate_impedance_real = real(gate_impedance)
    let model_gate_impedance_imag = imag(gate_impedance)
    let model_gate_frequency      = real(frequency)
    print model_gate_impedance_real model_gate_impedance_imag model_gate_frequency
    alter vgate_sweep acmag = 0
    destroy all
  end

  * divider ratio, the taps drawing no current
  alter vout_sweep acmag = 1
  ac lin 1 1k 1k
  let model_divider_ratio_{$range} = real(v(outp,outn)/v(fbp,fbn))
  print model_divider_ratio_{$range}
  alter vout_sweep acmag = 0
  destroy all

  * resistance of the divider and range switch seen from the tap
  alter itap_p acmag = 0.5
  alter itap_n acmag = 0.5
  alter itap_n acphase = 180
  ac lin 1 1k 1k
  let model_tap_resistance_{$range} = real(v(fbp)/0.5)
  print model_tap_resistance_{$range}
  alter itap_p acmag = 0
  alter itap_n acmag = 0
  destroy all
end

* ---------------------------------------------------------------------------
* Chopped transient with the same sample
* ---------------------------------------------------------------------------
alterparam range_select = 0
alterparam dem_state = 0
alterparam chop_state = 0
reset
destroy all
* At reltol = 1e-3 the run stopped with "timestep too small" at the first
* DEM edge, where the chopper toggles too. At 5e-4 some mismatch samples
* stopped at the IBIAS pin some 50 ns after a chopper, DEM or range edge.
option method=gear reltol=2e-4 trtol=30 abstol=1e-10 vntol=1e-5
save outp outn inp inn
tran 2u $&stop_time
wrdata model_transfer.dat v(outp) v(outn) v(inp) v(inn)
let model_transient_initial_output = v(outp)[0] - v(outn)[0]
let model_transient_stop = time[length(time) - 1]
print model_transient_initial_output model_transient_stop
let timepoints = length(time)
echo "# timepoints $&timepoints"
rusage time
.endc
.end
