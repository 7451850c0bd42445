PYTHON ?= python3
CONFIG := signoff/ferdet.toml
FRAME_RUNS := build/signoff/ferdet.sim.frame/spec/frame

.PHONY: all setup tables cases channel test frame signoff lock clean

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
frame: setup
	signoff sim $(CONFIG) frame --corner tt; status=$$?; \
	for log in $(FRAME_RUNS)/*/post.log; do \
		[ -f $$log ] && echo "$$(basename $$(dirname $$log)):" && sed 's/^/  /' $$log; \
	done; exit $$status

signoff:
	signoff run $(CONFIG)

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
