PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DEMO_BENCHES := func stab step psrr drop acc iq start biasup restart line reverse droplight
DRAWN := swaytrack_ea swaytrack_buf swaytrack_trk swaytrack_pass
CELLS := swaytrack_bias $(DRAWN) swaytrack_div swaytrack_rev
MERGED := build/merged/swaytrack_pass.spice
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: demo test measure-test signoff pending layout plots crossings clean

# signoff's table says "on the schematic" for every row, so the demo adds which netlist each
# cell had, from the run's netlists folder
demo: layout
	signoff sim signoff/swaytrack.toml $(DEMO_BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/demo
	@cat build/demo/spec/table.md
	@echo
	@echo "| cell | netlist simulated |"
	@echo "|---|---|"
	@set -e; for cell in $(CELLS); do \
	  if [ -f build/demo/netlists/$$cell.spice ]; then echo "| $$cell | extracted from build/layout/$$cell.gds |"; \
	  elif [ -f build/demo/netlists/$$cell.schematic.spice ]; then echo "| $$cell | schematic, spice/$$cell.spice |"; \
	  else echo "no netlist of $$cell in build/demo/netlists" >&2; exit 1; fi; \
	done
	@echo
	@echo "swaytrack_pass is simulated from $(MERGED), its extraction with the fingers merged."

test: measure-test pending layout signoff

layout: $(DRAWN:%=build/layout/%.gds) $(MERGED)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	rm -rf build/layout/$*
	mkdir -p build/layout/$*
	$(MAGIC) $< </dev/null > build/layout/$*.log 2>&1 || { tail -n 30 build/layout/$*.log; exit 1; }
	test -s $@

# the pass device's own netlist, its fingers merged into one device, for the configurations that
# simulate the whole regulator
.PHONY: merged
merged: $(MERGED)

$(MERGED): build/layout/swaytrack_pass.gds signoff/swaytrack_pass.toml layout/merge_pass.py
	signoff extract signoff/swaytrack_pass.toml swaytrack_pass
	$(PYTHON) layout/merge_pass.py build/extracted/swaytrack_pass.spice $@

plots: $(DRAWN:%=doc/%.png) curves

doc/%.png: build/layout/%.gds doc/plot_layout.py
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) doc/plot_layout.py $< $@

# datasheet curves
# Each group of runs has its own --out folder, because signoff empties that folder and applies
# --corner and --at to every bench it is given.
CURVE_GROUPS := stab corners start line drop_tt drop_slow drop_fast model
CURVE_INPUTS := signoff/swaytrack.toml signoff/swaytrack.limits.toml $(wildcard spice/*.spice) $(DRAWN:%=build/layout/%.gds)
CURVE_SIM = --samples 0 -j $(JOBS) --out $(@D)

.PHONY: curves model
curves: $(CURVE_GROUPS:%=build/plots/%/done)
	$(PYTHON) doc/plot_curves.py build/plots --doc doc

# the model at every corner, with its sweeps over load and frequency
model: build/plots/model/done
	$(PYTHON) model/tables.py build/plots/model/spec/model

build/plots/model/done: $(wildcard model/*) $(CURVE_INPUTS)
	signoff sim signoff/swaytrack.toml model --corner tt,slow,fast $(CURVE_SIM)
	touch $@

build/plots/stab/done: benches/stab.sp $(CURVE_INPUTS)
	signoff sim signoff/swaytrack.toml stab --corner tt --at iload=10u,1m,50m --at esr=10m $(CURVE_SIM)
	touch $@

build/plots/corners/done: benches/step.sp $(CURVE_INPUTS)
	signoff sim signoff/swaytrack.toml step --corner tt,slow,fast --at esr=10m $(CURVE_SIM)
	touch $@

build/plots/start/done: benches/start.sp $(CURVE_INPUTS)
	signoff sim signoff/swaytrack.toml start --corner tt --at rload=1e9,36 $(CURVE_SIM)
	touch $@

build/plots/line/done: benches/line.sp $(CURVE_INPUTS)
	signoff sim signoff/swaytrack.toml line --corner tt --at iload=10u,50m --at edge=100n $(CURVE_SIM)
	touch $@

# the dropout row sets its own temperatures, so each corner is swept alone at its own
build/plots/drop_tt/done: DROP_TEMP := 27
build/plots/drop_slow/done: DROP_TEMP := -40
build/plots/drop_fast/done: DROP_TEMP := 85
build/plots/drop_%/done: benches/drop.sp $(CURVE_INPUTS)
	signoff sim signoff/swaytrack.toml drop --corner $* --at temp=$(DROP_TEMP) $(CURVE_SIM)
	touch $@

measure-test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build

CROSSINGS := slow_5v5,fast_2v7,ss_low_cold,ss_low_hot,ff_high_cold,ff_high_hot
CROSSING_BENCHES := func stab step psrr drop acc iq start biasup restart line ea_gain buf_pole trk_rz

crossings: layout
	signoff sim crossings/swaytrack_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings

# reverse current with the input pulled to 0 V
# the rows judge the peak, the junctions and the rest current; this prints the peak and the largest
# vout - vin of every run from its log, and a run without its log or either figure fails
.PHONY: reverse
reverse: layout
	signoff sim signoff/swaytrack.toml reverse --corner tt,slow,fast --at iload=10u,50m --samples 0 -j $(JOBS) --out build/reverse
	@set -e; for run in build/reverse/spec/reverse/*/; do \
	  for name in irev_peak_ma vrev_peak_v; do \
	    grep -q "^$$name = " $$run/run.log || { echo "no $$name in $$run/run.log" >&2; exit 1; }; \
	  done; \
	  echo "$$(basename $$run): $$(grep -E '^(irev_peak_ma|vrev_peak_v) = ' $$run/run.log | tr '\n' ' ')"; \
	done
