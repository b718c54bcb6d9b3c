# mbatspc build and verification
PYTHON ?= python3
CORNER ?= tt
export PYTHONPATH := $(CURDIR)

.PHONY: all model-lock loop osc prescaler divider pump pfd bias_noise outbuf model logic rtl-check swaps tables \
	step-cost margins lockc agree mismatch noise crossings plots flow prescaler-compare datasheet \
	test pytest signoff lock clean

all: model-lock

# lock from reset on the model at tt: calibration, band search and lock, with its plot
model-lock:
	$(PYTHON) benches/model.py --corner $(CORNER) --lock-plot

# typical lock transient on transistors, with its plot
loop:
	$(PYTHON) benches/loop.py --corner $(CORNER)
	$(PYTHON) -m mbatspc.plot_lock build/run/loop/$(CORNER)/lock.csv doc/plots/lock_$(CORNER).png

osc:
	$(PYTHON) benches/osc.py --corner $(CORNER)
	$(PYTHON) -m mbatspc.plot_tuning build/run/osc/$(CORNER)/tuning.csv doc/plots/tuning_$(CORNER).png

prescaler divider pump pfd bias_noise model:
	$(PYTHON) benches/$@.py --corner $(CORNER)

# control logic: lint, synthesis and the reset test, then the bench around the model
rtl-check:
	bash tests/rtl/run_checks.sh

logic:
	$(PYTHON) benches/logic.py

outbuf:
	$(PYTHON) -m mbatspc.sim benches/outbuf.sp --corner $(CORNER)

# behavioural loop, then one block at a time on transistors
swaps:
	$(PYTHON) -m mbatspc.swaps

tables:
	$(PYTHON) -m mbatspc.tables

step-cost:
	$(PYTHON) -m mbatspc.step_cost

# split lock and agreement with the transistor top, one corner (about 25 minutes each)
lockc agree:
	$(PYTHON) benches/$@.py --corner $(CORNER)

# PFD and pump with mismatch over the fixed seeds: static phase and reference spur
mismatch:
	$(PYTHON) -m mbatspc.mismatch --corner $(CORNER) --jobs 2

# the jitter estimate at 4.5 GHz by source, with its plot
noise:
	$(PYTHON) -m mbatspc.noise --corner $(CORNER)

# each block's shortest bench at the crossings of the corners (about an hour; never in CI)
crossings:
	$(PYTHON) -m mbatspc.crossings --jobs 2

# every transistor row at wire = 1 beside wire = 2, into doc/margins.rst (hours; never in CI)
margins:
	$(PYTHON) -m mbatspc.margins --jobs 4

# the controller through the stock OpenROAD flow at the slow and fast corners, with its picture
flow:
	$(PYTHON) benches/flow.py

# the merged prescaler against the gated-feedback reference on the prescaler bench, every corner
prescaler-compare:
	$(PYTHON) benches/prescaler_compare.py --corners tt ss ff

# doc/datasheet.rst from a signoff run's folder: make datasheet RUN_DIR=... RUN_NAME="..."
RUN_DIR ?= build/signoff/mbatspc
datasheet:
	$(PYTHON) -m mbatspc.datasheet $(RUN_DIR) --run-name "$(RUN_NAME)"

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/mbatspc.toml

# the test command of the README: known-answer tests, the logic checks, then the whole sign-off run
test: pytest rtl-check signoff

# refresh the locked limits from the shared tree (never in CI)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
