# Scitrim: typical-corner benches, tests and sign-off
CONFIG := signoff/scitrim.toml
BENCHES := convert linearity search compliance startup cells rtl flow
# make repair runs the recorded transistor searches, so the repair bench's own target is repair_bench
TABLES := $(BENCHES) repair
PYTHON ?= python3
TOOLS := ngspice iverilog vvp verilator yosys sta signoff

CORES := $(shell nproc)

.PHONY: all benches tools setup check test signoff clean layout extracted picture plots calibrate repair repair_bench repair_calibrate $(BENCHES)

# The benches run side by side, one process each, on the machine's cores
all: setup extracted
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -j$(CORES) benches; status=$$?; \
	echo "Results at the typical corner (schematic):"; \
	head -2 build/signoff/scitrim.sim.convert/spec/table.md; \
	for bench in $(TABLES); do tail -n +3 build/signoff/scitrim.sim.$$bench/spec/table.md; done; \
	echo "Typical-corner benches: $$(( ($$(date +%s) - start) / 60 )) minutes on $(CORES) cores"; \
	exit $$status

benches: $(BENCHES) repair_bench

# Each bench alone also needs the extracted array first (make extracted, or make all).
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner tt

repair_bench:
	signoff sim $(CONFIG) repair --corner tt

tools:
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

setup: tools
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

check: setup
	$(PYTHON) -m pytest tests -q

signoff: setup extracted
	signoff run $(CONFIG)
	signoff run signoff/scitrim_array.toml

# The tests and the array's sign-off (DRC, LVS, extraction) need few cores, so they run beside the main
# sign-off and print their logs when it ends. Each part writes the CPU time of its processes (the second
# line of the shell's times), which CI's cost table reads.
test: setup extracted
	( $(PYTHON) -m pytest tests -q; status=$$?; times > build/tests.cpu; exit $$status ) > build/tests.log 2>&1 & tests=$$!; \
	( signoff run signoff/scitrim_array.toml; status=$$?; times > build/signoff_array.cpu; exit $$status ) > build/signoff_array.log 2>&1 & array=$$!; \
	( signoff run $(CONFIG); status=$$?; times > build/signoff_main.cpu; exit $$status ); main=$$?; \
	wait $$tests; tests_status=$$?; wait $$array; array_status=$$?; \
	echo "$(PYTHON) -m pytest tests -q"; cat build/tests.log; \
	echo "signoff run signoff/scitrim_array.toml"; cat build/signoff_array.log; \
	echo "CPU time of each part, user then system:"; \
	for part in tests signoff_array signoff_main; do echo "$$part $$(sed -n 2p build/$$part.cpu)"; done; \
	echo "signoff/pending:"; cat signoff/pending; \
	test $$tests_status -eq 0 && test $$main -eq 0 && test $$array_status -eq 0

# drawn array, written to build/layout
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/scitrim_array.tcl

# Magic's extraction, with each cell's parallel units merged for the benches of signoff/scitrim.toml
extracted: layout
	signoff extract signoff/scitrim_array.toml scitrim_array
	$(PYTHON) layout/merge_units.py build/extracted/scitrim_array.spice build/extracted/scitrim_array.merged.spice

# Full power-up calibration on transistors at each corner, outside CI; the printed records land in
# runs/calibrate. signoff runs two mismatch samples at least, so each corner gets seeds 1 and 2
# (runs/record.sh).
CALIBRATE_CORNERS := tt ss_cold ff_hot

calibrate: $(addprefix calibrate_,$(CALIBRATE_CORNERS))

calibrate_%: setup extracted
	runs/record.sh runs/calibrate/calibrate.toml calibrate $* build/calibrate runs/calibrate/$*.txt

# Transistor searches of the shorted cell and of the spare on the repair bench's shorted copy, with the
# search engine in d_cosim, at each corner outside CI; the printed records land in runs/repair, failed
# runs too. signoff runs two mismatch samples at least, so each corner gets seeds 1 and 2.
REPAIR_CORNERS := tt ss_cold ff_hot

repair: $(addprefix repair_at_,$(REPAIR_CORNERS))

repair_at_%: setup extracted
	runs/record.sh runs/repair/repair.toml repair_search $* build/repair runs/repair/$*.txt

# The whole power-up calibration of the short copy, sequencer and all, outside CI: about 40 to 65
# core-minutes a run, so by default at tt alone (REPAIR_CALIBRATE_CORNERS="tt ss_cold ff_hot" for all)
REPAIR_CALIBRATE_CORNERS ?= tt

repair_calibrate: $(addprefix repair_calibrate_at_,$(REPAIR_CALIBRATE_CORNERS))

repair_calibrate_at_%: setup extracted
	runs/record.sh runs/repair/repair.toml repair_calibrate $* build/repair_calibrate runs/repair/calibrate_$*.txt

# The datasheet's curves, from the last whole sign-off run (make test or make signoff)
plots: setup
	@test -f build/signoff/scitrim/spec/values.csv || { echo "no sign-off run in build/signoff/scitrim; run make signoff first"; exit 1; }
	$(PYTHON) doc/plots.py build/signoff/scitrim/spec

picture: layout
	klayout -zz -r layout/picture.py -rd gds=build/layout/scitrim_array.gds -rd png=doc/layout.png

clean:
	rm -rf build
