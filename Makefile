# ---------------------------------------------------------------------------
# Makefile : dilcpll build, benches and tests
# ---------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
SIM     := signoff sim signoff/dilcpll.toml

.PHONY: all deps loop vco blocks test pytest signoff lock-copy clean

all: loop

# ---------------------------------------------------------------------------
# Packages the benches and tests import
# ---------------------------------------------------------------------------
deps: build/.deps

build/.deps: requirements.txt
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make rsync >/dev/null
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@for tool in ngspice signoff; do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	mkdir -p build && touch $@

# ---------------------------------------------------------------------------
# Closed loop at one corner, with the lock-transient plot
# ---------------------------------------------------------------------------
# The run's own status file decides the plot. signoff's exit status also
# counts rows that this bench alone cannot measure, so it is only reported.
LOOP_OUT := build/loop/$(CORNER)
LOOP_DIR := $(LOOP_OUT)/spec/loop/$(CORNER)

loop: deps
	$(SIM) loop --corner $(CORNER) -j 1 --out $(LOOP_OUT); echo $$? > build/loop_verdict
	@test -f $(LOOP_DIR)/loop_run.json || { \
	    echo "loop run failed at $(CORNER), see $(LOOP_DIR)/command.log" >&2; exit 1; }
	$(PYTHON) benches/pll.py --plot doc/lock_transient.png --from $(LOOP_DIR)
	@echo "signoff sim loop exit status $$(cat build/loop_verdict), rows in $(LOOP_OUT)/spec/table.md"

# ---------------------------------------------------------------------------
# Block benches at one corner
# ---------------------------------------------------------------------------
vco: deps
	$(SIM) vco --corner $(CORNER)

blocks: deps
	for bench in bias cp cp_window cp_offset pfd div cml pump vco; do \
	    $(SIM) $$bench --corner $(CORNER) || exit 1; \
	done

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test: deps
	$(MAKE) pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff:
	@echo "signoff/pending:"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	    signoff run $$config || exit 1; \
	done

# The locked limits are copied, never edited. CI never runs this target.
lock-copy:
	rsync -rl --exclude pending ../shared/lock/ .
	signoff lock

clean:
	rm -rf build

# ---------------------------------------------------------------------------
# Control logic: bench, reset test, synthesis check and parameter sets
# ---------------------------------------------------------------------------
.PHONY: logic logic-cases

logic: deps
	$(SIM) logic --corner tt -j 1 --out build/logic
	yosys -q -p 'read_slang rtl/*.sv; synth -top pll_ctrl; check -assert; select -assert-none t:$$_DLATCH*'

# MODEL_RUN is a folder of recorded model bench runs, one a corner
logic-cases:
	@test -n "$(MODEL_RUN)" || { echo "set MODEL_RUN to the model bench runs" >&2; exit 1; }
	for corner in tt ss ff; do \
	    $(PYTHON) tb/make_cases.py $$corner $(MODEL_RUN) || exit 1; \
	done

# ---------------------------------------------------------------------------
# Block benches at the corner crossings, outside CI
# ---------------------------------------------------------------------------
.PHONY: crossings

crossings: deps
	$(PYTHON) benches/crossings.py
