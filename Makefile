CONFIG := signoff/schram.toml
CORNER ?= tt
ITRIM_CODE ?= 15
BENCH ?= loop
PYTHON ?= python3
LOOP_RUN := build/signoff/schram.sim.loop/spec/loop/$(CORNER)

.PHONY: test loop tight-loop itrim-step bench signoff presets plots dev crossings clean

test:
	$(PYTHON) -m pytest -q tests

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# the loop once more at reltol 1e-4 and 50 points a ring cycle, from the same start as the last make loop
tight-loop:
	$(PYTHON) dev/tight_loop.py $(LOOP_RUN) --folder build/dev/tight_$(CORNER)

itrim-step:
	$(PYTHON) dev/itrim_step.py $(LOOP_RUN) --folder build/dev/itrim_$(CORNER) --code $(ITRIM_CODE)

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

tuning nonoverlap divider bias ringstart gm:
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
