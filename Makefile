CONFIG := signoff/schram.toml
CORNER ?= tt
ITRIM_CODE ?= 15
BENCH ?= loop
PYTHON ?= python3
LOOP_RUN := build/signoff/schram.sim.loop/spec/loop/$(CORNER)

.PHONY: setup test refbuf-div8 loop tight-loop long-loop itrim-step bench signoff presets plots dev clean

# python packages at the versions CI uses, and the simulators the benches call
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@command -v iverilog >/dev/null || { apt-get update -qq && apt-get install -y -qq iverilog; }
	@for tool in ngspice signoff; do command -v $$tool >/dev/null || { echo "$$tool is not installed" >&2; exit 1; }; done

test: setup
	$(PYTHON) -m pytest -q tests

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

# the refbuf bench's trim search at /8 and 800 MHz instead of /7, on a copy of the committed tree
refbuf-div8:
	rm -rf build/dev/refbuf8 && mkdir -p build/dev/refbuf8
	git archive HEAD | tar -x -C build/dev/refbuf8
	cd build/dev/refbuf8 && sed -i -e 's/^rratio1 ratio1 0 1k/rratio1 vcode ratio1 1k/' -e 's/^rratio0 vcode ratio0 1k/rratio0 ratio0 0 1k/' \
	  -e 's/0.674286n 1.428571n)/0.585n 1.25n)/' benches/refbuf_blocks.inc && \
	  grep -q 'rratio1 vcode ratio1' benches/refbuf_blocks.inc && grep -c '0.585n 1.25n)' benches/refbuf_blocks.inc | grep -q 2 && \
	  signoff sim signoff/schram.toml refbuf --corner $(CORNER) --samples 0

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
