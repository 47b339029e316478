# aqc24 build, simulation and sign-off

PYTHON := build/venv/bin/python
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := div_hbt comb_hbt rbal bias
NETLISTS := $(CELLS:%=build/xschem/%.spice) build/core/core.spice
CONFIG := signoff/aqc24.toml
CORE_CONFIG := signoff/aqc24_core.toml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BENCHES := sparam noise tone dcop bias_step powerup loop gate_level bias_nodes model
CROSSINGS_CONFIG := benches/crossings.toml
# cores for each signoff sim, few by default because the machine is shared
JOBS ?= 2
SIM := signoff sim -j $(JOBS)

.PHONY: all netlist venv layout layout-png model sim records model-records plots crossings coil-spread \
	tx-overdrive iref-sweep bias-draws base-kick mismatch-seed test tables check clean

# the tests need no kit, every other target does
ifneq ($(filter-out venv test tables clean,$(or $(MAKECMDGOALS),all)),)
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set. Export it as the folder that holds ihp-sg13g2)
endif
ifeq ($(wildcard $(PDK_ROOT)/ihp-sg13g2),)
$(error There is no ihp-sg13g2 under PDK_ROOT ($(PDK_ROOT)))
endif
endif

all: netlist venv layout model

netlist: $(NETLISTS)

# xschem exits 0 on some failures, so an empty or headless netlist is caught here.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :[pwd]/xschem' \
		-o build/xschem -N $*.spice $<
	@grep -qi '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* lacks a subcell"; rm -f $@; exit 1; }

# the bias cell closes its replica loops around bias_body, which the loop testbench opens, and
# holds the trim decoder
build/xschem/bias.spice: xschem/bias_body.sch xschem/bias_body.sym xschem/trim_decoder.sch xschem/trim_decoder.sym

build/core/core.spice: spice/core.spice build/xschem/div_hbt.spice build/xschem/comb_hbt.spice build/xschem/rbal.spice
	@mkdir -p build/core
	cat $^ > $@

# Magic goes on to its prompt after a script error, so a run that wrote no GDS is caught here.
layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl layout/devices.py
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout/core.log 2>&1
	@if [ ! -s $@ ] || grep -q '^Error' build/layout/core.log; then \
		grep -i -A3 error build/layout/core.log | head -20; rm -f $@; \
		echo "layout/core.tcl failed, see build/layout/core.log"; exit 1; fi

layout-png: build/layout/core.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot.py \
		-rd gds=build/layout/core.gds -rd png=doc/core_layout.png

# the Verilog-A model, loaded by every simulation through the configuration's [spice] osdi
model: build/model/aqc24.osdi

build/model/aqc24.osdi: models/aqc24.va
	@mkdir -p build/model
	openvaf $< -o $@

venv: $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# whole circuit at typical, each row printed once. Only the sparam bench has a sampled row, and
# --samples would run every bench listed that many times, so it runs on its own.
sim: all
	$(SIM) $(CONFIG) $(filter-out sparam,$(BENCHES)) --corner tt --samples 0; first=$$?; \
		$(SIM) $(CONFIG) sparam --corner tt --samples 20 && exit $$first

# records that no row judges, each file headed by the command that made it
comma := ,
CORNERS := tt,slow_hot,slow_cold,fast_hot,fast_cold
# The combiner-alone transient crawls at slow_hot (self-heating, see the design notes), so that
# corner is left out of its record; the whole circuit's tone bench runs there.
CM_SWING_CORNERS := tt,slow_cold,fast_hot,fast_cold
record = { echo "\# made by make $@: signoff sim $(CONFIG) $(2)"; $(SIM) $(CONFIG) $(2); } > doc/records/$(1).txt

# the balun is a lumped model, which no corner moves
records: all
	@test -s build/signoff/aqc24/spec/table.md || { echo "no signoff run to record: run make check first"; exit 1; }
	@mkdir -p doc/records
	$(call record,rbal_admittance,rbal_admittance --corner $(CORNERS))
	$(call record,cm_swing,cm_swing --corner $(CM_SWING_CORNERS) --at swing=0.22$(comma)0.3)
	$(call record,balun_cmrr,balun_cmrr --corner tt)
	$(call record,noise_and_vce,noise dcop --corner $(CORNERS))
	$(call record,alignment,sparam --corner $(CORNERS) --samples 0)
	$(call record,bias_loops,loop bias_step --corner $(CORNERS))
	{ echo "# the table of the last run of: signoff run $(CONFIG) (commit $$(git rev-parse --short HEAD))"; \
		cat build/signoff/aqc24/spec/table.md; } > doc/records/signoff_run.md
	{ echo "# every sample of the rows s31_mismatch and s31_held of the last run of: signoff run $(CONFIG) (commit $$(git rev-parse --short HEAD)), from its values.csv"; \
		grep -E '^(row,|s31_mismatch,|s31_held,)' build/signoff/aqc24/spec/values.csv; } > doc/records/mismatch_configuration.csv

# Records on the model, at every corner's code, each built from its own block runs. A failed run is
# recorded like the others, and the next record still runs.
model-records: all
	@mkdir -p doc/records
	-$(call record,model_loadpull,model_loadpull --corner $(CORNERS))
	-$(call record,model_two_tone,model_two_tone --corner $(CORNERS))
	-$(call record,model_residual,model_residual --corner tt --samples 20)

