# majolica-lock
PYTHON ?= python3
CORNER ?= tt
export MPLBACKEND = Agg

.PHONY: all build test lane lane-behavioural signoff channel-plot ring-sweep realign clean

all: build

build:
	$(PYTHON) -m compileall -q model benches tests
	$(PYTHON) -m model.channel --check

test: build
	$(PYTHON) -m pytest -v tests

lane:
	$(PYTHON) benches/lane.py --corner $(CORNER) --folder build/lane/$(CORNER) --plot doc/plots/eye_$(CORNER).png

lane-behavioural:
	$(PYTHON) benches/lane.py --corner tt --folder build/lane/behavioural --behavioural all

signoff:
	signoff run signoff/lane.toml

channel-plot:
	$(PYTHON) -m model.channel --plot doc/plots/channel_loss.png

clean:
	rm -rf build
