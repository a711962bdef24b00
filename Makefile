# ==========================================================================
# Makefile - crivreg benches, layout, extraction and sign-off
# ==========================================================================

SIGNOFF   ?= signoff
PYTHON    ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CONFIG    := signoff/crivreg.toml
SCHCONFIG := signoff/crivreg_schematic.toml
BENCHES   := function psrr loop load_step dc iq pass noise ea1 ea2 boost
SCHBENCH  := istart sat
PEXBENCH  := loop psrr load_step
CROSSINGS := ss_cold_hi,ff_hot_lo,ff_cold,ss_hot_slowpass,ff_hot_slowpass
CROSSNETS := dc ea1 ea2 pass loop psrr boost
JOBS      ?= 8
# shared machine: at most two ngspice runs at once
DSJOBS    ?= 2
CLOADS    := 0.1p,20p,50p,100p,150p,160p,200p,500p,2n

CORNER ?= tt
VIN    ?= 1.20
TEMP   ?= 27

.PHONY: help spice pex model crossings test slow-ramp review-runs layout layout-gds layout-png records datasheet cload-sweep

help:
	@echo "make spice [CORNER=tt|ss|ff|ss_cold|ss_hot|ff_hot] [VIN=1.15..1.32] [TEMP=-40..125]"
	@echo "make pex   [same arguments]  extract the core, rerun loop, psrr, load_step on it"
	@echo "make layout       draw the core, DRC in Magic and KLayout, LVS, own rule script"
	@echo "make layout-png   layout picture into doc/"
	@echo "make test         layout, rule-script and model tests, signoff run on each configuration, pending list"
	@echo "make crossings    shortest benches at the corner crossings, into doc/crossings.rst"
	@echo "make slow-ramp    function bench from a 1 ms VIN ramp at ss_cold and ff_hot"
	@echo "make review-runs  the design-review variant runs"
	@echo "make cload-sweep  loop margins over output capacitance, into doc/cload_sweep.rst"
	@echo "make datasheet [REQUIRE=1]  fresh runs, curves and plots, into doc/datasheet.rst"
	@echo "make model [same arguments]  fit the model at one corner, Verilator against the transistor PSRR"
	@echo "make records     gcd activity through a supply grid, on the model, into doc/records.rst"

# CORNER to a locked corner (ss below 27 C: ss_cold, else ss_hot; ff: ff_hot);
# VIN and TEMP inside the input and temperature ranges, else stop.
ARGS = corner=$$(case "$(CORNER)" in \
	  tt) echo tt;; \
	  ss) awk 'BEGIN{ if ($(TEMP) + 0 < 27) print "ss_cold"; else print "ss_hot" }';; \
	  ff|ff_hot) echo ff_hot;; \
	  ss_cold|ss_hot) echo $(CORNER);; \
	  *) echo "";; esac); \
	if [ -z "$$corner" ]; then \
	  echo "make $@: unknown corner '$(CORNER)' (tt, ss, ff, ss_cold, ss_hot, ff_hot)" >&2; exit 2; fi; \
	if ! awk 'BEGIN{ v = "$(VIN)"; if (v !~ /^[0-9]*\.?[0-9]+$$/ || v + 0 < 1.15 || v + 0 > 1.32) exit 1 }'; then \
	  echo "make $@: VIN=$(VIN) is outside the input range, 1.15 to 1.32 V" >&2; exit 2; fi; \
	if ! awk 'BEGIN{ t = "$(TEMP)"; if (t !~ /^-?[0-9]*\.?[0-9]+$$/ || t + 0 < -40 || t + 0 > 125) exit 1 }'; then \
	  echo "make $@: TEMP=$(TEMP) is outside the temperature range, -40 to 125 C" >&2; exit 2; fi; \
	echo "make $@: corner $$corner, VIN = $(VIN) V, $(TEMP) C"

# every bench on the schematic
spice:
	@$(ARGS); \
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --schematic --corner $$corner --at vdd=$(VIN) --at temp=$(TEMP) \
	  -j $(JOBS) --out build/spice/nets && \
	$(SIGNOFF) sim $(SCHCONFIG) $(SCHBENCH) --corner $$corner --at vdd=$(VIN) --at temp=$(TEMP) \
	  -j $(JOBS) --out build/spice/devices

# core drawn by Magic, its DRC count, then rppd's EXTBlock and body pSD, which Magic leaves out of
# the GDS (pSD fills the guard ring, so that EXTBlock keeps its distance to no pSD edge)
layout-gds:
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  layout/crivreg_core.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@grep "^crivreg_core box\|^magic drc\|^magic_drc_errors" build/layout/magic.log || true
	@grep -q "^magic_drc_errors = 0$$" build/layout/magic.log \
	  || { echo "make $@: Magic's DRC count is not zero, or Magic did not finish" >&2; exit 1; }
	$${PYTHON_EXE:-python3} -c 'import klayout.db as db; g = "build/layout/crivreg_core.gds"; \
	  ly = db.Layout(); ly.read(g); d = lambda um: int(round(um / ly.dbu)); L = lambda n: ly.layer(n, 0); \
	  [(c.shapes(L(111)).insert((lambda b: b + db.Region(c.shapes(L(5))).interacting(b))( \
	    db.Region(c.shapes(L(128)))).sized(d(0.18)).sized(d(0.155)).sized(-d(0.155))), \
	    c.shapes(L(14)).insert(db.Region(c.shapes(L(14))).bbox())) \
	    for c in ly.each_cell() if c.name.startswith("rppd")]; ly.write(g)'

