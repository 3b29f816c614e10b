* ---------------------------------------------------------------------------
* chopper_edges.spice    Breakpoints ahead of the chopper edges of a known start
* ---------------------------------------------------------------------------
* The co-simulated sequencer cannot step back. When an analog step that
* spans a CLK edge at which a sequencer output changes is rejected, the
* sequencer has already moved on, and some runs then stopped with "timestep
* too small" 1 ns after that edge. These sources put two breakpoints 5 ns
* ahead of every chopper edge, so each such edge is crossed by a short step
* that is not rejected. They cover the chopper that runs from the release of
* EN (run_edge) and the one restarted by the first conversion (restart). The
* deck defines clock_period, run_edge and restart, so this serves a bench
* that knows when EN is released, the ramp harness among them.
Vrun_edges      run_edges      0 pulse(0 1 {run_edge-5n} 0.1n 0.1n {32*clock_period-0.2n} {64*clock_period})
Vrestart_edges  restart_edges  0 pulse(0 1 {restart-5n}  0.1n 0.1n {32*clock_period-0.2n} {64*clock_period})
