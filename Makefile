# majolica-lock
PYTHON ?= python3
CORNER ?= tt
STANDARD ?= build/lane/{corner}/lane.out
STANDARD_RUN ?= make lane at tt, ss and ff
export MPLBACKEND = Agg
SHELL = /bin/bash
.SHELLFLAGS = -o pipefail -c

.PHONY: all setup build ami ami-views test lane long-lane lane-losses ctle-codes lane-doubled-wires lane-doubled-untrained wire-table lane-behavioural model logic reset bringup ring-curve signoff channel-plot ring-sweep realign realign-margin replica-match dac-sweep common-mode-sweep phase-step-sweep trim-sweep ring-mismatch lane-mismatch crossed-corners block-diagram bathtub ibis flow clean

all: build

# Check the requirements by their installed metadata, which takes a fraction of a second,
# so that a machine with everything in place runs no pip.
define MISSING_REQUIREMENTS
import importlib.metadata, re
names = [re.split(r"[=<>!~;\[ ]", line.strip())[0] for line in open("requirements.txt")
         if line.strip() and not line.lstrip().startswith("#")]
missing = []
for name in names:
    try:
        importlib.metadata.version(name)
    except importlib.metadata.PackageNotFoundError:
        missing.append(name)
print(" ".join(missing))
endef
export MISSING_REQUIREMENTS

SYSTEM_TOOLS = iverilog g++

setup:
	@missing=""; \
	for tool in $(SYSTEM_TOOLS); do command -v $$tool >/dev/null 2>&1 || missing="$$missing $$tool"; done; \
	if [ -n "$$missing" ]; then \
		echo "setup: installing$$missing with apt-get"; \
		apt-get update -qq && apt-get install -y -qq $$missing; \
	fi
	@missing=$$($(PYTHON) -c "$$MISSING_REQUIREMENTS") || exit 1; \
	if [ -n "$$missing" ]; then \
		echo "setup: $$missing missing from $(PYTHON), installing requirements.txt with pip"; \
		$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt; \
	fi

