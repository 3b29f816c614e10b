# ---------------------------------------------------------------------------
# sequencer.mk    Verilator build of the sequencer for d_cosim
# ---------------------------------------------------------------------------
SEQUENCER_BUILD   := $(BUILD)/sequencer
SEQUENCER_LIBRARY := $(SEQUENCER_BUILD)/bolmira_sequencer.so
SEQUENCER_SOURCES := rtl/bolmira_sequencer.v rtl/sequencer.sv

.PHONY: sequencer

all: $(SEQUENCER_LIBRARY)

sequencer: $(SEQUENCER_LIBRARY)

# ngspice takes options such as -Wall as its own, so the lint runs apart.
# vlnggen names the library after its first .v argument and writes it, with
# its object folder, into the working folder. It quits with status zero even
# when Verilator fails, so the library is checked for afterwards.
$(SEQUENCER_LIBRARY): $(SEQUENCER_SOURCES) make/sequencer.mk
	verilator --lint-only -Wall $(SEQUENCER_SOURCES)
	rm -rf $(SEQUENCER_BUILD)/bolmira_sequencer_obj_dir $@
	mkdir -p $(SEQUENCER_BUILD)
	cd $(SEQUENCER_BUILD) && ngspice vlnggen \
	    $(addprefix $(CURDIR)/,$(SEQUENCER_SOURCES)) </dev/null >vlnggen.log 2>&1
	test -f $@ || { cat $(SEQUENCER_BUILD)/vlnggen.log; exit 1; }
