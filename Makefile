# ==========================================================================
# Makefile - crivreg benches, layout, extraction and sign-off
# ==========================================================================

SIGNOFF   ?= signoff
PYTHON    := $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
# the scripts that make calls read PYTHON_EXE
export PYTHON_EXE := $(PYTHON)
LIMITS    := signoff/crivreg.limits.toml
CONFIG    := signoff/crivreg.toml
SCHCONFIG := signoff/crivreg_schematic.toml
BENCHES   := function psrr loop load_step dc iq pass noise ea1 ea2 boost wake pd modes ready
SCHBENCH  := istart sat
PEXBENCH  := loop psrr load_step
CROSSINGS := ss_cold_hi,ff_hot_lo,ff_cold,ss_hot_slowpass,ff_hot_slowpass
CROSSNETS := dc ea1 ea2 pass loop psrr boost wake pd
CLOADS    := 0.1p,20p,50p,100p,150p,160p,200p,500p,2n
# sequencer in ngspice: the flow's gate-level netlist, compiled for d_cosim
SEQ_V     := build/seq/crivreg_seq.v
SEQ_VVP   := build/seq/crivreg_seq.vvp
CELLS_V   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CELLS_SP  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
# the same netlist as the kit's cells in OFF, for the pd bench's leakage
SEQ_OFF   := build/seq/crivreg_seq_off
# Cores for every signoff command: the machine is shared, so at most two
# simulations run at once; JOBS=N where the machine is one's own.
JOBS      ?= 2
CORNER    ?= tt
comma     := ,
# A temperature in TEMP is Icarus's and Python's temporary folder, and a
# sub-make passes command-line values on again: no tool sees these.
unexport CORNER VIN TEMP SAMPLES
MAKEOVERRIDES := $(filter-out CORNER=% VIN=% TEMP=% SAMPLES=%,$(MAKEOVERRIDES))

.PHONY: help setup needs spice pex model model-params crossings test slow-ramp review-runs layout layout-gds \
	layout-png records datasheet cload-sweep seq cosim

help:
	@echo "make setup        install what the targets need (Debian packages, Python modules), check the rest"
	@echo "make spice [CORNER=tt|ss_cold|ss_hot|ff_hot]  every bench on the schematic at a locked corner"
	@echo "make spice CORNER=tt|ss|ff [VIN=1.15..1.32] [TEMP=-40..125]  the same at a process, input and temperature"
	@echo "make spice ... SAMPLES=0  the same on the nominal sample alone: the mismatch rows left out"
	@echo "make pex   [same arguments]  extract the core, rerun loop, psrr, load_step on it"
	@echo "make model [same arguments]  fit the model at one corner, Verilator against the transistor runs"
	@echo "make model-params model parameters at the four locked corners, into model/params/ (committed)"
	@echo "make layout       draw the core, DRC in Magic and KLayout, LVS, own rule script"
	@echo "make cosim        the sequencer's netlist compiled by Icarus for ngspice's d_cosim, and as cells in OFF"
	@echo "make layout-png   layout picture into doc/"
	@echo "make seq          sequencer through the stock flow into build/seq: netlist, GDS, LEF, figures"
	@echo "make test         layout, rule-script, model and make spice tests, signoff run on each configuration, pending list"
	@echo "make crossings    shortest benches at the corner crossings, into doc/crossings.rst"
	@echo "make slow-ramp    function bench from a 1 ms VIN ramp at ss_cold and ff_hot"
	@echo "make review-runs  the design-review variant runs"
	@echo "make cload-sweep  loop margins over output capacitance, into doc/cload_sweep.rst"
	@echo "make datasheet [REQUIRE=1]  fresh runs, curves and plots, into doc/datasheet.rst"
	@echo "make records      gcd activity through a supply grid, on the model, into doc/records.rst"
	@echo "JOBS=N            cores for each signoff command, for make spice's benches together (default 2)"

