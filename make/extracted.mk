# ---------------------------------------------------------------------------
# extracted.mk    Extracted netlists of the drawn blocks
# ---------------------------------------------------------------------------
.PHONY: extracted

# Blocks with a layout key in the configurations of the amplifier
DRAWN_BLOCKS = $(PYTHON) -c 'import sys, tomllib; \
    table = tomllib.load(open(sys.argv[1], "rb")); \
    default = table["library"].get("layout", ""); \
    print(*(cell["name"] for cell in table.get("cell", []) if cell.get("layout", default)))' $(AMPLIFIER)

# Netlists with coupling counted to ground, named by a [[cell]]'s extracted
# key as build/extracted/BLOCK_lumped.spice
LUMPED_NETLISTS = $(PYTHON) -c 'import sys, tomllib; \
    table = tomllib.load(open(sys.argv[1], "rb")); \
    print(*(cell["extracted"] for cell in table.get("cell", []) if cell.get("extracted")))' $(AMPLIFIER)

# signoff extract writes build/extracted/BLOCK.spice from the block's own
# configuration. A drawn block without one is named here and left to the
# guess generator, which stops on its missing netlist.
extracted: all
	@blocks="$$($(DRAWN_BLOCKS))" || exit 1; \
	for block in $$blocks; do \
	    if [ -f signoff/$$block.toml ]; then \
	        echo "signoff extract signoff/$$block.toml $$block"; \
	        signoff extract signoff/$$block.toml $$block || exit 1; \
	    else \
	        echo "extracted: $$block has a layout key but no signoff/$$block.toml, so it is not extracted"; \
	    fi; \
	done
	@netlists="$$($(LUMPED_NETLISTS))" || exit 1; \
	for lumped in $$netlists; do \
	    case $$lumped in \
	        *_lumped.spice) ;; \
	        *) echo "extracted: $$lumped does not end in _lumped.spice, so its source is unknown"; exit 1 ;; \
	    esac; \
	    echo "$(PYTHON) spice/lump_coupling.py $${lumped%_lumped.spice}.spice $$lumped"; \
	    $(PYTHON) spice/lump_coupling.py $${lumped%_lumped.spice}.spice $$lumped || exit 1; \
	done

# The guess test reads the extracted netlists, and sign-off simulates the
# lumped blocks from their lumped netlists.
test: extracted
signoff: extracted
