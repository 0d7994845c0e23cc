# putbackpll: make loop [CORNER=tt|ss|ff] runs the transistor loop at N = 24 and prints lock,
# spurs and power; make test runs the whole sign-off (what .ci/run calls).
CORNER ?= tt
PYTHON ?= python3
CFG := signoff/putbackpll.toml
SIMDIR := build/signoff/putbackpll.sim.loop/spec/loop/$(CORNER)

.PHONY: all deps loop behavioural test clean

all: loop

# Python packages the benches import, installed once a machine (stamp in build/).
deps: build/.deps
build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# The closed transistor loop at one corner, through signoff's own bench runner.
loop: deps
	signoff sim $(CFG) loop --corner $(CORNER)
	@echo "== loop at $(CORNER) (from $(SIMDIR)/command.log)"
	@grep -E '^(locked|spur250_dbc|spur500_dbc|power_mw|helper_charge_fc|lk_high_share|fosc_ghz|ffree_ghz|r6_error_pct|timepoints|loop_wall_s) = ' $(SIMDIR)/command.log

# The core loop on behavioural blocks, with transistor blocks swapped in: SWAP=sspd,cp,...
behavioural: deps
	$(PYTHON) bench/behavioural/run.py --corner $(CORNER) --swap "$(SWAP)"

# The sign-off: every row, at every corner. Only its last line SIGNOFF PASS is signed off.
test: deps
	signoff run $(CFG)

clean:
	rm -rf build
