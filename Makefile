# ---------------------------------------------------------------------------
# Makefile : Gabrix simulation, tests and sign-off
# ---------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/gabrix.toml
CORE    := signoff/gabrix_core.toml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
RUN_DIR := build/signoff/gabrix.sim.startup/spec/startup/tt

.PHONY: run test pytest signoff layout layout-png plots crossings startup-mismatch \
        startup-mismatch-slow clean

run:
	signoff sim $(CONFIG) startup --corner tt
	PYTHONPATH=. $(PYTHON) benches/plot_phases.py $(RUN_DIR)/startup.dat build/gabrix_phases.png

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run $(CONFIG)
	signoff run $(CORE)

# ---------------------------------------------------------------------------
# Core layout, written into build/layout
# ---------------------------------------------------------------------------
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gabrix_core.tcl < /dev/null

layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/gabrix_core.gds doc/gabrix_core_layout.png

# ---------------------------------------------------------------------------
# Datasheet plots, from the runs of the last sign-off of signoff/gabrix.toml
# ---------------------------------------------------------------------------
SPEC := build/signoff/gabrix/spec

plots:
	PYTHONPATH=. $(PYTHON) benches/plot_trim.py $(SPEC)/trim doc/gabrix_trim.png
	PYTHONPATH=. $(PYTHON) benches/plot_startup.py $(SPEC)/startup/tt/startup.dat doc/gabrix_startup.png
	PYTHONPATH=. $(PYTHON) benches/plot_phases.py $(SPEC)/startup/tt/startup.dat doc/gabrix_phases.png

# ---------------------------------------------------------------------------
# Sweeps outside CI, results recorded in doc/design_notes.rst
# ---------------------------------------------------------------------------
CROSSINGS := ss_cold_high,ff_hot_low,ss_hot_fast_passives,ff_cold_slow_passives
SKEWED    := sf_typ,fs_typ,sf_hot_low,fs_hot_low,sf_cold_high,fs_cold_high
RELEASES  := 26.000,26.035,26.070,26.105,26.140,26.175,26.210,26.245

# The core runs from a bench clock 1.15 times the top ring frequency: 3.6 GHz
# where the trim reaches it, the top code where slow or skewed silicon meets
# the low supply (trim at those crossings).
REACHED   := ss_cold_high,ff_hot_low,ff_cold_slow_passives,sf_typ,fs_typ,sf_cold_high,fs_cold_high

crossings:
	signoff sim sweeps/crossings.toml bias_release ring_sweep restorer \
	    --corner $(CROSSINGS),$(SKEWED) --out build/crossings -j 2
	signoff sim sweeps/crossings.toml core --corner $(REACHED) \
	    --at clock_ghz=4.14 --out build/crossings_core_reached -j 2
	signoff sim sweeps/crossings.toml core --corner ss_hot_fast_passives \
	    --at clock_ghz=3.22 --out build/crossings_core_slow
	signoff sim sweeps/crossings.toml core --corner sf_hot_low,fs_hot_low \
	    --at clock_ghz=3.8 --out build/crossings_core_skewed -j 2

startup-mismatch:
	signoff sim sweeps/startup_mismatch.toml startup --corner tt --samples 20 \
	    --out build/startup_mismatch
	signoff sim $(CONFIG) startup --corner tt --at release_ns=$(RELEASES) \
	    --out build/startup_release

# The slow corners at the top code, the fastest clock that the register
# sees there.
startup-mismatch-slow:
	signoff sim sweeps/startup_mismatch_slow.toml startup --corner ss_cold,ss_hot \
	    --out build/startup_mismatch_slow -j 4

clean:
	rm -rf build
