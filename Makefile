# Susqen -- make targets. `make sim` is the main job; `make test` is what .ci/run calls.
# Tools this needs on the machine: ngspice, signoff (the sign-off command), python3 with
# numpy and pytest (.ci/run installs them in build/venv).
SIGNOFF ?= signoff
PYTHON ?= python3
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
KIT_LIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

.PHONY: sim test measure-tests signoff pending kit blocks clean

# the 2.0 GHz band bench at typical: trim, gain, peak, rejection, NF, supply current
sim:
	$(SIGNOFF) sim signoff/susqen.toml band_2g0 --corner $(CORNER)

# measurement tests, then the whole sign-off, then the list of what is still open (printed
# whatever the verdict); the exit status is the tests' and the sign-off's
test: measure-tests
	@status=0; $(SIGNOFF) run signoff/susqen.toml || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

measure-tests:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run signoff/susqen.toml

pending:
	@echo "--- signoff/pending: what is not met or not built yet ---"
	@cat signoff/pending

# model cards for the block benches in benches/blocks (run from the project root)
kit: build/kit/tt.inc build/kit/ss.inc build/kit/ff.inc
build/kit/%.inc:
	@mkdir -p build/kit
	@test -f "$(KIT_LIB)" || { echo "kit library not found: $(KIT_LIB)"; exit 1; }
	echo '.lib "$(KIT_LIB)" $*' > $@

# each block's own bench, at typical
blocks: kit
	@for b in benches/blocks/tb_*.sp; do echo "== $$b"; ngspice -b $$b 2>&1 | grep ' = ' ; done

clean:
	rm -rf build
