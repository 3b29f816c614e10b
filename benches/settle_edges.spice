* ---------------------------------------------------------------------------
* settle_edges.spice    Breakpoints over the first CLK periods of a settling
* ---------------------------------------------------------------------------
* A settling time is read where the output enters its tolerance band at
* about 20 mV/us, so 1 mV of integration error moves it by 50 ns. Two
* breakpoints 5 ns and 4.9 ns ahead of each of the 16 CLK rising edges from
* settle_edge restart the step there. Without them the recovery bench at the
* slow corner read 65 ns earlier, and with them it read within 2 ns of a run
* at reltol = 1e-4. The deck defines clock_period and settle_edge, a CLK
* rising edge.
Vsettle_edges  settle_edges  0 pwl(0 0
+  {settle_edge +  0*clock_period - 5n} 0  {settle_edge +  0*clock_period - 4.9n} 0
+  {settle_edge +  1*clock_period - 5n} 0  {settle_edge +  1*clock_period - 4.9n} 0
+  {settle_edge +  2*clock_period - 5n} 0  {settle_edge +  2*clock_period - 4.9n} 0
+  {settle_edge +  3*clock_period - 5n} 0  {settle_edge +  3*clock_period - 4.9n} 0
+  {settle_edge +  4*clock_period - 5n} 0  {settle_edge +  4*clock_period - 4.9n} 0
+  {settle_edge +  5*clock_period - 5n} 0  {settle_edge +  5*clock_period - 4.9n} 0
+  {settle_edge +  6*clock_period - 5n} 0  {settle_edge +  6*clock_period - 4.9n} 0
+  {settle_edge +  7*clock_period - 5n} 0  {settle_edge +  7*clock_period - 4.9n} 0
+  {settle_edge +  8*clock_period - 5n} 0  {settle_edge +  8*clock_period - 4.9n} 0
+  {settle_edge +  9*clock_period - 5n} 0  {settle_edge +  9*clock_period - 4.9n} 0
+  {settle_edge + 10*clock_period - 5n} 0  {settle_edge + 10*clock_period - 4.9n} 0
+  {settle_edge + 11*clock_period - 5n} 0  {settle_edge + 11*clock_period - 4.9n} 0
+  {settle_edge + 12*clock_period - 5n} 0  {settle_edge + 12*clock_period - 4.9n} 0
+  {settle_edge + 13*clock_period - 5n} 0  {settle_edge + 13*clock_period - 4.9n} 0
+  {settle_edge + 14*clock_period - 5n} 0  {settle_edge + 14*clock_period - 4.9n} 0
+  {settle_edge + 15*clock_period - 5n} 0  {settle_edge + 15*clock_period - 4.9n} 0)