# prerequisites
# kit: $PDK_ROOT/ihp-sg13g2; flow: $FLOW_HOME with the kit's gcd;
# py:MODULE: a module of $(PYTHON); clean: a git checkout with no uncommitted
# change (a generated document names its commit); any other word: a command on PATH.
# python3 itself runs the command benches (boost, model).
NEED_layout-gds  := kit magic py:klayout.db
# NEED_sim: signoff sim on benches without the sequencer; a target that builds cosim
# routes the sequencer first and needs NEED_cosim as well.
NEED_sim         := kit signoff ngspice python3 py:tomllib iverilog
NEED_seq         := kit flow make openroad yosys klayout iverilog vvp awk
NEED_cosim       := kit iverilog $(NEED_seq)
NEED_spice       := $(NEED_sim) $(NEED_cosim)
NEED_pex         := $(NEED_layout-gds) $(NEED_sim)
NEED_model       := $(NEED_layout-gds) $(NEED_sim) verilator c++ make
NEED_model-params := $(NEED_model) clean
NEED_layout      := $(NEED_layout-gds) signoff klayout netgen
NEED_layout-png  := $(NEED_layout-gds) py:klayout.lay py:matplotlib py:PIL
NEED_crossings   := $(NEED_layout-gds) $(NEED_spice) clean
NEED_slow-ramp   := $(NEED_spice)
NEED_review-runs := $(NEED_layout-gds) $(NEED_sim) $(NEED_cosim) patch
NEED_cload-sweep := $(NEED_layout-gds) $(NEED_sim) clean
NEED_test        := $(NEED_model) $(NEED_layout) $(NEED_seq) iverilog vvp patch awk git py:numpy
NEED_datasheet   := $(NEED_model) $(NEED_layout) $(NEED_cosim) py:numpy py:matplotlib clean
NEED_records     := $(NEED_model) flow yosys openroad iverilog vvp awk py:numpy clean

# commands and modules that make setup installs: NAME:PACKAGE
APT := make:make awk:gawk git:git patch:patch ngspice:ngspice verilator:verilator c++:g++ iverilog:iverilog vvp:iverilog
PIP := klayout.db:klayout klayout.lay:klayout numpy:numpy matplotlib:matplotlib PIL:pillow
APTCMDS := $(foreach p,$(APT),$(firstword $(subst :, ,$(p))))

# the modules of argv that do not import, one a line
define IMPORTS_PY
import importlib, sys
for name in sys.argv[1:]:
    try:
        importlib.import_module(name)
    except Exception:
        print(name)
endef
export IMPORTS_PY

