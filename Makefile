# Scitrim: typical-corner benches, tests and sign-off
CONFIG := signoff/scitrim.toml
BENCHES := convert linearity search compliance startup
PYTHON ?= python3
TOOLS := ngspice iverilog vvp verilator yosys sta signoff

.PHONY: all tools setup check test signoff clean $(BENCHES)

all: $(BENCHES)
	@echo "Results at the typical corner (schematic):"
	@head -2 build/signoff/scitrim.sim.convert/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/signoff/scitrim.sim.$$bench/spec/table.md; done

$(BENCHES): setup
	signoff sim $(CONFIG) $@ --corner tt

tools:
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

setup: tools
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

check: setup
	$(PYTHON) -m pytest tests -q

signoff: setup
	signoff run $(CONFIG)

test: check signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