AMI_SOURCES = $(wildcard ami/*.cpp)
AMI_HEADERS = $(wildcard ami/*.h) views/majolica_lock_rx_ctle.hpp
AMI_LIBRARY = views/majolica_lock_rx_x86_64.so
AMI_FLAGS = -O2 -fPIC -shared -std=c++17 -Wall -Wextra

build: setup ami
	$(PYTHON) -m compileall -q sim model benches tests views
	$(PYTHON) -m model.channel --check

ami: $(AMI_LIBRARY)

$(AMI_LIBRARY): $(AMI_SOURCES) $(AMI_HEADERS) | setup
	g++ $(AMI_FLAGS) -Iami -Iviews -o $@ $(AMI_SOURCES)

ami-views:
	$(PYTHON) benches/ami_views.py --folder build/ami_views $(if $(CORES),--cores $(CORES))

ctle-codes: setup
	$(PYTHON) benches/ctle_codes.py --folder build/ctle_codes $(if $(CORES),--workers $(CORES))

test: build
	$(PYTHON) -m pytest -v tests

lane: setup ami
	mkdir -p build/lane/$(CORNER)
	$(PYTHON) benches/lane.py --corner $(CORNER) --folder build/lane/$(CORNER) --plot doc/plots/eye_$(CORNER).png \
		| tee build/lane/$(CORNER)/lane.out

long-lane: setup ami
	mkdir -p build/long_lane/$(CORNER)
	$(PYTHON) benches/lane.py --corner $(CORNER) --channel long --folder build/long_lane/$(CORNER) \
		--plot doc/plots/eye_long_$(CORNER).png | tee build/long_lane/$(CORNER)/lane.out

# The trace scaled to losses between the two channels, each at the datasheet's boost code
LOSSES ?= 10 13
lane-losses: setup ami
	status=0; \
	for loss in $(LOSSES); do \
		mkdir -p build/lane_loss/$$loss; \
		$(PYTHON) benches/lane.py --corner tt --loss $$loss --folder build/lane_loss/$$loss \
			| tee build/lane_loss/$$loss/lane.out || { echo "lane-losses: the lane at $$loss dB failed"; status=1; }; \
	done; \
	exit $$status

lane-doubled-wires: setup ami
	mkdir -p build/lane_doubled/$(CORNER)
	$(PYTHON) benches/lane.py --corner $(CORNER) --clock-wire-cap 0.3 --folder build/lane_doubled/$(CORNER) \
		| tee build/lane_doubled/$(CORNER)/lane.out

lane-doubled-untrained: setup ami
	mkdir -p build/lane_doubled_untrained/$(CORNER)
	$(PYTHON) benches/lane.py --corner $(CORNER) --clock-wire-cap 0.3 --trim 16 \
		--folder build/lane_doubled_untrained/$(CORNER) | tee build/lane_doubled_untrained/$(CORNER)/lane.out

wire-table:
	$(PYTHON) benches/wire_loads.py --standard "$(STANDARD)" \
		--untrained build/lane_doubled_untrained/{corner}/lane.out --doubled build/lane_doubled/{corner}/lane.out \
		--standard-run "$(STANDARD_RUN)" --untrained-run "make lane-doubled-untrained at tt, ss and ff" \
		--doubled-run "make lane-doubled-wires at tt, ss and ff"

model: setup
	$(PYTHON) benches/model.py --corner $(CORNER) --folder build/model_bench/$(CORNER)

logic: setup
	$(PYTHON) benches/logic.py --folder build/logic --plot doc/plots/training_trace.png

reset: setup
	$(PYTHON) benches/reset.py

bringup: setup
	$(PYTHON) benches/bringup.py --curve tests/cases/ring_curve_tt.toml

ring-curve: setup
	$(PYTHON) benches/ring_curve.py --corner tt --folder build/ring_curve/tt

lane-behavioural:
	$(PYTHON) benches/lane.py --corner tt --folder build/lane/behavioural --behavioural all

signoff:
	signoff run signoff/lane.toml

# Phase trim over its 32 codes (CORNER=tt, ss, ff or all; WIRE=0.15 or 0.30). The page and plot are
# written once the folder holds all six results.
WIRE ?= 0.15
trim-sweep: setup
	$(PYTHON) benches/trim_sweep.py --corner $(CORNER) --wire $(WIRE) --folder build/trim_sweep \
		--doc doc/trim.md --plot doc/plots/trim_sweep.png

ring-sweep:
	$(PYTHON) benches/ring_sweep.py --corner tt
	$(PYTHON) benches/ring_sweep.py --corner ss
	$(PYTHON) benches/ring_sweep.py --corner ff

realign:
	$(PYTHON) benches/realign.py --corner $(CORNER)

replica-match:
	$(PYTHON) benches/replica_match.py --corner $(CORNER)

dac-sweep:
	$(PYTHON) benches/dac.py --corner $(CORNER)

common-mode-sweep:
	$(PYTHON) benches/common_mode.py --corners ss,tt,ff --doc doc/common_mode.md

phase-step-sweep:
	$(PYTHON) benches/phase_step.py --corner $(CORNER) $(if $(CODE),--code $(CODE)) $(if $(FINE),--fine)

ring-mismatch:
	mkdir -p build/ring_mismatch/$(CORNER)
	$(PYTHON) benches/ring_mismatch.py --corner $(CORNER) --folder build/ring_mismatch/$(CORNER) \
		| tee build/ring_mismatch/$(CORNER)/ring_mismatch.out

# The whole lane on mismatch seeds, each at the code from a ring-mismatch log of the same corner.
# TRIM skips the block measurements and the phase loop that train the corner's trim, and TRIM_NOTE
# says on the page where that trim comes from. LOG_NOTE says which cells the log ran on.
SEEDS ?= 1-8
MISMATCH_LOG ?= build/ring_mismatch/$(CORNER)/ring_mismatch.out
LANE_MISMATCH_DIR ?= build/lane_mismatch/$(CORNER)
lane-mismatch: setup
	mkdir -p $(LANE_MISMATCH_DIR)
	$(PYTHON) benches/lane_mismatch.py --corner $(CORNER) --log $(MISMATCH_LOG) --seeds "$(SEEDS)" \
		$(if $(TRIM),--trim $(TRIM)) $(if $(TRIM_NOTE),--trim-note "$(TRIM_NOTE)") $(if $(LOG_NOTE),--log-note "$(LOG_NOTE)") \
		$(if $(CORES),--cores $(CORES)) \
		--folder $(LANE_MISMATCH_DIR) \
		--doc doc/lane_mismatch.md --command "make lane-mismatch CORNER=$(CORNER)$(if $(TRIM), TRIM=$(TRIM))" \
		| tee $(LANE_MISMATCH_DIR)/lane_mismatch.out

# Each seed's code comes from the mismatch bench's output at the same corner
realign-margin: setup
	mkdir -p build/realign_margin/$(CORNER)
	$(PYTHON) benches/realign_margin.py --corner $(CORNER) --codes $(MISMATCH_LOG) \
		--folder build/realign_margin/$(CORNER) $(if $(CORES),--cores $(CORES)) | tee build/realign_margin/$(CORNER).out

crossed-corners:
	$(PYTHON) benches/crossed_corners.py --corner all --cores 2

block-diagram:
	$(PYTHON) doc/plots/block_diagram.py

# RUN is one model bench folder, for example build/signoff/lane/spec/model/tt
bathtub:
	$(PYTHON) doc/plots/bathtub.py $(RUN) --corner $(CORNER)

ibis:
	mkdir -p build/ibis
	$(PYTHON) benches/ibis.py --corners tt,ss,ff --folder build/ibis | tee build/ibis/ibis.out
	$(PYTHON) views/ibis_gen.py --runs build/ibis/ibis_runs.json

flow:
	mkdir -p build/flow/run
	$(PYTHON) benches/flow.py --folder build/flow/run --plot doc/plots/routed_logic.png \
		| tee build/flow/run/flow.out

channel-plot:
	$(PYTHON) -m model.channel --plot doc/plots/channel_loss.png

clean:
	rm -rf build
