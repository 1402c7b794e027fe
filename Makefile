# haglane build and test targets

PYTHON ?= python3
CORNER ?= tt
RUNS ?= build/runs
JOBS ?= 2

.PHONY: all channel lane model logic flow doubled crossed crossed-rows clock-walk test unit signoff clean

# plain make is the whole sign-off, as CI runs it
all: test

# regenerate the interposer model from its RLGC values
channel: channel/channel.sp

channel/channel.sp: channel/generate.py
	$(PYTHON) channel/generate.py

# block measurements, training on the model and the contour at one corner, outside the sign-off
model:
	$(PYTHON) -m haglane.bench model --corner $(CORNER) --dir $(RUNS)/model-$(CORNER)

# the same, then the whole transistor lane at the trained codes
lane:
	$(PYTHON) -m haglane.bench lane --corner $(CORNER) --dir $(RUNS)/lane-$(CORNER)

# the training cases on the model and the reset test, in Icarus
logic:
	$(PYTHON) tb/logic_bench.py --dir $(RUNS)/logic

# the logic through the OpenROAD flow, routed and timed at the slow and fast corners
flow:
	$(PYTHON) -m haglane.flow --dir $(RUNS)

# one leaf block's testbench at one corner, figures only (make block BLOCK=dlatch CORNER=ss)
# The bench names its cells on a "* cells:" line, and BLOCKS moves the run folder from build/blocks.
.PHONY: block
block: BLOCKS ?= build/blocks
block:
	@test -n "$(BLOCK)" || { echo "set BLOCK, for example make block BLOCK=dlatch"; exit 1; }
	@test -f benches/$(BLOCK).sp || { echo "no testbench benches/$(BLOCK).sp"; exit 1; }
	@grep -q '^\* cells:' benches/$(BLOCK).sp || { echo "benches/$(BLOCK).sp names no cells"; exit 1; }
	@mkdir -p $(BLOCKS)
	@echo "running benches/$(BLOCK).sp at $(CORNER) in $(BLOCKS)/$(BLOCK)-$(CORNER)"
	@$(PYTHON) -m haglane.spice benches/$(BLOCK).sp --corner $(CORNER) --dir $(BLOCKS)/$(BLOCK)-$(CORNER) \
		--cells $$(sed -n 's/^\* cells://p' benches/$(BLOCK).sp) > $(BLOCKS)/$(BLOCK)-$(CORNER).values
	@grep -E '^[A-Za-z_][A-Za-z0-9_]*\.[A-Za-z0-9_.]+ = ' $(BLOCKS)/$(BLOCK)-$(CORNER).values

# every transistor bench at tt, ss and ff with wire loads doubled; records in runs/doubled
doubled:
	$(PYTHON) runs/doubled.py --jobs $(JOBS)

# every block testbench at the crossed corners; records in runs/crossed
crossed:
	bash runs/crossed.sh $(RUNS)/crossed $(JOBS)

# the lane, offset, deskew and crosstalk benches at the crossed corners; records in runs/crossed
crossed-rows:
	bash runs/crossed_rows.sh $(RUNS)/crossed_rows $(JOBS)

# the deskew code walk behind the worst receiver samples at tt, ss and ff; records in runs/clock_walk
# CENTRING=reset holds clock_vref at its reset code, CENTRING=detector where the duty walk stops.
CENTRING ?= detector
clock-walk:
	bash runs/clock_walk.sh $(RUNS)/clock_walk $(CENTRING)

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
