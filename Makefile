CONFIG := signoff/schram.toml
CORNER ?= tt
ITRIM_CODE ?= 15
BENCH ?= loop
PYTHON ?= python3
PYTHON_EXE ?= python3
LOOP_RUN := build/signoff/schram.sim.loop/spec/loop/$(CORNER)

.PHONY: setup test layout layout-plot loop tight-loop long-loop itrim-step bench signoff presets plots dev clean

# python packages at the versions CI uses, and the simulators the benches call
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@command -v iverilog >/dev/null || { apt-get update -qq && apt-get install -y -qq iverilog; }
	@for tool in ngspice signoff; do command -v $$tool >/dev/null || { echo "$$tool is not installed" >&2; exit 1; }; done

test: setup
	$(PYTHON) -m pytest -q tests

# the detector's drawing, from circuits/detector.spice; PYTHON_EXE must have the klayout module
layout:
	$(PYTHON_EXE) layout/detector.py

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/detector.gds doc/plots/detector_layout.png --width 900

loop: setup
	signoff sim $(CONFIG) loop --corner $(CORNER)

# the loop once more at reltol 1e-4 and 50 points a ring cycle, from the same start as the last make loop
tight-loop:
	$(PYTHON) dev/tight_loop.py $(LOOP_RUN) --folder build/dev/tight_$(CORNER)

# the same for 3 us, to see whether the phase error keeps falling or holds a pattern
long-loop:
	mkdir -p build/dev
	$(PYTHON) dev/tight_loop.py $(LOOP_RUN) --folder build/dev/long_$(CORNER) --run 3e-6 > build/dev/long_$(CORNER).log; \
	status=$$?; cat build/dev/long_$(CORNER).log; exit $$status

itrim-step:
	$(PYTHON) dev/itrim_step.py $(LOOP_RUN) --folder build/dev/itrim_$(CORNER) --code $(ITRIM_CODE)

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

tuning bank nonoverlap divider bias ringstart gm:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

presets:
	$(PYTHON) -m schram.presets

plots:
	$(PYTHON) -m schram.plot_lock $(LOOP_RUN)/loop.raw doc/plots/lock_$(CORNER).png --title "closed loop at $(CORNER), /8, 800 MHz (schematic)"

dev:
	mkdir -p build/dev
	cd build/dev && ngspice -b ../../dev/loop_behavioural.sp > loop_behavioural.log
	$(PYTHON) -m schram.plot_lock build/dev/loop_behavioural.raw build/dev/loop_behavioural.png --standalone --title "closed loop, behavioural development deck"

clean:
	rm -rf build
