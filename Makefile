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
loop: deps
	$(SIM) loop --corner $(CORNER)
	$(PYTHON) benches/pll.py --plot doc/lock_transient.png \
	    --from build/signoff/dilcpll.sim.loop/spec/loop/$(CORNER)

# ---------------------------------------------------------------------------
# Block benches at one corner
# ---------------------------------------------------------------------------
vco: deps
	$(SIM) vco --corner $(CORNER)

blocks: deps
	for bench in bias cp pfd div cml vco; do \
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
