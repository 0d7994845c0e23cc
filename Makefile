# putbackpll: make loop [CORNER=tt|ss|ff] runs the whole transistor loop at N = 24 and prints lock,
# spurs and power; make model fits the phase-domain model at a corner; make test runs the tests of
# the measurement code and then the whole sign-off (what .ci/run calls).
CORNER ?= tt
PYTHON ?= python3
CFG := signoff/putbackpll.toml
# One output folder a bench and corner, so that two corners can run side by side.
OUT = build/signoff/$(1).$(CORNER)
SIM = $(call OUT,$(1))/spec/$(1)/$(CORNER)

.PHONY: all deps loop model unit test clean

all: loop

# Python packages the benches, the model and the tests import, installed once a machine.
deps: build/.deps
build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# The whole 600 ns transistor loop at one corner, through signoff's own bench runner.
loop: deps
	PUTBACKPLL_WHOLE=1 signoff sim $(CFG) loop --corner $(CORNER) --out $(call OUT,loop)
	@echo "== loop at $(CORNER) (from $(call SIM,loop)/command.log)"
	@grep -E '^(locked|spur250_dbc|spur500_dbc|power_mw|helper_charge_fc|lk_high_share|fosc_ghz|ffree_ghz|r6_error_pct|timepoints|loop_wall_s) = ' $(call SIM,loop)/command.log

# The phase-domain model fitted to the corner's block benches.
model: deps
	signoff sim $(CFG) model --corner $(CORNER) --out $(call OUT,model)
	@echo "== model at $(CORNER) (from $(call SIM,model)/command.log)"
	@grep -E '^(bw_min_mhz|bw_max_mhz|pm_min_deg|jitter_ps) = ' $(call SIM,model)/command.log

# Tests of the measurement code: synthetic signals with known answers, no simulator.
unit: deps
	$(PYTHON) -m pytest -q tests

# The tests, then the sign-off: every row at every corner. Only its last line SIGNOFF PASS is signed off.
test: unit
	signoff run $(CFG)

clean:
	rm -rf build
