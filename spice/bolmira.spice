* ---------------------------------------------------------------------------
* bolmira.spice    Simulation top with the sequencer in d_cosim
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Bolmira
* ---------------------------------------------------------------------------
.subckt bolmira vdd vss vdd_logic inp inn outp outn ibias clk conv range en

.param logic_threshold = {vdd_logic / 2}

* Logic pins into the sequencer
* Both thresholds sit at half the logic supply, so no pin level reads as
* unknown, and the 1 ps delays keep the CLK phase of CONV as the bench sets it.
Apins [conv range en] [conv_event range_event en_event] bolmira_pin_bridge
.model bolmira_pin_bridge adc_bridge(
+ in_low     = {logic_threshold}
+ in_high    = {logic_threshold}
+ rise_delay = 1e-12
+ fall_delay = 1e-12)

* Sequencer
* d_cosim delays every output by 1 ns, which stands for the clock-to-output
* time of the synthesised registers. At the fast corner a transient with
* reltol below 5e-4 can stop with "timestep too small" at the first level
* shifter edge after a sequencer output changes, so run with reltol=5e-4.
Asequencer [clk conv_event range_event en_event]
+          [chop_event dem_event range_latched_event enable_event] bolmira_sequencer_model
.model bolmira_sequencer_model d_cosim(
+ simulation = "$ROOT/build/sequencer/bolmira_sequencer.so"
+ delay      = 1e-9)

* Sequencer outputs at the logic supply
Aoutputs [chop_event dem_event range_latched_event enable_event]
+        [chop_cell dem_cell range_cell enable_cell] bolmira_output_bridge
.model bolmira_output_bridge dac_bridge(
+ out_low   = 0
+ out_high  = {vdd_logic}
+ out_undef = {logic_threshold}
+ t_rise    = 100e-12
+ t_fall    = 100e-12)

* Output buffers, as the synthesised cells would drive them
Xchop_buffer   chop_logic   chop_cell   vdd_logic vss sg13g2_buf_1
Xdem_buffer    dem_logic    dem_cell    vdd_logic vss sg13g2_buf_1
Xrange_buffer  range_logic  range_cell  vdd_logic vss sg13g2_buf_1
Xenable_buffer enable_logic enable_cell vdd_logic vss sg13g2_buf_1

* Amplifier
Xamplifier vdd vss vdd_logic inp inn outp outn ibias
+          chop_logic dem_logic range_logic enable_logic cfia

.ends bolmira
