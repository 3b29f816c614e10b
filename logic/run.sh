#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh    Sequencer logic bench and reset test in Icarus
# ---------------------------------------------------------------------------
set -euo pipefail

work="${SIGNOFF_DIR:?SIGNOFF_DIR names the run folder}"
mkdir -p "$work"

# Compile
iverilog -g2012 -Wall -o "$work/sequencer_tb.vvp" rtl/sequencer.sv logic/sequencer_tb.sv
iverilog -g2012 -Wall -o "$work/reset_tb.vvp" rtl/sequencer.sv logic/reset_tb.sv

# Simulate
vvp -n "$work/sequencer_tb.vvp" ${LOGIC_SEED:+"+seed=$LOGIC_SEED"}
vvp -n "$work/reset_tb.vvp"
