# ---------------------------------------------------------------------------
# slack.tcl    Worst slack of the routed sequencer at both corners
# ---------------------------------------------------------------------------
read_db $::env(RESULTS_DIR)/6_final.odb

# Liberty corners
define_corners slow fast
foreach corner {slow fast} {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}

# Constraints and parasitics
read_sdc $::env(SEQUENCER_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# An endpoint without a clock or a port without a delay would leave its
# paths out of the slack, so the run stops on any such finding.
if { ![check_setup -verbose -no_input_delay -no_output_delay -multiple_clock \
          -no_clock -unconstrained_endpoints -loops -generated_clocks] } {
    puts stderr "slack: check_setup found unconstrained or looped paths"
    exit 1
}

# Worst slack
foreach corner {slow fast} {
    puts [format "setup_slack_%s_ns = %.4f" $corner [sta::worst_slack -max -scene $corner]]
    puts [format "hold_slack_%s_ns = %.4f"  $corner [sta::worst_slack -min -scene $corner]]
}
