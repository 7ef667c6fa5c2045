PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DEMO_BENCHES := func stab step psrr drop acc iq start biasup restart

.PHONY: demo test measure-test signoff pending clean

demo:
	signoff sim signoff/swaytrack.toml $(DEMO_BENCHES) --corner tt --samples 0
	@cat $$(ls -td build/signoff/swaytrack.sim.*/spec | head -n 1)/table.md

test: measure-test pending signoff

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
