* ---------------------------------------------------------------------------
* wire_loads.spice    Estimated loads of the nets between blocks
* ---------------------------------------------------------------------------
* A drawn block's extraction holds the wiring of its own nets but none of the
* wires that join it to the next block, so their estimates stay here until
* the macro is extracted. cfia and the benches that build the analog top from
* its blocks instantiate this, and LVS never reads it.

.subckt wire_loads fbp fbn cm vss
Cwire_fbp  fbp  vss  50f
Cwire_fbn  fbn  vss  50f
Cwire_cm   cm   vss  50f
.ends wire_loads
