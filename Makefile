PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DEMO_BENCHES := func stab step psrr drop acc iq start biasup restart line
DRAWN := swaytrack_ea swaytrack_buf swaytrack_trk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: demo test measure-test signoff pending layout plots crossings clean

demo:
	signoff sim signoff/swaytrack.toml $(DEMO_BENCHES) --corner tt --samples 0
	@cat $$(ls -td build/signoff/swaytrack.sim.*/spec | head -n 1)/table.md

test: measure-test pending layout signoff

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	rm -rf build/layout/$*
	mkdir -p build/layout/$*
	$(MAGIC) $< </dev/null > build/layout/$*.log 2>&1 || { tail -n 30 build/layout/$*.log; exit 1; }
	test -s $@

plots: $(DRAWN:%=doc/%.png)

doc/%.png: build/layout/%.gds doc/plot_layout.py
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) doc/plot_layout.py $< $@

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

JOBS ?= 4
CROSSINGS := slow_5v5,fast_2v7,ss_low_cold,ss_low_hot,ff_high_cold,ff_high_hot
CROSSING_BENCHES := func stab step psrr drop acc iq start biasup restart line ea_gain buf_pole trk_rz

crossings:
	signoff sim crossings/swaytrack_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 --schematic -j $(JOBS) --out build/crossings
