* ---------------------------------------------------------------------------
* cfia.spice    Analog top of the Bolmira amplifier
* ---------------------------------------------------------------------------

.subckt cfia vdd vss vdd_logic inp inn outp outn ibias chop dem range en

XCLK  vdd vss vdd_logic chop dem range en p1 p1b p2 p2b m0 m0b m1 m1b h hb l lb on onb
+     clock_driver

XBIAS vdd vss ibias nbias vbp_tail vbp_src vbp_casc vbn_casc on onb
+     bias

XGM   vdd vss inp inn fbp fbn fold_p fold_n vbp_tail vbp_casc p1 p1b p2 p2b m0 m0b m1 m1b
+     gm_core

XFC   vdd vss fold_p fold_n xp_p xp_n xn_p xn_n nbias vbn_casc vbp_src vbp_casc cmc
+     p1 p1b p2 p2b folded_cascode

XOUT  vdd vss xp_p xn_p xp_n xn_n outp outn nbias vbp_tail on onb
+     output_stage

XCM   vdd vss cm cmc nbias on onb
+     cm_loop

XDIV  outp outn fbp fbn cm h hb l lb vdd vss
+     feedback_divider

* estimated wiring between blocks, from benches/wire_loads.spice
XWIRE fbp fbn cm cm cmc fold_p fold_n xp_p xp_n outp outn vss
+     wire_loads
.ends cfia