# the datasheet's curves: the sweep at every corner, and the load-pull that make model-records left
SWEEP_RUN := signoff sim $(CONFIG) sweep --corner $(CORNERS)
LOADPULL := build/signoff/aqc24.sim.model_loadpull/spec/model_loadpull
plots: all
	@test -d $(LOADPULL) || { echo "no load-pull run to plot: run make model-records first"; exit 1; }
	$(SWEEP_RUN) -j $(JOBS)
	PYTHONPATH=. $(PYTHON) doc/plots.py --runs build/signoff/aqc24.sim.sweep/spec/sweep --loadpull $(LOADPULL) \
		--out doc --label "$(SWEEP_RUN) and make model-records (commit $$(git rev-parse --short HEAD))"

# each block's shortest benches at the crossings of the specification's ranges, once, outside CI
CROSSINGS_RUN := $(CROSSINGS_CONFIG) sparam tone dcop loop bias_step rbal_admittance cm_swing --samples 0
crossings: all
	@mkdir -p doc/records
	{ echo "# made by make crossings: signoff sim $(CROSSINGS_RUN)"; $(SIM) $(CROSSINGS_RUN); } > doc/records/crossings.txt

# These sweeps go past the limits on purpose, so signoff's verdict is not the target's. The
# target fails only where the record lacks a point or a point has no figures. $(1) record, $(2) bench, $(3) points.
sweep_record = { echo "\# made by make $@: signoff sim $(CONFIG) $(2)"; $(SIM) $(CONFIG) $(2); } > doc/records/$(1).txt; \
	found=$$(grep -cE '^(sparam|tone) [^:]*: code=' doc/records/$(1).txt); test "$$found" -eq $(3) || \
	{ echo "doc/records/$(1).txt holds $$found of $(3) points, see build/signoff"; exit 1; }

# S31 under mismatch at tt and the fast corners with a one-sigma spread of every coil's L of 0.5 and
# 1 %. The kit's mismatch alone is the sign-off's row s31_mismatch. Each point prints two lines, its
# nominal run (a draw of seed 1 where coils are drawn) and the spread of its 20 samples, so 3 corners
# by 2 spreads give 12 lines.
COIL_RUN := sparam --corner tt,fast_hot,fast_cold --samples 20
coil-spread: all
	@mkdir -p doc/records
	$(call sweep_record,coil_spread,$(COIL_RUN) --at coil_spread=0.005$(comma)0.01,12)

# The mismatch row's 20 samples at every corner on a seed of our own, beside the configuration's
# seeds of the sign-off run. Each corner prints its nominal run and the spread of its samples.
MISMATCH_SEED_RUN := sparam --corner $(CORNERS) --samples 20 --seed 5150
mismatch-seed: all
	@mkdir -p doc/records
	$(call sweep_record,mismatch_seed,$(MISMATCH_SEED_RUN),10)

# The tone bench from the -6 dBm of the specification up to 0 dBm, at the corners of the largest
# swing. The highest level at which every peak Vce stays at 1.6 V is the absolute maximum TX level.
tx-overdrive: all
	@mkdir -p doc/records
	$(call sweep_record,tx_overdrive,tone --corner fast_hot$(comma)fast_cold --samples 0 --at tx_dbm=-6$(comma)-5$(comma)-4$(comma)-3$(comma)-2$(comma)-1$(comma)0,14)

# The reference current from 80 to 140 uA, at the corners of least S32 and echo gain (slow_hot)
# and of least antenna power and worst S31 (slow_cold)
IREF_STEPS := 80u$(comma)90u$(comma)100u$(comma)110u$(comma)120u$(comma)130u$(comma)140u
iref-sweep: all
	@mkdir -p doc/records
	$(call sweep_record,iref_sweep,sparam tone --corner slow_hot$(comma)slow_cold --samples 0 --at iref_dc=$(IREF_STEPS),28)

# the operating points of the trim search under 100 mismatch draws at each slow corner, with our own
# seeds, once, outside CI
BIAS_DRAWS := benches/bias_draws.toml search_op --corner slow_hot,slow_cold --samples 100 --seed 7301
bias-draws: all
	@mkdir -p doc/records
	{ echo "# made by make bias-draws: signoff sim $(BIAS_DRAWS)"; $(SIM) $(BIAS_DRAWS); } > doc/records/bias_draws.txt

# Each shared cascode base kicked by a 2 mA pulse of about 10 ps at every corner, once, outside CI.
# signoff's summary line is cut short, so each corner's swing figures are copied from its log.
KICK_RUNS := build/signoff/aqc24.sim.base_kick/spec/base_kick
base-kick: all
	@mkdir -p doc/records
	$(call record,base_kick,base_kick --corner $(CORNERS))
	for corner in $(subst $(comma), ,$(CORNERS)); do echo "# $$corner"; \
		grep -E '_(peak_ratio|ring_ghz|decay_ps) = ' $(KICK_RUNS)/$$corner/run.log || exit 1; done >> doc/records/base_kick.txt

test: venv
	$(PYTHON) -m pytest -q tests

# README's results and the datasheet's tables, from the last signoff run and the records
tables: venv
	PYTHONPATH=. $(PYTHON) doc/tables.py

check: test netlist layout model
	signoff run $(CONFIG)
	$(MAKE) tables
	signoff run $(CORE_CONFIG)

clean:
	rm -rf build spec
