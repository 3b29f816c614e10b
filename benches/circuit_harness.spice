* ---------------------------------------------------------------------------
* circuit_harness.spice    Whole circuit with supplies, clock and ADC load
* ---------------------------------------------------------------------------
* The deck defines clock_period, run_edge, restart, half and adc_phase, and
* puts its bridge and its CONV, RANGE and EN drive ahead of this include.
* Mismatch samples are drawn in the order of the instances, which is then
* bridge, amplifier and ADC load, as in the transfer and bridge benches.

.include spice/cfia.spice
.include benches/wire_loads.spice
.include spice/bolmira.spice
.include benches/fixture.spice
.include benches/nodeset_off_bolmira.spice

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
* The amplifier's supply has 1 Ohm and 1 nF of decoupling, as in the
* transfer bench. With an ideal source the input bench read a bias current
* 9 % lower at the slow corner.
Vdd     vdd_source  0    {vdd}
Rdd     vdd_source  vdd  1
Cdecap  vdd         0    1n
Vlogic  vdd_logic   0    {vdd_logic}
* bias source of a PMOS mirror, which leaves the pin near VDD while EN is low
Bbias   vdd         ibias i = 2u*bias_scale*0.5*(1 + tanh((v(vdd, ibias) - 0.1)/0.03))
Cbias   ibias       0     1p

* ---------------------------------------------------------------------------
* Clock and its breakpoints
* ---------------------------------------------------------------------------
Vcontrol control 0 0.5
Aclock   control clk master_clock
.model master_clock d_osc(cntl_array=[0 1] freq_array=[1.6e6 1.6e6] duty_cycle=0.5 init_phase=0)
.include benches/chopper_edges.spice

* ---------------------------------------------------------------------------
* Amplifier
* ---------------------------------------------------------------------------
XDUT vdd 0 vdd_logic inp inn outp outn ibias clk conv range en bolmira

* ---------------------------------------------------------------------------
* ADC load
* ---------------------------------------------------------------------------
* The load has a supply of its own, so that Vdd carries the amplifier and
* its bias current alone.
Vadc    vdd_adc 0 {vdd}
Bref    ref     0 v = v(vdd_adc)/2
Vtrack  track   0 pulse(0 1 {adc_phase+half/2} 2n 2n {half/2-0.1u} {half})
Vreset  reset   0 pulse(0 1 {adc_phase+0.1u} 2n 2n {half/2-0.2u} {half})
XADCP outp vdd_adc 0 ref track reset fixture_adc
XADCN outn vdd_adc 0 ref track reset fixture_adc
