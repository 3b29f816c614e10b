# ---------------------------------------------------------------------------
# sequencer.sdc    Timing constraints of the sequencer
# ---------------------------------------------------------------------------
current_design sequencer

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------
set clk_period 625
set io_budget  [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

# ---------------------------------------------------------------------------
# Derates
# ---------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Drivers and loads
# ---------------------------------------------------------------------------
# Each output drives one buffer ahead of a level shifter of the clock driver.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
# The ADC launches CONV from a CLK rising edge, and the restart on the third
# edge after it holds only if the first stage meets setup and hold. A zero
# minimum delay is the fastest launch.
set_input_delay -clock clk -max $io_budget [get_ports conv]
set_input_delay -clock clk -min 0          [get_ports conv]

# RANGE is asynchronous to CLK and reaches only its synchroniser, so its
# delay is a bound on the wire and it has no hold check.
set_input_delay -clock clk -max $io_budget [get_ports range_pin]
set_input_delay -clock clk -min 0          [get_ports range_pin]
set_false_path -hold -from [get_ports range_pin]

# EN clears the registers at once and its release passes a two-stage
# synchroniser, so the recovery check is a bound on the wire and the removal
# check is void.
set_input_delay -clock clk -max $io_budget [get_ports en]
set_input_delay -clock clk -min 0          [get_ports en]
set_false_path -hold -from [get_ports en]

# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------
# The ADC samples at chopper edges counted in CLK periods, so CHOP, DEM,
# RANGE_L and ENABLE must settle well within one period of the CLK edge.
set_output_delay -clock clk -max $io_budget [all_outputs]
set_output_delay -clock clk -min 0          [all_outputs]
