* ---------------------------------------------------------------------------
* ramp_harness.spice    Whole circuit from a supply ramp
* ---------------------------------------------------------------------------
* The deck that includes this defines range_source and the bridge, and the
* parameters half, the chopper half-period, and ramp_time, the time over
* which both supplies rise. EN is tied to the logic supply and CONV stays
* low, so the range register follows the RANGE pin.

* ---------------------------------------------------------------------------
* Ramped supplies and bias
* ---------------------------------------------------------------------------
Vdd     vdd         0    pwl(0 0 {ramp_time} {vdd})
Vlogic  vdd_logic   0    pwl(0 0 {ramp_time} {vdd_logic})
* bias source of a PMOS mirror, which leaves the pin near VDD while EN is low
Bbias   vdd         ibias i = 2u*bias_scale*0.5*(1 + tanh((v(vdd, ibias) - 0.1)/0.03))
Cbias   ibias       0     1p
* Output resistance of that mirror. Without it the pin floats while EN is
* low, and a run at tt stopped with "timestep too small" at the pin during
* the supply ramp.
Rbias   vdd         ibias 1G

* ---------------------------------------------------------------------------
* Clock and pins
* ---------------------------------------------------------------------------
Vcontrol control 0 0.5
Aclock   control clk master_clock
.model master_clock d_osc(cntl_array=[0 1] freq_array=[1.6e6 1.6e6] duty_cycle=0.5 init_phase=0)

.param clock_period = 625n

Rrange  range_source range 1k
Rconv   conv         0     1k
Ren     vdd_logic    en    1k

* ---------------------------------------------------------------------------
* Breakpoints ahead of the sequencer edges
* ---------------------------------------------------------------------------
* The pin threshold is half of the final logic supply, so EN, and RANGE where
* it follows the logic supply, cross it at half the ramp time, which the deck
* sets to an even number of CLK periods, on a CLK falling edge. The reset
* synchroniser releases the sequencer at the second rising edge after it, the
* chopper toggles every 32 periods from there, and the range register takes
* RANGE one period after the release.
.param run_edge = {ramp_time/2 + 1.5*clock_period}
.param restart  = {run_edge}
.include benches/chopper_edges.spice

Vrange_edges  range_edges  0 pwl(0 0 {run_edge + clock_period - 5n} 0 {run_edge + clock_period - 4.9n} 0)

* adc_bridge sees the crossing only at an analog timepoint, so this source
* sets one a quarter period after it. Without it the release can come a
* period later than the breakpoints above.
Vcrossing     crossing     0 pwl(0 0 {ramp_time/2 + clock_period/4} 0)

* ---------------------------------------------------------------------------
* Amplifier and ADC load
* ---------------------------------------------------------------------------
XDUT vdd 0 vdd_logic inp inn outp outn ibias clk conv range en bolmira

Bref    ref     0 v = v(vdd)/2
Vtrack  track   0 pulse(0 1 {half/2} 2n 2n {half/2-0.1u} {half})
Vreset  reset   0 pulse(0 1 0.1u 2n 2n {half/2-0.2u} {half})
XADCP outp vdd 0 ref track reset fixture_adc
XADCN outn vdd 0 ref track reset fixture_adc

* The outputs, the divider and pair B's gates float while EN is low during
* the ramp, so every node gets a shunt conductance. Without it a start-up run
* at tt stopped with "timestep too small" at 3.17 us, with VDD near 1 V.
.options method=gear reltol=5e-4 rshunt=1e12
