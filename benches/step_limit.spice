* ---------------------------------------------------------------------------
* step_limit.spice    Largest time step of the whole-circuit transients
* ---------------------------------------------------------------------------
* The co-simulated sequencer cannot step back. An analog step that spans a
* CLK edge at which a sequencer output changes is rejected after the
* sequencer has moved on, and a long step into the 100 ps output edge then
* stopped some runs with "timestep too small". The transients that read
* the amplifier keep their steps at or below this bound.
.csparam max_step = 200n
