# mbatspc build and verification
PYTHON ?= python3
CORNER ?= tt
export PYTHONPATH := $(CURDIR)

.PHONY: all loop osc prescaler divider pump pfd outbuf swaps tables step-cost plots test pytest signoff lock clean

all: loop

# typical lock transient on transistors, with its plot
loop:
	$(PYTHON) benches/loop.py --corner $(CORNER)
	$(PYTHON) -m mbatspc.plot_lock build/run/loop/$(CORNER)/lock.csv doc/plots/lock_$(CORNER).png

osc:
	$(PYTHON) benches/osc.py --corner $(CORNER)
	$(PYTHON) -m mbatspc.plot_tuning build/run/osc/$(CORNER)/tuning.csv doc/plots/tuning_$(CORNER).png

prescaler divider pump pfd:
	$(PYTHON) benches/$@.py --corner $(CORNER)

outbuf:
	$(PYTHON) -m mbatspc.sim benches/outbuf.sp --corner $(CORNER)

# behavioural loop, then one block at a time on transistors
swaps:
	$(PYTHON) -m mbatspc.swaps

tables:
	$(PYTHON) -m mbatspc.tables

step-cost:
	$(PYTHON) -m mbatspc.step_cost

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/mbatspc.toml

# the test command of the README: known-answer tests, then the whole sign-off run
test: pytest signoff

# refresh the locked limits from the shared tree (never in CI)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
