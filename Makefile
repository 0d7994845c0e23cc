# putbackpll: make loop [CORNER=tt|ss|ff] runs the whole transistor loop at N = 24 and prints lock,
# spurs and power; make model fits the phase-domain model at a corner; make standby takes the model
# through standby and wake; make logic runs the RTL bench; make test runs the tests of the
# measurement code and then the whole sign-off (what .ci/run calls).
CORNER ?= tt
PYTHON ?= python3
CFG := signoff/putbackpll.toml
# One output folder a bench and corner, so that two corners can run side by side.
OUT = build/signoff/$(1).$(CORNER)
SIM = $(call OUT,$(1))/spec/$(1)/$(CORNER)
# Run bench $(1) through signoff sim with the environment $(2), and print its progress lines on
# the terminal as they reach its command.log (signoff prints the bench's output when it ends).
# signoff sim's exit status is kept beside the output folder, so that the figures are printed
# whether a row missed or not; ENDED then exits with that status.
define FOLLOWED
	rm -rf $(call OUT,$(1)) $(call OUT,$(1)).status
	$(2) signoff sim $(CFG) $(1) --corner $(CORNER) --out $(call OUT,$(1)) & pid=$$!; \
	$(PYTHON) tools/follow.py $$pid $(call SIM,$(1))/command.log; wait $$pid; \
	echo $$? > $(call OUT,$(1)).status
endef
define ENDED
	@status=$$(cat $(call OUT,$(1)).status); if [ "$$status" != 0 ]; then \
	echo "signoff sim $(1) at $(CORNER) exited $$status: a row above missed or a run failed"; fi; \
	exit $$status
endef

.PHONY: all deps loop model standby logic wireload delay acquire unit test clean

all: loop

# Python packages the benches, the model and the tests import, installed once a machine.
deps: build/.deps
build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# The whole 600 ns transistor loop at one corner, through signoff's own bench runner.
loop: deps
	$(call FOLLOWED,loop,PUTBACKPLL_WHOLE=1)
	@echo "== loop at $(CORNER) (from $(call SIM,loop)/command.log)"
	@grep -E '^(locked|spur250_dbc|spur500_dbc|power_mw|helper_charge_fc|lk_high_share|fosc_ghz|ffree_ghz|r6_error_pct|timepoints|loop_wall_s) = ' $(call SIM,loop)/command.log || true
	$(call ENDED,loop)

# The phase-domain model fitted to the corner's block benches.
model: deps
	$(call FOLLOWED,model,)
	@echo "== model at $(CORNER) (from $(call SIM,model)/command.log)"
	@grep -E '^(bw_min_mhz|bw_max_mhz|pm_min_deg|jitter_ps|coldstart_us|relock_ns) = ' $(call SIM,model)/command.log || true
	$(call ENDED,model)

# Standby and wake in the model's reference-stepped mode, on the corner's fitted blocks: the
# latest make model run's where there is one, else the committed ones of the last CI rehearsal.
BLOCKS = $(firstword $(wildcard $(call SIM,model)/blocks.json) tests/cases/blocks-$(CORNER).json)
standby: deps
	$(PYTHON) -m model standby $(BLOCKS)

# Every wire load doubled: the vco, offset, model and loop benches at 0.3 fF beside 0.15 fF, the
# model refitted to the blocks measured at each load and the loop bench as CI runs it (fit,
# settling run with its step, ten transistor cycles, model comparison). make wireload CORNER=tt on
# a clean clone of 604912e, 8 idle cores, 2026-12-21, 22:04 UTC: 75 core-minutes, 923 s of wall time.
wireload: deps
	$(call FOLLOWED,wireload,PUTBACKPLL_WIRE_PARTS=all PUTBACKPLL_WIRE_COMPARE=1)
	@echo "== wireload at $(CORNER) (from $(call SIM,wireload)/command.log)"
	@grep -E '^[a-z0-9_]+(_cw015|_move)? = |^note: .* moves' $(call SIM,wireload)/command.log || true
	$(call ENDED,wireload)

# Design review R1: the delays that place fb against refd, the pfd's dead zone and the lock window
# at N = 20 and 28 (ten minutes a corner), and the whole transistor loop at N = 28 acquiring from
# fb one ring period late (about 45 minutes at tt).
delay: deps
	signoff sim $(CFG) delay --corner $(CORNER) --out $(call OUT,delay)
acquire: deps
	PUTBACKPLL_ACQUIRE=1 signoff sim $(CFG) delay --corner $(CORNER) --out $(call OUT,acquire)

# The control logic's RTL bench in Icarus, outside the sign-off.
logic: deps
	$(PYTHON) bench/logic.py --dir build/logic

# Tests of the measurement code: synthetic signals with known answers, no simulator.
unit: deps
	$(PYTHON) -m pytest -q tests

# The tests, then the sign-off: every row at every corner. Only its last line SIGNOFF PASS is signed off.
test: unit
	signoff run $(CFG)

clean:
	rm -rf build
