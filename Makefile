SIGNOFF ?= signoff
PYTHON ?= python3
CORNER ?= tt

.PHONY: frame test unit signoff generate leakage layout clean

# Frame pair at one corner, figures on the terminal
frame:
	$(SIGNOFF) sim signoff/tile.toml frame --corner $(CORNER)

test: unit signoff

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Every configuration in signoff/, whole; OPEN passes, FAIL and ERROR stop
signoff: layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

generate:
	$(PYTHON) benches/tile_program.py

# Array GDS from the kit's PCells, into build/gds
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pixel_array.py

leakage:
	$(SIGNOFF) sim signoff/tile.toml leakage --corner ff

clean:
	rm -rf build spec
