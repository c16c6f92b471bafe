# ---------------------------------------------------------------------------
# Makefile : Gabrix simulation, tests and sign-off
# ---------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/gabrix.toml
RUN_DIR := build/signoff/gabrix.sim.startup/spec/startup/tt

.PHONY: run test pytest signoff clean

run:
	signoff sim $(CONFIG) startup --corner tt
	PYTHONPATH=. $(PYTHON) benches/plot_phases.py $(RUN_DIR)/startup.dat build/gabrix_phases.png

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
