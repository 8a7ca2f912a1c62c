# ----------------------------------------------------------------------------
# Makefile    Schald simulation, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := iq loop step psrr dc startup bias function
CORNER  ?= tt

.PHONY: sim test pytest signoff pending tables handoff innerloops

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

# each inner loop at its own break (LOADS=10u,1m and LOOPS=adaptive_tail select)
innerloops:
	$(PYTHON) scripts/innerloops.py --corner $(CORNER) \
	  $(if $(LOADS),--loads $(LOADS)) $(if $(LOOPS),--loops $(LOOPS))

# ============================================================================
# Long runs outside CI, results recorded in doc/crossings.md
# ============================================================================

.PHONY: crossings regionbc

# shortest benches at ss 0 C 2.0 V, ff 70 C 1.4 V and passives against transistors
crossings:
	$(PYTHON) scripts/crossings.py

# loop and steps across the region B to C change
regionbc:
	signoff sim signoff/schald.toml loopbc --corner slow_cold --at vdd=1.6,1.8 --out build/regionbc/loop_slow_cold
	signoff sim signoff/schald.toml loopbc --corner tt --at vdd=1.4 --out build/regionbc/loop_tt
	signoff sim signoff/schald.toml step --corner slow_cold --out build/regionbc/step_slow_cold
	signoff sim signoff/schald.toml step --corner tt --out build/regionbc/step_tt
