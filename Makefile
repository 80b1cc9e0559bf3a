SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/icefield.toml
CORNER ?= tt

.PHONY: setup check test signoff loop sizing tb whole-settle pending clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

check: setup test signoff

test:
	$(PYTHON) -m pytest -q tests

tb:
	$(MAKE) -C tb

signoff:
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log; \
	status=$${PIPESTATUS[0]}; \
	echo "open items (signoff/pending):"; grep -v '^#' signoff/pending; \
	tail -n 1 build/signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' && exit $$status; exit 1

loop: setup
	signoff sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) doc/plots.py lock build/signoff/icefield.sim.loop

sizing:
	for corner in tt slow fast; do $(PYTHON) sizing/sweep.py --corner $$corner --out sizing/tables; done

whole-settle: setup
	$(PYTHON) benches/whole_settle.py --corner $(CORNER)

clean:
	rm -rf build
