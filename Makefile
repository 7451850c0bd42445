PYTHON ?= python3
CONFIG := signoff/ferdet.toml
FRAME_RUNS := build/signoff/ferdet.sim.frame/spec/frame

.PHONY: all setup tables cases channel test frame model plots signoff lock clean

all: tables cases channel

# python packages of the tests and the frame decoder
setup:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || \
		$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest

tables:
	$(PYTHON) sizing/sweep.py --out build/sizing

cases:
	$(PYTHON) tests/cases/make_frames.py

channel:
	$(PYTHON) benches/channel.py

test: setup
	$(PYTHON) -m pytest -q tests

# the decoder's own report of each run follows sign-off's table
frame: setup layout
	signoff sim $(CONFIG) frame --corner tt; status=$$?; \
	for log in $(FRAME_RUNS)/*/post.log; do \
		[ -f $$log ] && echo "$$(basename $$(dirname $$log)):" && sed 's/^/  /' $$log; \
	done; exit $$status

# the model testbench at every corner: block runs, the link model and the transistor threshold
model: layout
	signoff sim $(CONFIG) model

# the datasheet's plots, from a sign-off run of $(CONFIG) (RUN=its folder, COMMIT=its commit)
plots: setup
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || \
		$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py $(or $(RUN),build/signoff/ferdet) $(COMMIT)

signoff: layout
	signoff run signoff/core.toml; status=$$?; signoff run $(CONFIG) || status=1; exit $$status

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-setup

# gdstk in the python that also carries the klayout module
layout-setup:
	@$(LAYOUT_PYTHON) -c "import gdstk" 2>/dev/null || \
		$(LAYOUT_PYTHON) -m pip install -q --disable-pip-version-check gdstk

layout: layout-setup
	$(LAYOUT_PYTHON) layout/ferdet_core.py

CROSSINGS := ss_cold_high,ff_hot_low,ss_passives_fast,ff_passives_slow

.PHONY: crossings

# crossing corners, by hand outside CI, without the mismatch rows
# a missed row does not stop the later runs, but it fails the target at the end
crossings:
	@for bench in hold release threshold startup demod current power_up model frame pulse_width; do \
		command="signoff sim crossings/ferdet.toml $$bench --corner $(CROSSINGS) --samples 0"; \
		command="$$command -j $(CORES) --out build/crossings/$$bench"; \
		echo "$$command"; \
		$$command || status=1; \
	done; exit $${status:-0}

CORES ?= 8
CHARACTERISATION := characterisation/ferdet.toml
TRIM_CODES := 00 01 10 11

.PHONY: characterise

# the characterisation, by hand outside CI, recorded in doc/characterisation.rst
# a failed run does not stop the later runs, but it fails the target at the end.
# --samples 0 keeps the sign-off's mismatch rows out of the plain runs, and --at holds the trim
# runs to the carriers that their tables read, so that the 1000 mV rows add no run there
characterise: setup layout
	@run() { \
		folder=$$1; shift; \
		echo "signoff sim $(CHARACTERISATION) $$* -j $(CORES) --out build/characterisation/$$folder"; \
		signoff sim $(CHARACTERISATION) "$$@" -j $(CORES) --out build/characterisation/$$folder || status=1; \
	}; \
	run hold_time hold_time; \
	run pulse_width_seeds pulse_width --corner slow --at carrier_mv=600; \
	for code in $(TRIM_CODES); do \
		trim="--at trim1=$${code%?} --at trim0=$${code#?}"; \
		run trim_$${code}_threshold threshold --samples 0 $$trim; \
		run trim_$${code}_current current --corner tt --samples 0 --at carrier_mv=220,600 $$trim; \
		run trim_$${code}_current_fast current --corner fast --samples 0 --at carrier_mv=600 $$trim; \
		run trim_$${code}_release release --corner tt --samples 0 --at carrier_mv=600 $$trim; \
	done; \
	run current_1000 current --samples 0 --at carrier_mv=1000; \
	run release_1000 release --samples 0 --at carrier_mv=1000; \
	run stress stress --samples 0; \
	run pulse_width_1000 pulse_width --corner slow --samples 0 --at carrier_mv=1000; \
	$(PYTHON) doc/characterisation.py || status=1; \
	exit $${status:-0}
