SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/icefield.toml
CONFIGS := signoff/icefield.toml signoff/pfd_pump.toml
CORNER ?= tt

.PHONY: setup check test signoff loop sizing tb logic flow flow-picture cosim whole-settle osc-idac crossings area layout layout-pictures clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# the tests run beside signoff, which shortens the wall time by their two minutes
check: setup cosim
	mkdir -p build
	$(PYTHON) -m pytest -q tests > build/tests.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	wait $$tests; tests_status=$$?; \
	echo "tests:"; cat build/tests.log; \
	[ $$status -eq 0 ] && [ $$tests_status -eq 0 ]

test:
	$(PYTHON) -m pytest -q tests

tb:
	$(MAKE) -C tb

# logic bench around the model and the reset test
logic: setup
	$(PYTHON) tb/logic/run.py

# the logic through the stock OpenROAD flow in build/flow; NUM_CORES sets its threads
NUM_CORES ?= 2
flow:
	$(PYTHON) flow/run.py --out build/flow --cores $(NUM_CORES)

# doc/logic_layout.png from the flow's final picture in build/flow
flow-picture:
	$(PYTHON) -c "from PIL import Image; Image.open('build/flow/reports/ihp-sg13g2/icefield_logic/base/final_all.webp.png').convert('RGB').resize((480, 480), Image.LANCZOS).quantize(colors=64).save('doc/logic_layout.png', optimize=True)"

# logic of the power bench, at the channel that the loop bench locks (N = 14.8)
cosim:
	benches/cosim/build.sh build/cosim -Ploop_cosim.NINT=14 -Ploop_cosim.FRACTION=52429 -Ploop_cosim.GAIN=43185

# both configurations side by side, since the drawn cells' own is small and fills the cores that the
# loop bench leaves idle at the end
signoff: layout
	mkdir -p build
	for config in $(CONFIGS); do \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & \
	done; wait
	status=0; for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; cat $$log; \
	  tail -n 1 $$log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo "open items (signoff/pending):"; grep -v '^#' signoff/pending; exit $$status

loop: setup cosim
	signoff sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) doc/plots.py lock build/signoff/icefield.sim.loop

sizing:
	for corner in tt slow fast; do $(PYTHON) sizing/sweep.py --corner $$corner --out sizing/tables; done

# every block as transistors through the settling run; WHOLE_STOP sets its length in seconds
whole-settle: setup cosim
	signoff sim $(CONFIG) whole_settle --corner $(CORNER)

# oscillator swing and current at each dac code, both modes
osc-idac:
	signoff sim $(CONFIG) osc_idac --corner $(CORNER)

# each block's shortest bench at the four crossing corners, outside CI, two runs at a time; the configuration
# is generated into build/ so that CI, which runs every configuration in signoff/, never picks it up
CROSSING_BENCHES := osc charge_pump dtc mmd bbpd pfd ref_buffer cml2cmos cml_div2 loop_filter bias
CROSSINGS := build/crossings

crossings: layout
	mkdir -p $(CROSSINGS)
	commit=$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with local changes'); \
	corners=$$($(PYTHON) benches/crossings.py --out $(CROSSINGS)/icefield_crossings.toml $(CROSSING_BENCHES)) && \
	signoff validate $(CROSSINGS)/icefield_crossings.toml && \
	{ /usr/bin/time -f "signoff sim: %e s wall, %U s user, %S s system" -o $(CROSSINGS)/time.log \
	    signoff sim $(CROSSINGS)/icefield_crossings.toml $(CROSSING_BENCHES) --corner $$corners -j 2 \
	    --out $(CROSSINGS)/run > $(CROSSINGS)/run.log 2>&1; status=$$?; \
	  { echo "# crossings at $$commit"; \
	    echo; echo "signoff sim exit status $$status"; echo; \
	    cat $(CROSSINGS)/time.log; echo; \
	    echo '```'; cat $(CROSSINGS)/run.log; echo '```'; echo; \
	    cat $(CROSSINGS)/run/spec/table.md || status=1; } > $(CROSSINGS)/summary.md; \
	  cat $(CROSSINGS)/summary.md; exit $$status; }

# the drawn pfd and charge_pump in build/gds, with KLayout's python and the kit's pcells
layout:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE names no python with KLayout's module"; exit 1; }
	$(PYTHON_EXE) -m pip install --quiet gdstk==1.0.2
	$(PYTHON_EXE) layout/pfd_pump.py

# doc/pfd_layout.png and doc/charge_pump_layout.png from the built gds
layout-pictures: layout
	$(PYTHON_EXE) layout/pictures.py

# doc/area_table.rst, the datasheet's area by block, from the netlists and the drawn cells
.PHONY: area
area: layout
	$(PYTHON_EXE) doc/area.py

clean:
	rm -rf build
