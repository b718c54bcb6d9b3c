# mbatspc build and verification
PYTHON ?= python3
CORNER ?= tt
RATIO ?= 18
PLOTS ?= build/plots
LOCK_PLOT ?= $(PLOTS)/model_lock_$(CORNER)_n$(RATIO).png
DOC_PLOTS ?= osc loop model-lock noise flow
export PYTHONPATH := $(CURDIR)

.PHONY: all model-lock loop osc prescaler divider pump pfd bias_noise outbuf model logic rtl-check swaps tables \
	step-cost margins lockc agree mismatch noise crossings doc-plots flow prescaler-compare datasheet \
	test test-tools pytest signoff lock clean

all: model-lock

# lock from reset on the model fitted at the corner, its verdict and its plot, all under build/
model-lock:
	$(PYTHON) benches/model.py --corner $(CORNER) --lock-plot --ratio $(RATIO) --plot $(LOCK_PLOT)

# typical lock transient on transistors, with its plot
loop:
	$(PYTHON) benches/loop.py --corner $(CORNER)
	mkdir -p $(PLOTS)
	$(PYTHON) -m mbatspc.plot_lock build/run/loop/$(CORNER)/lock.csv $(PLOTS)/lock_$(CORNER).png

osc:
	$(PYTHON) benches/osc.py --corner $(CORNER)
	mkdir -p $(PLOTS)
	$(PYTHON) -m mbatspc.plot_tuning build/run/osc/$(CORNER)/tuning.csv $(PLOTS)/tuning_$(CORNER).png

# the datasheet's plots of these runs at tt, made again into doc/plots (about an hour),
# or some of them: make doc-plots DOC_PLOTS=model-lock
doc-plots:
	$(MAKE) $(DOC_PLOTS) CORNER=tt RATIO=18 PLOTS=doc/plots LOCK_PLOT=doc/plots/model_lock_tt.png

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
	$(PYTHON) -m mbatspc.noise --corner $(CORNER) --plot $(PLOTS)/phase_noise_$(CORNER).png

# each block's shortest bench at the crossings of the corners (about an hour; never in CI)
crossings:
	$(PYTHON) -m mbatspc.crossings --jobs 2

# every transistor row at wire = 1 beside wire = 2, into doc/margins.rst (hours; never in CI)
margins:
	$(PYTHON) -m mbatspc.margins --jobs 4

# the controller through the stock OpenROAD flow at the slow and fast corners, with its picture
flow:
	$(PYTHON) benches/flow.py --plot $(PLOTS)/controller.png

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
test: test-tools pytest rtl-check signoff

test-tools:
	bash .ci/install --check test

# refresh the locked limits from the shared tree (never in CI)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
