PYTHON ?= python3
CONFIG := signoff/ferdet.toml

.PHONY: all tables cases channel test frame signoff lock clean

all: tables cases channel

tables:
	$(PYTHON) sizing/sweep.py --out build/sizing

cases:
	$(PYTHON) tests/cases/make_frames.py

channel:
	$(PYTHON) benches/channel.py

test:
	$(PYTHON) -m pytest -q tests

frame:
	signoff sim $(CONFIG) frame --corner tt

signoff:
	signoff run $(CONFIG)

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
