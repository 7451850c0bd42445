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

CROSSINGS := ss_cold_high ff_hot_low ss_passives_fast ff_passives_slow

.PHONY: crossings

# crossing corners, by hand outside CI
# a missed row does not stop the later runs, but it fails the target at the end
crossings:
	@for bench in hold release threshold startup demod current power_up model frame; do \
		for corner in $(CROSSINGS); do \
			command="signoff sim crossings/ferdet.toml $$bench --corner $$corner"; \
			[ $$bench = threshold ] && command="$$command --samples 0"; \
			command="$$command -j 1 --out build/crossings/$${bench}_$$corner"; \
			echo "$$command"; \
			$$command || status=1; \
		done; \
	done; exit $${status:-0}
