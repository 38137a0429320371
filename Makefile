# majolica-lock
PYTHON ?= python3
CORNER ?= tt
export MPLBACKEND = Agg

.PHONY: all build test lane lane-behavioural model logic reset bringup signoff channel-plot ring-sweep realign replica-match crossed-corners clean

all: build

build:
	$(PYTHON) -m compileall -q sim model benches tests
	$(PYTHON) -m model.channel --check

test: build
	$(PYTHON) -m pytest -v tests

lane:
	$(PYTHON) benches/lane.py --corner $(CORNER) --folder build/lane/$(CORNER) --plot doc/plots/eye_$(CORNER).png

model:
	$(PYTHON) benches/model.py --corner $(CORNER) --folder build/model_bench/$(CORNER)

logic:
	$(PYTHON) benches/logic.py --folder build/logic --plot doc/plots/training_trace.png

reset:
	$(PYTHON) benches/reset.py

bringup:
	$(PYTHON) benches/bringup.py --curve tests/cases/ring_curve_tt.toml

lane-behavioural:
	$(PYTHON) benches/lane.py --corner tt --folder build/lane/behavioural --behavioural all

signoff:
	signoff run signoff/lane.toml

ring-sweep:
	$(PYTHON) benches/ring_sweep.py --corner tt
	$(PYTHON) benches/ring_sweep.py --corner ss
	$(PYTHON) benches/ring_sweep.py --corner ff

realign:
	$(PYTHON) benches/realign.py --corner $(CORNER)

replica-match:
	$(PYTHON) benches/replica_match.py --corner $(CORNER)

crossed-corners:
	$(PYTHON) benches/crossed_corners.py --corner all --cores 2

channel-plot:
	$(PYTHON) -m model.channel --plot doc/plots/channel_loss.png

clean:
	rm -rf build
