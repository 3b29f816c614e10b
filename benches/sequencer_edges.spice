* ---------------------------------------------------------------------------
* sequencer_edges.spice    Breakpoints at the sequencer's output edges
* ---------------------------------------------------------------------------
* The co-simulated sequencer cannot step back. An analog step that spans a
* CLK edge at which a sequencer output changes is rejected after the
* sequencer has moved on, and the transient can then stop with "timestep too
* small" at the next level-shifter edge. These sources put a breakpoint half
* a nanosecond after every chopper edge, before the 1 ns output delay, for
* the chopper that runs from the release of EN (run_edge) and for the one
* restarted by the first conversion (restart). The deck defines
* clock_period, run_edge and restart.
Vrun_edges      run_edges      0 pulse(0 1 {run_edge+0.5n} 0.1n 0.1n {32*clock_period-0.2n} {64*clock_period})
Vrestart_edges  restart_edges  0 pulse(0 1 {restart+0.5n}  0.1n 0.1n {32*clock_period-0.2n} {64*clock_period})
