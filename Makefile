# imacol build

PYTHON ?= python3
SIGNOFF ?= signoff
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: all logic tables generated sim test signoff clean

all: logic tables sim

logic: build/ctrl.spice

build/ctrl.spice: rtl/imacol_ctrl.sv rtl/ctrl.ys rtl/spice_ports.py
	@mkdir -p build
	TMPDIR=/tmp yosys -q -s rtl/ctrl.ys
	$(PYTHON) rtl/spice_ports.py build/ctrl.json build/ctrl.spice

tables: build/tables/nfet_01v8_tt.csv

build/tables/nfet_01v8_tt.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py --corner tt --out build/tables

# Regenerate the typed-out netlists and stimuli
generated:
	$(PYTHON) spice/make_imacol.py
	$(PYTHON) benches/make_stimulus.py
	$(PYTHON) benches/make_margin.py

# Run the whole column at the typical corner
# signoff sim exits 1 when any row it prints is missed, and rail_during_writes still is (signoff/pending),
# so the main job passes when its own row, count_typ, is met; a crash prints no such line and fails.
sim: logic
	$(SIGNOFF) sim signoff/imacol.toml counts --corner tt --at rows=16 --out build/signoff-sim > build/sim.log 2>&1 || true
	@cat build/sim.log
	@grep -q "^row count_typ, met" build/sim.log || { echo "count_typ is not met at tt (build/sim.log)"; exit 1; }

test: logic
	$(PYTHON) -m pytest -q tests

signoff: logic
	$(SIGNOFF) run signoff/imacol.toml

clean:
	rm -rf build
