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
	@for tool in ngspice magic signoff; do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	mkdir -p build && touch $@

# ---------------------------------------------------------------------------
# Closed loop at one corner, with the lock-transient plot
# ---------------------------------------------------------------------------
# The run's own status file decides the plot. signoff's exit status also
# counts rows that this bench alone cannot measure, so it is only reported.
# signoff keeps the bench's output to itself until the run ends, so the
# bench's progress lines are followed in its log while it runs.
LOOP_OUT := build/loop/$(CORNER)
LOOP_DIR := $(LOOP_OUT)/spec/loop/$(CORNER)

loop: deps layout
	@rm -rf $(LOOP_OUT) && mkdir -p $(LOOP_OUT)
	@echo "loop bench at $(CORNER), about 24 CPU minutes on up to two cores; progress from $(LOOP_DIR)/command.log"
	@$(SIM) loop --corner $(CORNER) -j 1 --out $(LOOP_OUT) > build/loop_sim.log 2>&1 & sim=$$!; \
	    tail -F -n +1 --pid=$$sim $(LOOP_DIR)/command.log 2>/dev/null | grep --line-buffered '^loop:'; \
	    wait $$sim; echo $$? > build/loop_verdict
	@cat build/loop_sim.log
	@test -f $(LOOP_DIR)/loop_run.json || { \
	    echo "loop run failed at $(CORNER), see $(LOOP_DIR)/command.log" >&2; exit 1; }
	$(PYTHON) benches/pll.py --plot doc/lock_transient.png --from $(LOOP_DIR)
	@echo "signoff sim loop exit status $$(cat build/loop_verdict), rows in $(LOOP_OUT)/spec/table.md"

# ---------------------------------------------------------------------------
# Block benches at one corner
# ---------------------------------------------------------------------------
vco: deps layout
	$(SIM) vco --corner $(CORNER)

blocks: deps layout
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

signoff: layout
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

# ---------------------------------------------------------------------------
# Drawn divider: Magic layout and its picture
# ---------------------------------------------------------------------------
.PHONY: layout layout-plot

PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= python3
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Magic redraws the whole cell in about a second, so it is never skipped.
layout:
	rm -rf build/layout && mkdir -p build
	$(MAGIC) layout/cml_div2.tcl < /dev/null > build/layout.log 2>&1 || { tail -20 build/layout.log >&2; exit 1; }
	@test -s build/layout/cml_div2.gds || { echo "Magic wrote no GDS, see build/layout.log" >&2; exit 1; }

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/cml_div2.gds doc/cml_div2_layout.png

# ---------------------------------------------------------------------------
# Datasheet results and tuning curves from a sign-off run
# ---------------------------------------------------------------------------
.PHONY: datasheet tuning-plot

# RUN names the run in the captions. The single quotes below keep its
# backticks away from the shell.
RUN ?= ``make signoff`` on commit $(shell git rev-parse --short HEAD 2>/dev/null || echo unknown)

datasheet:
	$(PYTHON) benches/datasheet.py --run-folder build/signoff --run '$(RUN)' --out doc/datasheet_results.rst

# Reads the vco bench runs that make signoff or
# signoff sim signoff/dilcpll.toml vco leave in build/signoff/dilcpll.
tuning-plot:
	$(PYTHON) benches/plot_tuning.py --run-folder build/signoff/dilcpll --run '$(RUN)' --out doc/tuning_curves.png

# ---------------------------------------------------------------------------
# Control logic through the stock OpenROAD flow, with its layout picture
# ---------------------------------------------------------------------------
# The flow's own `make lvs` fails on sky130hd as installed, so it is not run.
.PHONY: flow

FLOW_OUT := build/flow
FLOW_GDS := $(FLOW_OUT)/spec/flow/tt/orfs/results/sky130hd/pll_ctrl/base/6_final.gds

flow: deps
	@rm -rf $(FLOW_OUT) && mkdir -p $(FLOW_OUT)
	$(SIM) flow --corner tt -j 1 --out $(FLOW_OUT)
	@test -f $(FLOW_GDS) || { echo "the flow wrote no GDS, see $(FLOW_OUT)" >&2; exit 1; }
	$(PYTHON_EXE) flow/plot_layout.py $(FLOW_GDS) doc/logic_layout.png