# $(call check,NEEDS,HEADING): stop with the list of what is missing
check = miss=""; mods=""; \
	for n in $(1); do case $$n in \
	  kit) if [ -z "$$PDK_ROOT" ]; then miss="$$miss\n  PDK_ROOT is not set (the folder that holds ihp-sg13g2)"; \
	       elif [ ! -d "$$PDK_ROOT/ihp-sg13g2/libs.tech" ]; then \
	         miss="$$miss\n  the kit: PDK_ROOT=$$PDK_ROOT holds no ihp-sg13g2"; fi;; \
	  flow) if [ -z "$$FLOW_HOME" ]; then miss="$$miss\n  FLOW_HOME is not set (OpenROAD-flow-scripts' flow folder)"; \
	       elif [ ! -f "$$FLOW_HOME/designs/ihp-sg13g2/gcd/config.mk" ]; then \
	         miss="$$miss\n  the flow: FLOW_HOME=$$FLOW_HOME holds no ihp-sg13g2 gcd design"; fi;; \
	  py:*) mods="$$mods $${n\#py:}";; \
	  clean) { git rev-parse HEAD >/dev/null 2>&1 && [ -z "$$(git status --porcelain 2>/dev/null)" ]; } \
	       || miss="$$miss\n  a clean git checkout: the document names its commit (commit, then run again)";; \
	  *) case " $(APTCMDS) " in *" $$n "*) hint=" (make setup installs it)";; *) hint="";; esac; \
	     command -v $$n >/dev/null 2>&1 || miss="$$miss\n  $$n: not on PATH$$hint";; \
	esac; done; \
	if [ -n "$$mods" ]; then \
	  if ! command -v "$(PYTHON)" >/dev/null 2>&1; then miss="$$miss\n  $(PYTHON): no such Python (PYTHON_EXE)"; \
	  elif ! bad=$$("$(PYTHON)" -c "$$IMPORTS_PY" $$mods); then miss="$$miss\n  $(PYTHON): the import check did not run"; \
	  else for m in $$bad; do case $$m in \
	    tomllib) miss="$$miss\n  tomllib: $(PYTHON) is older than Python 3.11";; \
	    *) pkg=$$(for p in $(PIP); do [ "$${p%%:*}" = "$$m" ] && echo $${p\#*:}; done); \
	       miss="$$miss\n  $$m: $(PYTHON) cannot import it (pip package $$pkg; make setup installs it)";; \
	  esac; done; fi; fi; \
	if [ -n "$$miss" ]; then printf '%s%b\n' "$(2)" "$$miss" >&2; exit 1; fi

# the goals' prerequisites, before any of them runs or deletes anything
needs:
	@$(call check,$(sort $(foreach g,$(MAKECMDGOALS),$(NEED_$(g)))),make $(MAKECMDGOALS) stops$(comma) nothing run; missing:)
	@$(foreach g,$(firstword $(filter spice pex model,$(MAKECMDGOALS))), \
	  why=$$($(call corner,$(g)) 2>&1 >/dev/null) || { printf '%s\n' "$$why" >&2; exit 2; })
	@$(if $(filter spice,$(MAKECMDGOALS)),case '$(SAMPLES)' in (*[!0-9]*) \
	  echo "make spice: SAMPLES=$(SAMPLES) is not a whole number of samples" >&2; exit 2;; esac; \
	  case '$(JOBS)' in (''|*[!0-9]*|0*) echo "make spice: JOBS=$(JOBS) is not a number of cores" >&2; exit 2;; esac)

# Debian packages and Python modules, then a check of everything else
setup:
	@pkgs=$$(for p in $(APT); do command -v $${p%%:*} >/dev/null 2>&1 || echo $${p#*:}; done | sort -u | xargs); \
	if [ -n "$$pkgs" ]; then \
	  if [ "$$(id -u)" = 0 ]; then sudo=""; elif command -v sudo >/dev/null 2>&1; then sudo=sudo; \
	  else echo "make setup: root is needed for: apt-get install $$pkgs" >&2; exit 1; fi; \
	  echo "make setup: apt-get install $$pkgs"; \
	  $$sudo env DEBIAN_FRONTEND=noninteractive apt-get update -q \
	    && $$sudo env DEBIAN_FRONTEND=noninteractive apt-get install -y -q --no-install-recommends $$pkgs \
	    || { echo "make setup: apt-get could not install $$pkgs" >&2; exit 1; }; \
	fi; \
	command -v "$(PYTHON)" >/dev/null 2>&1 || { echo "make setup: no Python $(PYTHON) (PYTHON_EXE)" >&2; exit 1; }; \
	mods=$$("$(PYTHON)" -c "$$IMPORTS_PY" $(foreach p,$(PIP),$(firstword $(subst :, ,$(p))))) \
	  || { echo "make setup: $(PYTHON) did not run the import check" >&2; exit 1; }; \
	pips=$$(for m in $$mods; do for p in $(PIP); do [ "$${p%%:*}" = "$$m" ] && echo $${p#*:}; done; done | sort -u | xargs); \
	if [ -n "$$pips" ]; then \
	  echo "make setup: $(PYTHON) -m pip install $$pips"; \
	  "$(PYTHON)" -m pip install --quiet $$pips \
	    || { echo "make setup: pip could not install $$pips into $(PYTHON); set PYTHON_EXE to a venv's python" >&2; exit 1; }; \
	fi; \
	$(call check,$(sort $(NEED_test) $(NEED_datasheet) $(NEED_layout-png)),make setup: still missing after the installs:); \
	echo "make setup: everything that make test$(comma) layout-png and datasheet need is here"; \
	( $(call check,$(sort $(filter-out $(NEED_test),$(NEED_records))),make setup: make records will stop; it needs as well:) ) \
	  || true

# CORNER: a locked corner (its own VIN and TEMP), or a process with VIN and
# TEMP, which gets a corner of its own in build/corners/NAME.toml and
# NAME_devices.toml. Its passives are those of the process's locked corner:
# the coldest below tt's temperature, else the hottest.
define CORNER_PY
import re, sys, tomllib
goal, limits, config, schconfig, corner, vin, temp, vin_from, temp_from = sys.argv[1:]

def stop(why):
    print(f"make {goal}: {why}", file=sys.stderr)
    sys.exit(2)

with open(limits, "rb") as fh:
    locked = {c["name"]: c for c in tomllib.load(fh)["corner"]}
procs = sorted({c["process"] for c in locked.values()})
tt = locked["tt"]

def value(var, text, origin, key, unit):
    if origin in ("undefined", "default"):
        return None
    lo, hi = min(c[key] for c in locked.values()), max(c[key] for c in locked.values())
    where = " (from the environment)" if origin.startswith("environment") else ""
    if not re.fullmatch(r"-?(0|[1-9][0-9]*)([.][0-9]+)?", text):
        stop(f"{var}={text}{where} is not a number")
    if not lo <= float(text) <= hi:
        stop(f"{var}={text}{where} is outside the range of the locked corners, {lo:g} to {hi:g} {unit}")
    return text

def run(name, c, cfg, sch):
    passives = ", ".join(f"{k} {c[k]}" for k in ("res", "cap", "hbt") if k in c) or "typical passives"
    volts = f"{float(c['vdd']):.2f}" if round(float(c["vdd"]), 2) == float(c["vdd"]) else c["vdd"]
    print(f"make {goal}: corner {name}: {c['process']}, VIN = {volts} V, {c['temp']} C, {passives}",
          file=sys.stderr)
    print(f"corner={name} config={cfg} schconfig={sch}")
    sys.exit(0)

vin = value("VIN", vin, vin_from, "vdd", "V")
temp = value("TEMP", temp, temp_from, "temp", "C")
if corner in locked and corner not in procs:
    c = locked[corner]
    for var, text, key in (("VIN", vin, "vdd"), ("TEMP", temp, "temp")):
        if text is not None and float(text) != c[key]:
            stop(f"corner {corner} is locked at VIN = {c['vdd']:.2f} V and {c['temp']} C: {var}={text} "
                 f"conflicts with it (CORNER={c['process']} with VIN and TEMP runs at other values)")
    run(corner, c, config, schconfig)
if corner not in procs:
    stop(f"CORNER={corner} is neither a locked corner ({', '.join(n for n in locked if n not in procs)}) "
         f"nor a process ({', '.join(procs)})")
vin = vin or f"{tt['vdd']:.2f}"
temp = temp or str(tt["temp"])
if corner in locked and float(vin) == locked[corner]["vdd"] and float(temp) == locked[corner]["temp"]:
    run(corner, locked[corner], config, schconfig)
same = sorted((c for c in locked.values() if c["process"] == corner), key=lambda c: c["temp"])
c = {"process": corner, "vdd": vin, "temp": temp}
c.update((k, x) for k, x in (same[0] if float(temp) < tt["temp"] else same[-1]).items() if k in ("res", "cap", "hbt"))
v = f"{float(vin):.2f}" if round(float(vin), 2) == float(vin) else vin
name = f"{corner}_{v.replace('.', 'v')}_{temp.replace('-', 'm').replace('.', 'p')}c"
for suffix, include in (("", config), ("_devices", schconfig)):
    with open(f"build/corners/{name}{suffix}.toml", "w") as fh:
        fh.write(f"# {name}: written by make {goal}\ninclude = \"{include}\"\n\n[[corner]]\nname = \"{name}\"\n"
                 + "".join(f"{k} = {x}\n" if k in ("vdd", "temp") else f"{k} = \"{x}\"\n" for k, x in c.items()))
run(name, c, f"build/corners/{name}.toml", f"build/corners/{name}_devices.toml")
endef
export CORNER_PY

# $(call corner,GOAL): the shell assignments of corner, config and schconfig, or exit 2;
# unexport defines VIN and TEMP in this file, empty, where no one gave them
given = $(if $(filter file,$(origin $(1))),undefined,$(origin $(1)))
corner = mkdir -p build/corners && "$(PYTHON)" -c "$$CORNER_PY" $(1) $(LIMITS) $(CONFIG) $(SCHCONFIG) \
	'$(CORNER)' '$(VIN)' '$(TEMP)' '$(call given,VIN)' '$(call given,TEMP)'
ARGS = vars=$$($(call corner,$@)) || exit $$?; eval "$$vars"

# make spice's benches, a line each for benches/spice.sh: NAME CORES COMMAND; those with no
# mismatch rows first, on one core each and several at once, then each bench of a row with
# samples alone on every core, as its samples run in parallel
define SPICE_PY
import sys, tomllib
signoff, corner, samples, jobs, config, benches, schconfig, schbenches = sys.argv[1:]

def rows(path):
    try:
        with open(path, "rb") as fh:
            data = tomllib.load(fh)
    except (OSError, tomllib.TOMLDecodeError) as why:
        print(f"make spice: cannot read {path}: {why}", file=sys.stderr)
        sys.exit(2)
    inc = data.get("include", [])
    for p in [inc] if isinstance(inc, str) else inc:
        yield from rows(p)
    yield from data.get("spec", [])

single, shared = [], []
for cfg, names, opts in ((config, benches, " --schematic"), (schconfig, schbenches, "")):
    sampled = set() if samples == "0" else {r.get("figure", "").split(".")[0] for r in rows(cfg) if r.get("samples")}
    for b in names.split():
        n = jobs if b in sampled else "1"
        (shared if b in sampled else single).append(
            f"{b} {n} {signoff} sim {cfg} {b}{opts} --corner {corner}"
            + (f" --samples {samples}" if samples else "") + f" -j {n} --out build/spice/{b}")
alone = " ".join(line.split()[0] for line in shared)
print(f"make spice: {len(single) + len(shared)} benches at {corner} on {jobs} cores: one core each, "
      + (f"then {alone} each on all {jobs}" if alone else "several at once"), file=sys.stderr)
print("\n".join(single + shared))
endef
export SPICE_PY

# every bench on the schematic, one signoff sim each (out folder build/spice/BENCH), printed
# as it ends; signoff sim exits 1 on a missed row or a failed run, and 2 on a configuration it
# cannot read: the recipe ends with the highest status
spice: needs cosim
	@$(ARGS); \
	rm -rf build/spice || exit 1; \
	"$(PYTHON)" -c "$$SPICE_PY" '$(SIGNOFF)' $$corner '$(SAMPLES)' '$(JOBS)' \
	  $$config '$(BENCHES)' $$schconfig '$(SCHBENCH)' | bash benches/spice.sh '$(JOBS)' build/spice

# sequencer for d_cosim: the netlist in a two-vector wrapper with the kit's cell models; Icarus's
# "sorry: ifnone" notes on the cells' specify paths go to the log, anything else is shown;
# then its state in OFF after a power-down and the netlist as the kit's SPICE cells
cosim: needs $(SEQ_V)
	@rm -f $(SEQ_VVP)
	@iverilog -g2012 -s crivreg_seq_cosim -o $(SEQ_VVP) benches/crivreg_seq_cosim.sv $(SEQ_V) \
	  $(CELLS_V)/sg13g2_stdcell.v $(CELLS_V)/sg13g2_udp.v > build/seq/cosim.log 2>&1; \
	  status=$$?; grep -v "sorry: ifnone with an edge-sensitive path" build/seq/cosim.log >&2; \
	  if [ $$status -ne 0 ] || [ ! -s $(SEQ_VVP) ]; then \
	    echo "make cosim: Icarus did not compile $(SEQ_V) (build/seq/cosim.log)" >&2; rm -f $(SEQ_VVP); exit 1; fi
	@echo "make cosim: $(SEQ_VVP) from $(SEQ_V), $$(grep -c '^ *sg13g2_' $(SEQ_V)) cell instances"
	@rm -f $(SEQ_OFF).spice $(SEQ_OFF).txt $(SEQ_OFF).vcd build/seq/off_state.vvp
	@iverilog -g2012 -s seq_off_state -o build/seq/off_state.vvp benches/seq_off_state.sv $(SEQ_V) \
	  $(CELLS_V)/sg13g2_stdcell.v $(CELLS_V)/sg13g2_udp.v > build/seq/off_state.log 2>&1 \
	  && vvp -n build/seq/off_state.vvp +vcd=$(SEQ_OFF).vcd >> build/seq/off_state.log 2>&1 \
	  && grep -q '^seq_off_state: OFF after power-down dumped' build/seq/off_state.log \
	  || { grep -v "sorry: ifnone with an edge-sensitive path" build/seq/off_state.log | tail -5 >&2; \
	       echo "make cosim: no OFF state from $(SEQ_V) (build/seq/off_state.log)" >&2; exit 1; }
	@$(PYTHON) rtl/seq_spice.py $(SEQ_V) $(SEQ_OFF).vcd $(CELLS_SP) $(SEQ_OFF).spice $(SEQ_OFF).txt

# core drawn by Magic, its DRC count, then rppd's EXTBlock and body pSD, which Magic leaves out of
# the GDS (pSD fills the guard ring, so that EXTBlock keeps its distance to no pSD edge)
layout-gds: needs
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  layout/crivreg_core.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@grep "^crivreg_core box\|^magic drc\|^magic_drc_errors" build/layout/magic.log || true
	@grep -q "^magic_drc_errors = 0$$" build/layout/magic.log \
	  || { echo "make $@: Magic's DRC count is not zero, or Magic did not finish" >&2; exit 1; }
	$(PYTHON) -c 'import klayout.db as db; g = "build/layout/crivreg_core.gds"; \
	  ly = db.Layout(); ly.read(g); d = lambda um: int(round(um / ly.dbu)); L = lambda n: ly.layer(n, 0); \
	  [(c.shapes(L(111)).insert((lambda b: b + db.Region(c.shapes(L(5))).interacting(b))( \
	    db.Region(c.shapes(L(128)))).sized(d(0.18)).sized(d(0.155)).sized(-d(0.155))), \
	    c.shapes(L(14)).insert(db.Region(c.shapes(L(14))).bbox())) \
	    for c in ly.each_cell() if c.name.startswith("rppd")]; ly.write(g)'

# core layout: Magic's DRC count, then the kit's KLayout deck and netgen through signoff
layout: needs layout-gds
	$(SIGNOFF) run signoff/crivreg_core.toml --only drc,lvs -j $(JOBS)
	$(PYTHON) layout/rules.py build/layout/crivreg_core.gds crivreg_core

# layout picture for the documents (committed, generated)
layout-png: needs layout-gds
	$(PYTHON) layout/png.py build/layout/crivreg_core.gds doc/crivreg_core_layout.png 480

# core extracted (C only), then the stability, PSRR and transient benches on it
pex: needs layout-gds
	@$(ARGS); \
	$(SIGNOFF) extract signoff/crivreg_core.toml crivreg_core -j $(JOBS) && \
	$(SIGNOFF) sim $$config $(PEXBENCH) --corner $$corner -j $(JOBS) --out build/pex

# model on the extracted core: open-loop block decks, fit, Verilator runs against transistor decks
model: needs layout-gds
	@$(ARGS); \
	$(SIGNOFF) sim $$config model --corner $$corner -j $(JOBS) --out build/model

# the model's parameters at the four locked corners, for runs without the kit: each corner's
# fit from one model-bench run on the extracted core, its header naming the commit; a corner
# whose bench did not run to its last figure (row model_wake) stops the target
MODEL_CORNERS := tt ss_cold ss_hot ff_hot
model-params: needs layout-gds
	rm -rf build/model-params
	$(SIGNOFF) sim $(CONFIG) model --corner $(subst $() ,$(comma),$(MODEL_CORNERS)) --samples 0 -j $(JOBS) \
	  --out build/model-params; test $$? -le 1
	@commit=$$(git rev-parse HEAD); \
	for c in $(MODEL_CORNERS); do \
	  src=build/model-params/spec/model/$$c/crivreg_params.svh; \
	  grep -q "^model_wake,$$c," build/model-params/spec/values.csv 2>/dev/null && [ -f $$src ] \
	    || { echo "make $@: the model bench did not run to its end at $$c (build/model-params/spec/model/$$c)" >&2; exit 1; }; \
	done; \
	for c in $(MODEL_CORNERS); do \
	  mkdir -p model/params/$$c; \
	  sed "s|^// generated by model/fit.py$$|// generated by make model-params: model/fit.py in the model bench at $$c, extracted core, commit $$commit|" \
	    build/model-params/spec/model/$$c/crivreg_params.svh > model/params/$$c/crivreg_params.svh; \
	  grep -q "^// generated by make model-params" model/params/$$c/crivreg_params.svh \
	    || { echo "make $@: model/fit.py's header line changed; model/params/$$c not marked" >&2; exit 1; }; \
	  echo "make $@: model/params/$$c/crivreg_params.svh"; \
	done

# shortest bench of each block at the crossings; every figure into doc/
# signoff sim exits 1 on a missed row as on a failed run: the misses go into the document, and
# figures.py stops on a void run, a run with no figure, or one that disagrees with values.csv
crossings: needs layout-gds cosim
	rm -rf build/crossings
	$(SIGNOFF) sim benches/crossings.toml $(CROSSNETS) --corner $(CROSSINGS) \
	  --samples 0 -j $(JOBS) --out build/crossings/nets; test $$? -le 1
	$(SIGNOFF) sim benches/crossings_devices.toml $(SCHBENCH) --schematic --corner $(CROSSINGS) \
	  --samples 0 -j $(JOBS) --out build/crossings/devices; test $$? -le 1
	$(PYTHON) benches/figures.py doc/crossings.rst "crivreg corner crossings" "make crossings" \
	  benches/crossings.toml build/crossings/nets benches/crossings_devices.toml build/crossings/devices

# sequencer routed by the stock flow; build/seq/crivreg_seq.v is the co-simulation's netlist,
# routed again whenever a file the flow reads is newer
SEQ_SRC := $(wildcard rtl/*.sv rtl/*.sdc rtl/*.tcl) rtl/config.mk rtl/flow.sh benches/seq_activity.sv
seq: needs
	bash rtl/flow.sh build/seq

$(SEQ_V): $(SEQ_SRC)
	bash rtl/flow.sh build/seq

# CI: layout and sequencer built, rule script and its tests, model, records and sequencer-cell
# tests, make spice's set-up path on a clean copy, every configuration, pending list
test: needs layout-gds cosim
	@status=0; \
	echo "== rule script: known-answer tests"; \
	bash tests/cases/rules/run.sh || status=1; \
	echo "== model bench: known-answer tests"; \
	bash tests/cases/model/run.sh || status=1; \
	echo "== records generator: known-answer tests"; \
	bash tests/cases/records/run.sh || status=1; \
	echo "== sequencer as cells and its leakage: known-answer tests"; \
	bash tests/cases/seq_leak/run.sh || status=1; \
	echo "== make spice set-up path"; \
	bash tests/cases/make/run.sh || status=1; \
	echo "== rule script on the core"; \
	$(PYTHON) layout/rules.py build/layout/crivreg_core.gds crivreg_core || status=1; \
	for c in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== signoff run $$c"; \
	  $(SIGNOFF) run $$c -j $(JOBS) || status=1; \
	done; \
	echo "== signoff/pending: what is not met or not built yet"; \
	cat signoff/pending; \
	exit $$status

# start-up from a 1 ms ramp; the start-up rows' misses are expected here
slow-ramp: needs cosim
	$(SIGNOFF) sim $(CONFIG) function --schematic --corner ss_cold,ff_hot --at tramp=1m --samples 0 -j $(JOBS) \
	  --out build/slow-ramp; test $$? -le 1

# design variants: a patch from tests/cases on a copy, one bench
review-runs: needs layout-gds cosim
	tests/cases/variant.sh tests/cases/dr2_no_gmf.patch loop psrr load_step --corner ss_hot,ff_hot -j $(JOBS)
	tests/cases/variant.sh tests/cases/dr6_cm1_x4.patch load_step --corner tt -j $(JOBS)
	tests/cases/variant.sh tests/cases/dr6_slow_loop.patch load_step --corner tt -j $(JOBS); test $$? -le 1
	tests/cases/variant.sh tests/cases/loop_lost_load_point.patch loop --corner tt -j $(JOBS); test $$? -le 1
	$(SIGNOFF) sim $(CONFIG) ffwd --schematic --corner ss_hot,ff_hot --samples 0 -j $(JOBS) --out build/review/ffwd
	tests/cases/variant.sh tests/cases/dr2_no_gmf.patch ffwd --corner ss_hot,ff_hot -j $(JOBS)
	tests/cases/variant.sh tests/cases/dr16_no_cm1.patch ffwd --corner ss_hot,ff_hot -j $(JOBS)
	tests/cases/variant.sh tests/cases/dr16_no_cm1_no_gmf.patch ffwd --corner ss_hot,ff_hot -j $(JOBS)
	$(SIGNOFF) sim $(CONFIG) model --schematic --corner tt --samples 0 -j $(JOBS) --out build/review/model
	tests/cases/variant.sh tests/cases/dr14_stage2_half_gain.patch model --corner tt -j $(JOBS)
	tests/cases/variant.sh --extracted tests/cases/dr30_no_bypass.patch noise psrr --corner tt,ss_cold,ss_hot,ff_hot -j $(JOBS)
	tests/cases/variant.sh tests/cases/dr30_noise_shares.patch noise --corner tt,ss_cold,ss_hot,ff_hot -j $(JOBS)
	tests/cases/variant.sh tests/cases/dr30_noise_shares_no_bypass.patch noise --corner tt,ss_cold,ss_hot,ff_hot -j $(JOBS)
	tests/cases/variant.sh tests/cases/dr31_no_release.patch wake modes --corner tt,ss_cold,ss_hot,ff_hot -j $(JOBS); test $$? -le 1

# supply-noise records: gcd flow, gate-level activity, grid, VIN record, model, doc/records.rst
records: needs
	bash records/run.sh

# loop bench over output capacitance, every corner, extracted core; the margin rows
# miss at large capacitance, which is what the sweep looks for: cload.py reads every run
cload-sweep: needs layout-gds
	rm -rf build/cload
	$(SIGNOFF) sim $(CONFIG) loop --corner tt,ss_cold,ss_hot,ff_hot --at cload=$(CLOADS) \
	  --samples 0 -j $(JOBS) --out build/cload; test $$? -le 1
	$(PYTHON) benches/cload.py build/cload doc/cload_sweep.rst doc/cload_sweep.csv "make cload-sweep"

# datasheet from its own runs; exits non-zero while a part (model, records) is missing,
# and with REQUIRE=1 stops before any run in that case
datasheet: needs layout-gds cosim
	rm -rf build/datasheet
	$(PYTHON) doc/datasheet.py -j $(JOBS) $(if $(REQUIRE),--require)
