# haglane build and test targets

PYTHON ?= python3
CORNER ?= tt
RUNS ?= build/runs

.PHONY: all channel lane test unit signoff clean

all: channel test

# regenerate the interposer model from its RLGC values
channel: channel/channel.sp

channel/channel.sp: channel/generate.py
	$(PYTHON) channel/generate.py

# the whole transistor lane at one corner, outside the sign-off
lane:
	$(PYTHON) -m haglane.lane --corner $(CORNER) --dir $(RUNS)/lane-$(CORNER)

# unit tests of the measurements, the channel and the lane's own checks
unit:
	$(PYTHON) -m pytest -q tests

# the sign-off, whole; its last line is the verdict
signoff:
	signoff run signoff/haglane.toml

# everything that CI runs
test: unit signoff
	@echo "open items in signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending

clean:
	rm -rf build
