# Susqen -- make targets. `make sim` is the main job; `make test` is what .ci/run calls.
# Tools this needs on the machine: ngspice, signoff (the sign-off command), python3 with
# numpy and pytest (.ci/run installs them in build/venv).
SIGNOFF ?= signoff
PYTHON ?= python3
CORNER ?= tt
# runs at a time in the sign-off: on this 8-core class eight whole-macro transients at once run
# about 30 % slower each than four (shared cache), so four at most, and never more than the cores
JOBS ?= $(shell n=$$(nproc); [ $$n -gt 4 ] && n=4; echo $$n)
PDK_ROOT ?= /opt/pdk

.PHONY: sim test measure-tests signoff pending blocks iip3-blocks crossings ladder wiring layout extracted layout-png tables slope safety datasheet clean
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# the 2.0 GHz band bench at typical: trim, gain, peak, rejection, NF, supply current
sim: extracted
	$(SIGNOFF) sim signoff/susqen.toml band_2g0 --corner $(CORNER)

# measurement tests, then the whole sign-off (each drawn block alone, then the macro), then
# the list of what is still open (printed whatever the verdict); the exit status is the
# tests' and the sign-off's
test: measure-tests extracted
	@status=0; for c in core $(DRAWN) susqen; do \
	  $(SIGNOFF) run -j $(JOBS) signoff/$$c.toml || status=$$?; done; \
	$(MAKE) --no-print-directory pending; exit $$status

# the drawn blocks: Magic with the kit's device generators -> GDS; the core by
# layout/sqn_core.tcl, each other block by its layout/part_BLOCK.tcl through layout/block.tcl,
# which reads the sizes from the block's schematic (so a size is changed in one place)
DRAWN := lna bias buffer
LAYOUTS := build/layout/sqn_core.gds $(DRAWN:%=build/layout/sqn_%.gds)
layout: $(LAYOUTS)
build/layout/sqn_core.gds: layout/sqn_core.tcl layout/part_capbank.tcl layout/part_negres.tcl
	@mkdir -p build/layout && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/sqn_core.tcl > build/layout/magic.log 2>&1 \
	  || { tail -30 build/layout/magic.log; exit 1; }
	@test -s $@ || { echo "layout: $@ was not written"; tail -30 build/layout/magic.log; exit 1; }
build/layout/sqn_%.gds: layout/part_%.tcl layout/block.tcl layout/sizes.tcl spice/sqn_%.spice
	@mkdir -p build/layout && rm -f $@
	SQN_BLOCK=$* magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/block.tcl > build/layout/magic_$*.log 2>&1 \
	  || { tail -30 build/layout/magic_$*.log; exit 1; }
	@test -s $@ || { echo "layout: $@ was not written"; tail -30 build/layout/magic_$*.log; exit 1; }

# the netlists that signoff/susqen.toml simulates for the drawn blocks (their key `extracted`):
# signoff's own extraction of each block (C only, from signoff/BLOCK.toml), with each
# transistor's parallel fingers written as one device of m fingers (layout/merge_fingers.py);
# signoff matches it against the schematic again and holds it to Magic's capacitance
extracted: build/extracted/sqn_core.merged.spice $(DRAWN:%=build/extracted/sqn_%.merged.spice)
build/extracted/sqn_%.merged.spice: build/layout/sqn_%.gds layout/merge_fingers.py
	$(SIGNOFF) extract signoff/$*.toml sqn_$*
	$(PYTHON) layout/merge_fingers.py build/extracted/sqn_$*.spice $@

measure-tests:
	$(PYTHON) -m pytest -q tests

signoff: extracted
	for c in core $(DRAWN) susqen; do $(SIGNOFF) run signoff/$$c.toml || exit 1; done

pending:
	@echo "--- signoff/pending: what is not met or not built yet ---"
	@cat signoff/pending

# the pictures of the drawn blocks in the documents (KLayout's Python)
layout-png: layout
	for b in core $(DRAWN); do \
	  klayout -zz -r layout/png.py -rd gds=build/layout/sqn_$$b.gds -rd png=doc/sqn_$$b.png -rd width=560 || exit 1; done

# each block's own bench at one corner of signoff/crossings.toml (tt unless CORNER= says)
BLOCKS := tb_lna tb_bias tb_buffer tb_core
blocks: extracted
	$(SIGNOFF) sim signoff/crossings.toml $(BLOCKS) --corner $(CORNER) --out build/blocks/$(CORNER)

