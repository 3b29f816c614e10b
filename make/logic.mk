# ---------------------------------------------------------------------------
# logic.mk    Sequencer logic bench and reset test
# ---------------------------------------------------------------------------
.PHONY: logic

logic:
	SIGNOFF_DIR=$(BUILD)/logic bash logic/run.sh
