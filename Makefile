PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DEMO_BENCHES := func stab step psrr drop acc iq start biasup

.PHONY: demo test measure-test signoff pending clean

demo:
	@for bench in $(DEMO_BENCHES); do \
	  signoff sim signoff/swaytrack.toml $$bench --corner tt --samples 0 || exit 1; \
	done

test: measure-test signoff pending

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
