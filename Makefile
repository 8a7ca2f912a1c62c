# ----------------------------------------------------------------------------
# Makefile    Schald simulation, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := iq loop step psrr dc startup bias function
CORNER  ?= tt

.PHONY: sim test pytest signoff pending tables handoff

# regulator benches at one corner, figures printed
sim:
	@for bench in $(BENCHES); do \
	  signoff sim signoff/schald.toml $$bench --corner $(CORNER) || exit 1; \
	done

# unit tests, whole sign-off, open items
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  start=$$(date +%s); \
	  signoff run $$config; status=$$?; \
	  echo "== signoff run $$config: $$(( $$(date +%s) - start )) s"; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# generated views
tables:
	$(PYTHON) scripts/devtables.py

# which device holds the gate across the load sweep
handoff:
	$(PYTHON) scripts/handoff.py