# each block's IIP3 and their cascade against the whole macro's, at one corner (tt unless
# CORNER= says; about 15 minutes a corner): benches/blocks/tb_iip3_blocks.sp
iip3-blocks: extracted
	$(SIGNOFF) sim signoff/crossings.toml tb_iip3_blocks --corner $(CORNER) --out build/iip3-blocks/$(CORNER)

# the code-to-peak table of the whole macro at the four corners (placing the ladder)
ladder: extracted
	$(SIGNOFF) sim signoff/crossings.toml ladder --corner tt,ss_cold,ss_hot,ff_cold --out build/ladder

# wiring resistance (outside CI, about half an hour, most of it on the core's resistors): the
# whole macro at the tt trim's codes with each drawn block, then all four, from Magic's
# resistance extraction, against the signed-off netlists (C-only extractions, the parent's
# estimates); Magic writes room-temperature sheet values at every corner, so tt only; the
# table goes to doc/wiring.md
WIRING_AT := word_1g8=19 q_1g8=8 word_2g0=9 q_2g0=7
wiring: extracted
	@rm -rf build/wiring && mkdir -p build/wiring
	for b in core $(DRAWN); do \
	  sed 's/^parasitics = "c"/parasitics = "rc"/' signoff/$$b.toml > build/wiring/$$b.toml && \
	  $(SIGNOFF) extract build/wiring/$$b.toml sqn_$$b --to build/wiring/rc --out build/wiring/log_$$b \
	  || exit 1; done
	$(SIGNOFF) sim signoff/crossings.toml wiring --corner tt $(WIRING_AT:%=--at %) --out build/wiring/est
	$(PYTHON) scripts/wiring.py build/wiring/est/spec/wiring/tt_* build/wiring/rc doc/wiring.md \
	  "make wiring on commit $$(git describe --always --dirty), $$(date -u +%Y-%m-%d)" \
	  "$(WIRING_AT)"

# the crossings of the specification's ranges, outside CI (about a quarter of an hour on 8 cores):
# every block's bench, both band benches, the channels, the wake-up and the hold at slow and cold, fast
# and hot at low supply, and passives against transistors; the table goes to doc/crossings.md
CROSSINGS := ss_cold,ff_hot_lv,ss_rclow,ss_cold_rclow,ff_rchigh,ff_hot_rchigh,ff_hot_nom
crossings: extracted
	$(SIGNOFF) sim signoff/crossings.toml $(BLOCKS) band_1g8 band_2g0 channels wakeup hold \
	  --corner $(CROSSINGS) --out build/crossings 2>&1 | tee build/crossings.log
	$(PYTHON) scripts/crossings_doc.py build/crossings doc/crossings.md \
	  "make crossings on commit $$(git describe --always --dirty), $$(date -u +%Y-%m-%d)"

# the model's long records (outside CI, about 10 minutes on 8 cores): block runs at tt
# (1.8 V), ss (1.7 V, high R and C) and ff (1.9 V, low R and C) from -40 to 85 C, then the
# tuning table, the trimmed codes against temperature and the safety table
TEMPS := -40,-15,10,27,35,60,85
tables: extracted
	$(SIGNOFF) sim signoff/susqen.toml model --corner tt,ss_hot,ff_cold --at temp=$(TEMPS) \
	  -j 6 --out build/tables 2>&1 | tee build/tables.log
	$(PYTHON) model/tables.py build/tables doc/model_tables.md \
	  "make tables on commit $$(git describe --always --dirty), $$(date -u +%Y-%m-%d)"

# the gm per Q code that a part trimmed at 27 C needs against temperature, from the block runs
# of `make tables` (model/slope.py): the residual of the pair's bias slope per corner
slope:
	$(PYTHON) model/slope.py build/tables doc/slope.md \
	  "make tables and make slope on commit $$(git describe --always --dirty), $$(date -u +%Y-%m-%d)"

# the safety table spot-checked by transients of the whole macro at ff_cold (after tables)
safety: extracted
	$(PYTHON) scripts/safety.py doc/model_tables.json doc/safety_check.md \
	  "make safety on commit $$(git describe --always --dirty), $$(date -u +%Y-%m-%d)"

# the datasheet's plots and tables from the last sign-off run (build/signoff/susqen, made by
# `make signoff` or CI) and the model's tables (make tables, make safety); its own venv
# with numpy and matplotlib, which the script imports
DOCPY := build/venv-doc/bin/python
$(DOCPY):
	python3 -m venv build/venv-doc
	$(DOCPY) -m pip install -q --disable-pip-version-check numpy matplotlib
datasheet: $(DOCPY)
	$(DOCPY) scripts/datasheet.py build/signoff/susqen doc \
	  "commit $$(git describe --always --dirty), $$(date -u +%Y-%m-%d)"

clean:
	rm -rf build
