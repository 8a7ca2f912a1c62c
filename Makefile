# ----------------------------------------------------------------------------
# Makefile    Schald simulation, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := iq loop step psrr dc quiet startup bias function
CORNER  ?= tt

.PHONY: sim test pytest signoff pending tables handoff innerloops layout extracted pictures

# regulator benches at one corner, figures printed; a miss fails at the end
sim:
	@missed=""; \
	for bench in $(BENCHES); do \
	  signoff sim signoff/schald.toml $$bench --corner $(CORNER) || missed="$$missed $$bench"; \
	done; \
	if [ -n "$$missed" ]; then echo "== missed or not run at $(CORNER):$$missed"; exit 1; fi

# unit tests, whole sign-off, open items
test: pytest extracted signoff pending

# drawn core: the kit's PCells, the core, then Magic's extraction with its
# parallel fingers merged
PYTHON_EXE ?= /opt/eda/bin/python3
layout:
	$(PYTHON_EXE) layout/devices.py build/gds/devices.gds
	$(PYTHON) layout/core.py --devices build/gds/devices.gds --out build/gds/schald_core.gds

# pictures of the drawn core in doc/
pictures: layout
	$(PYTHON_EXE) layout/render.py build/gds/schald_core.gds doc/core_layout.png --width 400
	$(PYTHON_EXE) layout/render.py build/gds/schald_core.gds doc/core_pair.png --width 800 --rows pair_low,pair_high

# Magic's netlist comes from the core's configuration less its extracted key,
# which names the merged netlist that this target writes
extracted: layout
	sed '/^extracted /d' signoff/core.toml > build/core_magic.toml
	signoff extract build/core_magic.toml schald_core
	$(PYTHON) layout/merge.py build/extracted/schald_core.spice build/extracted/schald_core.merged.spice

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

# which device holds the gate at light loads, each load after its own power-up
HANDOFF_LOADS := 0,1e-6,3e-6,1e-5,3e-5,1e-4,3e-4,1e-3
handoff:
	@for corner in tt slow_cold fast_hot; do \
	  signoff sim signoff/schald.toml handoff --corner $$corner --at iq_load=$(HANDOFF_LOADS) \
	    $(if $(JOBS),-j $(JOBS)) --out build/handoff/$$corner; \
	done

# each inner loop at its own break (LOADS=10u,1m and LOOPS=adaptive_tail select)
innerloops:
	$(PYTHON) scripts/innerloops.py --corner $(CORNER) \
	  $(if $(LOADS),--loads $(LOADS)) $(if $(LOOPS),--loops $(LOOPS))

# ============================================================================
# Long runs outside CI, results recorded in doc/crossings.md
# ============================================================================

.PHONY: crossings regionbc quiet-samples handoff-samples mismatch extracted-quiet

# shortest benches at ss 0 C 2.0 V, ff 70 C 1.4 V and passives against transistors
crossings:
	$(PYTHON) scripts/crossings.py

# loop and steps across the region B to C change, the loop from 0.1 mA at 16 points a decade
REGIONBC_LOADS := --at loop_from=1e-4 --at loop_per_decade=16
regionbc:
	signoff sim signoff/schald.toml loopbc --corner slow_cold --at vdd=1.6,1.8 $(REGIONBC_LOADS) --out build/regionbc/loop_slow_cold
	signoff sim signoff/schald.toml loopbc --corner tt --at vdd=1.4 $(REGIONBC_LOADS) --out build/regionbc/loop_tt
	signoff sim signoff/schald.toml step --corner slow_cold --out build/regionbc/step_slow_cold
	signoff sim signoff/schald.toml step --corner tt --out build/regionbc/step_tt

# light-load quiet points on 10 mismatch samples at tt and slow_cold
QUIET_SAMPLES := build/quiet_samples/quiet_samples.toml
quiet-samples:
	@mkdir -p $(dir $(QUIET_SAMPLES))
	@printf '%s\n' 'include = "signoff/schald.toml"' '' \
	  '[[bench]]' 'name = "quiet_light"' 'deck = "benches/quiet.sp"' 'as_printed = ["vg_ripple_mv"]' '' '[[spec]]' \
	  'name    = "no_cycle_samples"' 'figure  = "quiet_light.vg_ripple_mv"' 'max     = 5' 'unit    = "mV"' \
	  'about   = "Gate ripple at no load and 10 uA, mismatch samples"' 'samples = 10' \
	  'corners = ["tt", "slow_cold"]' 'reason  = "a few nanoamperes of mismatch decide which device holds N1 at light load"' \
	  'at      = {iq_load = [0, 1e-5]}' > $(QUIET_SAMPLES)
	signoff sim $(QUIET_SAMPLES) quiet_light $(if $(JOBS),-j $(JOBS)) --out build/quiet_samples/run

# hand-off conductances at no load and 1 mA on 30 mismatch samples at tt and slow_cold
# (SAMPLES=2 for a short run)
HANDOFF_SAMPLES := build/handoff_samples
handoff-samples:
	signoff sim signoff/schald.toml handoff --corner tt,slow_cold --at iq_load=0,1e-3 \
	  --samples $(or $(SAMPLES),30) $(if $(JOBS),-j $(JOBS)) --out $(HANDOFF_SAMPLES)

# VOUT sigma of each matched group alone on fixed-seed samples (SAMPLES=10 JOBS=2 VDD=1.4)
mismatch:
	$(PYTHON) scripts/mismatch.py --corner $(CORNER) $(if $(VDD),--vdd $(VDD)) \
	  $(if $(SAMPLES),--samples $(SAMPLES)) $(if $(JOBS),-j $(JOBS))

# the regulator on the drawn core, quiet bench at 1.4 V where it cycles beside
# slow_cold at 20 mA (JOBS=2 runs the two 20 mA corners at once)
EXTRACTED_QUIET := build/extracted_quiet/extracted_quiet.toml
extracted-quiet: extracted
	@mkdir -p $(dir $(EXTRACTED_QUIET))
	@printf '%s\n' 'include = "signoff/schald.toml"' '' \
	  '[[cell]]' 'name      = "schald_core"' 'layout    = "build/gds/schald_core.gds"' \
	  'extracted = "build/extracted/schald_core.merged.spice"' '' \
	  '[[corner]]' 'name    = "tt_1v4"' 'process = "tt"' 'vdd     = 1.4' 'temp    = 27' '' \
	  '[[corner]]' 'name    = "ss_hot_1v4"' 'process = "ss"' 'vdd     = 1.4' 'temp    = 70' \
	  'res     = "wcs"' 'cap     = "wcs"' 'hbt     = "wcs"' > $(EXTRACTED_QUIET)
	-signoff sim $(EXTRACTED_QUIET) quiet --corner slow_cold --at iq_load=1e-2 --out build/extracted_quiet/slow_cold
	-signoff sim $(EXTRACTED_QUIET) quiet --corner tt_1v4,ss_hot_1v4 --at iq_load=2e-2 \
	  $(if $(JOBS),-j $(JOBS)) --out build/extracted_quiet/vin_1v4
