* ---------------------------------------------------------------------------
* wire_loads.spice    Estimated loads of the nets between blocks
* ---------------------------------------------------------------------------
* A drawn block's extraction holds the wiring of its own nets but none of the
* wires that join it to the next block, so their estimates stay here until
* the macro is extracted. cfia and the benches that build the analog top from
* its blocks instantiate this, and LVS never reads it. cm is the divider's
* centre tap and cm_sense the gate of the cm_loop sense device, one net in
* cfia, which the stability bench breaks.

.subckt wire_loads fbp fbn cm cm_sense cmc fold_p fold_n xp_p xp_n outp outn vss

* divider taps
Cwire_fbp       fbp       vss  50f
Cwire_fbn       fbn       vss  50f
Cwire_cm        cm        vss  50f

* common-mode loop
Cwire_cm_sense  cm_sense  vss  20f
Cwire_cmc       cmc       vss  50f

* folding nodes and PMOS output gates
Cwire_fold_p    fold_p    vss  30f
Cwire_fold_n    fold_n    vss  30f
Cwire_xp_p      xp_p      vss  20f
Cwire_xp_n      xp_n      vss  20f

* outputs
Cwire_outp      outp      vss  100f
Cwire_outn      outn      vss  100f
.ends wire_loads
