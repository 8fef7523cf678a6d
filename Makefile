PYTHON ?= python3
CORNER ?= tt
REFERENCE ?= 500e6
BUILD := build
CONFIG := signoff/sumilo.toml

.PHONY: all deps build unit signoff test loop ring bias logic model spacing refstop params clean plots

all: build

deps: $(BUILD)/.deps

$(BUILD)/.deps: requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

build: deps
	bash rtl/cosim/build.sh $(BUILD)/cosim

unit: build
	$(PYTHON) -m pytest -q tests
	bash tests/rtl/run.sh $(BUILD)/rtl_tests

# signoff's own exit code carries the verdict: 0 for PASS and OPEN, 1 for FAIL, 2 for ERROR.
# Every ngspice run of every bench holds one of 8 slot locks in SUMILO_SLOTS, so 8 benches at once, each with
# its own pool, still run 8 ngspice processes on the 8 cores (more than that once made the same benches 2.2
# times slower). The folder is absolute because signoff runs each planted fault in a copy of the project.
SIGNOFF_JOBS := 8
export SUMILO_SLOTS ?= $(CURDIR)/$(BUILD)/slots
signoff: build
	signoff run -j $(SIGNOFF_JOBS) $(CONFIG); status=$$?; \
	echo "--- signoff/pending ---"; cat signoff/pending; exit $$status

test: unit signoff

# the main job: the closed loop on transistors at one corner, with its figures (REFERENCE=400e6 for the
# lowest reference)
# signoff sim also fails on the rows that the loop bench does not print yet, so its exit status is not the
# verdict. The loop counts as locked only when the bench ran through to its last figure (cpu_min) and
# signoff read locked 1 at the corner.
LOOP_RUN := $(BUILD)/signoff/sumilo.sim.loop/spec
loop: build
	rm -f $(LOOP_RUN)/values.csv $(LOOP_RUN)/loop/$(CORNER)/command.log
	LOOP_REFERENCE=$(REFERENCE) signoff sim $(CONFIG) loop --corner $(CORNER) || \
	  echo "signoff sim exited with $$?; the lock is judged from the bench's own run below"
	@grep -q '^cpu_min = ' $(LOOP_RUN)/loop/$(CORNER)/command.log 2>/dev/null || \
	  { echo "the loop bench did not run to its figures at $(CORNER)"; exit 1; }
	@awk -F, '$$1 == "lock" && $$2 == "$(CORNER)" && $$3 + 0 >= 1 { locked = 1 } END { exit !locked }' \
	  $(LOOP_RUN)/values.csv 2>/dev/null || { echo "loop not locked at $(CORNER)"; exit 1; }
	@echo "loop locked at $(CORNER)"

ring: deps
	signoff sim $(CONFIG) ring --corner $(CORNER)

bias: deps
	signoff sim $(CONFIG) bias --corner $(CORNER)

# the logic in the loop around the model, under Icarus and Verilator
logic: deps
	signoff sim $(CONFIG) logic

# benches outside signoff's own runs: their CPU a corner is over the architecture's table (signoff/sweeps.toml)
SWEEPS := signoff/sweeps.toml
model spacing refstop: deps
	signoff sim $(SWEEPS) $@ --corner $(CORNER)

# the typical parameter file from a model bench run at tt; a missed row still leaves its parameters
PARAMS_RUN := $(BUILD)/signoff/sumilo.sim.model/spec/model/tt/model_params.json
params: deps
	rm -f $(PARAMS_RUN)
	-signoff sim $(SWEEPS) model --corner tt
	$(PYTHON) benches/model_bench.py publish $(PARAMS_RUN) tests/cases/model_params_tt.json "make params"

clean:
	rm -rf $(BUILD)

# datasheet plots from the folders of the last signoff run
RUNS := build/signoff/sumilo/spec
plots: deps
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) benches/lib/plots.py --out doc \
	  --ring $(foreach corner,tt ss ff,$(corner)=$(RUNS)/ring/$(corner)) \
	  --loop $(RUNS)/loop/tt
