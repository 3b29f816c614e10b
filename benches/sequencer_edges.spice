* ---------------------------------------------------------------------------
* sequencer_edges.spice    Breakpoints ahead of every CLK rising edge
* ---------------------------------------------------------------------------
* The co-simulated sequencer cannot step back. When an analog step that
* spans a CLK edge at which a sequencer output changes is rejected, the
* sequencer has already moved on, and some runs then stopped with "timestep
* too small" 1 ns after that edge. A sequencer output can change only at a
* CLK rising edge, so this source puts two breakpoints 5 ns and 4.9 ns ahead
* of every one of them, whenever EN is released, and each such edge is
* crossed by a short step that is not rejected. One breakpoint a period left
* the step after it ten times the last step, and a transfer run at tt with
* the extracted divider stopped at a restart. A repeated PWL sets a breakpoint at each
* of its points and no other, where a pulse sets one at each of its four
* corners. The deck defines clock_period and runs CLK from a d_osc with
* init_phase 0, whose first rising edge is at half a period.
Vclock_edges  clock_edges  0 pwl(0 0 0.1n 0 {clock_period} 0) r=0 td={clock_period/2 - 5n}