# core layout: Magic's DRC count, then the kit's KLayout deck and netgen through signoff
layout: layout-gds
	$(SIGNOFF) run signoff/crivreg_core.toml --only drc,lvs
	$(PYTHON) layout/rules.py build/layout/crivreg_core.gds crivreg_core

# layout picture for the documents (committed, generated)
layout-png: layout-gds
	$(PYTHON) layout/png.py build/layout/crivreg_core.gds doc/crivreg_core_layout.png 480

# core extracted (C only), then the stability, PSRR and transient benches on it
pex: layout-gds
	@$(ARGS); \
	$(SIGNOFF) extract signoff/crivreg_core.toml crivreg_core && \
	$(SIGNOFF) sim $(CONFIG) $(PEXBENCH) --corner $$corner --at vdd=$(VIN) --at temp=$(TEMP) \
	  -j $(JOBS) --out build/pex

# model on the extracted core: block decks, fit, Verilator run, transistor psrr deck
model: layout-gds
	@$(ARGS); \
	$(SIGNOFF) sim $(CONFIG) model --corner $$corner --at vdd=$(VIN) --at temp=$(TEMP) \
	  -j $(JOBS) --out build/model

# shortest bench of each block at the crossings; every figure into doc/
# signoff sim exits 1 on a missed row as on a failed run: the misses go into the document, and
# figures.py stops on a void run, a run with no figure, or one that disagrees with values.csv
crossings: layout-gds
	rm -rf build/crossings
	$(SIGNOFF) sim benches/crossings.toml $(CROSSNETS) --corner $(CROSSINGS) \
	  --samples 0 -j $(JOBS) --out build/crossings/nets; test $$? -le 1
	$(SIGNOFF) sim benches/crossings_devices.toml $(SCHBENCH) --schematic --corner $(CROSSINGS) \
	  --samples 0 -j $(JOBS) --out build/crossings/devices; test $$? -le 1
	$(PYTHON) benches/figures.py doc/crossings.rst "crivreg corner crossings" "make crossings" \
	  benches/crossings.toml build/crossings/nets benches/crossings_devices.toml build/crossings/devices

# CI: layout built, rule script and its tests, model and records tests, every configuration, pending list
test: layout-gds
	@status=0; \
	echo "== rule script: known-answer tests"; \
	bash tests/cases/rules/run.sh || status=1; \
	echo "== model bench: known-answer tests"; \
	bash tests/cases/model/run.sh || status=1; \
	echo "== records generator: known-answer tests"; \
	bash tests/cases/records/run.sh || status=1; \
	echo "== rule script on the core"; \
	$(PYTHON) layout/rules.py build/layout/crivreg_core.gds crivreg_core || status=1; \
	for c in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== signoff run $$c"; \
	  $(SIGNOFF) run $$c || status=1; \
	done; \
	echo "== signoff/pending: what is not met or not built yet"; \
	cat signoff/pending; \
	exit $$status

# start-up from a 1 ms ramp; the start-up rows' misses are expected here
slow-ramp:
	$(SIGNOFF) sim $(CONFIG) function --schematic --corner ss_cold,ff_hot --at tramp=1m --samples 0 -j 2 \
	  --out build/slow-ramp; test $$? -le 1

# design variants: a patch from tests/cases on a copy, one bench
review-runs:
	tests/cases/variant.sh tests/cases/dr2_no_gmf.patch loop psrr load_step --corner ss_hot,ff_hot
	tests/cases/variant.sh tests/cases/dr6_cm1_x4.patch load_step --corner tt
	tests/cases/variant.sh tests/cases/dr6_slow_loop.patch load_step --corner tt
	tests/cases/variant.sh tests/cases/loop_lost_load_point.patch loop --corner tt; test $$? -le 1

# supply-noise records: gcd flow, gate-level activity, grid, VIN record, model, doc/records.rst
records:
	bash records/run.sh

# loop bench over output capacitance, every corner, extracted core; the margin rows
# miss at large capacitance, which is what the sweep looks for: cload.py reads every run
cload-sweep: layout-gds
	rm -rf build/cload
	$(SIGNOFF) sim $(CONFIG) loop --corner tt,ss_cold,ss_hot,ff_hot --at cload=$(CLOADS) \
	  --samples 0 -j $(DSJOBS) --out build/cload; test $$? -le 1
	$(PYTHON) benches/cload.py build/cload doc/cload_sweep.rst doc/cload_sweep.csv "make cload-sweep"

# datasheet from its own runs; exits non-zero while a part (model, records) is missing,
# and with REQUIRE=1 stops before any run in that case
datasheet: layout-gds
	rm -rf build/datasheet
	$(PYTHON) doc/datasheet.py -j $(DSJOBS) $(if $(REQUIRE),--require)
