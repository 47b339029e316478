# aqc24 build, simulation and sign-off

PYTHON := build/venv/bin/python
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := div_hbt comb_hbt rbal bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/aqc24.toml
BENCHES := sparam noise tone dcop bias_step
SIMTABLE := build/signoff/aqc24.sim.sparam+noise+tone+dcop+bias_step/spec/table.md

.PHONY: all netlist venv sim records test check clean

all: netlist venv

netlist: $(NETLISTS)

# xschem exits 0 on some failures, so an empty or headless netlist is caught here.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o build/xschem -N $*.spice $<
	@grep -qi '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }

venv: $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# whole circuit at typical
sim: netlist venv
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0; status=$$?; cat $(SIMTABLE); exit $$status

# records that no row judges, written with the command that made them
CORNERS := tt,slow_hot,slow_cold,fast_hot,fast_cold
records: netlist venv
	@mkdir -p doc/records
	{ echo "# made by make records: signoff sim $(CONFIG) rbal_admittance --corner $(CORNERS)"; \
	  signoff sim $(CONFIG) rbal_admittance --corner $(CORNERS); } > doc/records/rbal_admittance.txt
	{ echo "# made by make records: signoff sim $(CONFIG) cm_swing --corner $(CORNERS) --at swing=0.22,0.3"; \
	  signoff sim $(CONFIG) cm_swing --corner $(CORNERS) --at swing=0.22,0.3; } > doc/records/cm_swing.txt
	{ echo "# made by make records: signoff sim $(CONFIG) balun_cmrr --corner tt (a lumped model, which no corner moves)"; \
	  signoff sim $(CONFIG) balun_cmrr --corner tt; } > doc/records/balun_cmrr.txt
	{ echo "# made by make records: signoff sim $(CONFIG) noise dcop --corner $(CORNERS)"; \
	  signoff sim $(CONFIG) noise dcop --corner $(CORNERS); } > doc/records/noise_and_vce.txt

test: venv
	$(PYTHON) -m pytest -q tests

check: test netlist
	signoff run $(CONFIG)

clean:
	rm -rf build spec
