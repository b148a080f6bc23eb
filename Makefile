SIGNOFF ?= signoff
PYTHON ?= python3
CORNER ?= tt

.PHONY: frame test unit signoff generate leakage layout cosim crossings plots column clean

# Frame pair at one corner, figures on the terminal
frame: layout
	$(SIGNOFF) sim signoff/tile.toml frame --corner $(CORNER)

# The unit tests run beside the sign-off, and their report is printed at the end
test:
	@mkdir -p build; \
	$(MAKE) --no-print-directory unit > build/unit.log 2>&1 & unit=$$!; \
	status=0; \
	$(MAKE) --no-print-directory signoff || status=1; \
	wait $$unit || status=1; \
	cat build/unit.log; \
	exit $$status

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Every configuration in signoff/, whole; OPEN passes, FAIL and ERROR fail the target. The tile's
# frames hold most of the cores for most of the run, so the column and the other configurations
# run beside it on two cores each, and their reports are printed at the end.
# signoff/column_long.toml is left out, since CI cannot afford its runs; `make column` runs them.
OWN_CORES = 2

signoff: layout cosim
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@mkdir -p build; rm -f build/others_failed; \
	$(SIGNOFF) run -j $(OWN_CORES) signoff/column.toml > build/column_signoff.log 2>&1 & column=$$!; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|signoff/tile.toml|signoff/column.toml|signoff/column_long.toml) continue ;; esac; \
	  $(SIGNOFF) run -j $(OWN_CORES) $$config || echo "$$config failed" >> build/others_failed; \
	done > build/others_signoff.log 2>&1 & others=$$!; \
	status=0; \
	$(SIGNOFF) run signoff/tile.toml || status=1; \
	wait $$others; \
	cat build/others_signoff.log; \
	[ ! -e build/others_failed ] || status=1; \
	wait $$column || status=1; \
	cat build/column_signoff.log; \
	exit $$status

generate:
	$(PYTHON) benches/tile_program.py
	$(PYTHON) benches/column_program.py
	$(PYTHON) ip/write_pixel_column.py

# Every leaf's GDS, the macro's GDS and its LEF, from the kit's PCells, into build/gds and build/lef,
# and the 64-row column assembled from the leaves' GDS
KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r

layout:
	$(KLAYOUT) layout/pixel_array.py
	$(KLAYOUT) layout/row_decoder.py
	$(KLAYOUT) layout/hold_stage.py
	$(KLAYOUT) layout/col_io.py
	$(KLAYOUT) layout/col_ctrl.py
	$(KLAYOUT) layout/sense_amp.py
	$(KLAYOUT) layout/bank_select.py
	$(KLAYOUT) layout/pixel_tile.py
	$(KLAYOUT) layout/pixel_column.py

# Self-test logic and its testers, compiled for d_cosim in the march_cosim and column_march_cosim benches
LOGIC_SOURCES = rtl/pixel_tile_bist.sv rtl/march_c_bist.sv rtl/test_mux.sv

cosim: build/cosim/march_tester.vvp build/cosim/column_march_tester.vvp

build/cosim/%.vvp: benches/cosim/%.sv $(LOGIC_SOURCES)
	mkdir -p build/cosim
	iverilog -g2012 -o $@ $< $(LOGIC_SOURCES)

# The project's own Python environment, with matplotlib from PyPI for the datasheet plots
VENV = build/venv

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir matplotlib pytest

# Datasheet pictures from the last signoff run of signoff/tile.toml, and the drawn array
plots: layout $(VENV)/bin/python
	$(VENV)/bin/python doc/datasheet_plots.py --run build/signoff/tile/spec --out doc
	$(KLAYOUT) layout/render_layout.py

leakage: layout
	$(SIGNOFF) sim signoff/tile.toml leakage --corner ff

# Crossings outside CI, as process:supply:temperature
CROSSING_CASES = ss:1.08:0 ff:1.08:85 ff:1.32:0
CROSSING_BENCHES = hold col_io standby margins

# Every bench once at every case, nominal; any failed run fails the target
crossings: layout
	@status=0; \
	for case in $(CROSSING_CASES); do \
	  process=$${case%%:*}; rest=$${case#*:}; supply=$${rest%%:*}; temp=$${rest#*:}; \
	  for bench in $(CROSSING_BENCHES); do \
	    $(SIGNOFF) sim signoff/tile.toml $$bench --corner $$process --at vdd=$$supply --at temp=$$temp \
	      --samples 0 -j 1 --out build/crossings/$$bench-$$process-$${supply}v-$${temp}c || status=1; \
	  done; \
	done; \
	exit $$status

# The column's benches at the corners that CI leaves out, its March element and the runs of
# signoff/column_long.toml, each run's figures in build/column. The frame pair alone takes about
# two hours of CPU.
COLUMN_CORNERS = tt ff sf fs
COLUMN_LONG_RUNS = column_frame:tt column_rolling:tt column_rolling:ss column_peak:tt column_standby:ff

column: layout cosim
	@status=0; \
	$(SIGNOFF) sim signoff/column_long.toml column_march_cosim --corner ss -j 1 --out build/column/march-ss || status=1; \
	for corner in tt ff; do \
	  $(SIGNOFF) sim signoff/column.toml column_rw --corner $$corner -j 1 --out build/column/rw-$$corner || status=1; \
	done; \
	for corner in $(COLUMN_CORNERS); do \
	  $(SIGNOFF) sim signoff/column.toml column_model --corner $$corner -j 1 --out build/column/model-$$corner || status=1; \
	done; \
	for run in $(COLUMN_LONG_RUNS); do \
	  bench=$${run%%:*}; corner=$${run#*:}; \
	  $(SIGNOFF) sim signoff/column_long.toml $$bench --corner $$corner -j 1 --out build/column/$$bench-$$corner || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build spec
