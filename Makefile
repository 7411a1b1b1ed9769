# Susqen -- make targets. `make sim` is the main job; `make test` is what .ci/run calls.
# Tools this needs on the machine: ngspice, signoff (the sign-off command), python3 with
# numpy and pytest (.ci/run installs them in build/venv).
SIGNOFF ?= signoff
PYTHON ?= python3
CORNER ?= tt
PDK_ROOT ?= /opt/pdk

.PHONY: sim test measure-tests signoff pending blocks iip3-blocks crossings ladder layout layout-png clean
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# the 2.0 GHz band bench at typical: trim, gain, peak, rejection, NF, supply current
sim: layout
	$(SIGNOFF) sim signoff/susqen.toml band_2g0 --corner $(CORNER)

# measurement tests, then the whole sign-off, then the list of what is still open (printed
# whatever the verdict); the exit status is the tests' and the sign-off's
test: measure-tests layout
	@status=0; $(SIGNOFF) run signoff/core.toml || status=$$?; \
	$(SIGNOFF) run signoff/susqen.toml || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

# the drawn core: layout/sqn_core.tcl in Magic with the kit's device generators -> GDS
layout: build/layout/sqn_core.gds
build/layout/sqn_core.gds: layout/sqn_core.tcl layout/part_capbank.tcl layout/part_negres.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/sqn_core.tcl > build/layout/magic.log 2>&1 \
	  || { tail -30 build/layout/magic.log; exit 1; }
	@test -s $@ || { echo "layout: $@ was not written"; tail -30 build/layout/magic.log; exit 1; }

measure-tests:
	$(PYTHON) -m pytest -q tests

signoff: layout
	$(SIGNOFF) run signoff/core.toml
	$(SIGNOFF) run signoff/susqen.toml

pending:
	@echo "--- signoff/pending: what is not met or not built yet ---"
	@cat signoff/pending

# the picture of the drawn core in the documents (KLayout's Python)
layout-png: layout
	klayout -zz -r layout/png.py -rd gds=build/layout/sqn_core.gds -rd png=doc/sqn_core.png -rd width=560

# each block's own bench at one corner of signoff/crossings.toml (tt unless CORNER= says)
BLOCKS := tb_lna tb_bias tb_buffer tb_core
blocks: layout
	$(SIGNOFF) sim signoff/crossings.toml $(BLOCKS) --corner $(CORNER) --out build/blocks/$(CORNER)

# each block's IIP3 and their cascade against the whole macro's, at one corner (tt unless
# CORNER= says; about 15 minutes a corner): benches/blocks/tb_iip3_blocks.sp
iip3-blocks: layout
	$(SIGNOFF) sim signoff/crossings.toml tb_iip3_blocks --corner $(CORNER) --out build/iip3-blocks/$(CORNER)

# the code-to-peak table of the whole macro at the four corners (placing the ladder)
ladder: layout
	$(SIGNOFF) sim signoff/crossings.toml ladder --corner tt,ss_cold,ss_hot,ff_cold --out build/ladder

# the crossings of the specification's ranges, outside CI (about half an hour on 8 cores):
# every block's bench, both band benches and the wake-up at slow and cold, fast and hot at
# low supply, and passives against transistors; the table goes to doc/crossings.md
CROSSINGS := ss_cold,ff_hot_lv,ss_rclow,ff_rchigh
crossings: layout
	$(SIGNOFF) sim signoff/crossings.toml $(BLOCKS) band_1g8 band_2g0 wakeup \
	  --corner $(CROSSINGS) --out build/crossings 2>&1 | tee build/crossings.log
	$(PYTHON) scripts/crossings_doc.py build/crossings doc/crossings.md \
	  "make crossings on commit $$(git describe --always --dirty), $$(date -u +%Y-%m-%d)"

clean:
	rm -rf build
