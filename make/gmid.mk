# ---------------------------------------------------------------------------
# gmid.mk    gm/ID tables of the hv devices
# ---------------------------------------------------------------------------
.PHONY: gmid

gmid:
	$(PYTHON) gmid/gmid_tables.py --build $(BUILD)/gmid
