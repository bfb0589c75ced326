# Thimod build and sign-off

PYTHON ?= python3
CONFIG := signoff/thimod.toml
CORNER ?= tt
RUNS := build/runs

.PHONY: all test typical bench signoff crossed lock clean

all: test signoff

# Unit tests of the measurement routines
test:
	$(PYTHON) -m pytest -q tests

# Whole modulator converting a -1 dBFS sine at the typical corner, with its spectrum
typical:
	signoff sim $(CONFIG) sine_full --corner tt
	$(PYTHON) -m thimod.plot spectrum --run build/signoff/thimod.sim.sine_full/spec/sine_full/tt --vdd 1.8 --output doc/plots/spectrum_typical.png

# One bench at one corner while designing, e.g. make bench BENCH=idle CORNER=slow
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Every check at every corner
signoff:
	signoff run $(CONFIG)

# Block benches at the crossed corners, recorded outside CI (about 10 minutes on 3 cores)
crossed:
	$(PYTHON) -m thimod.crossed --output doc/records/crossed_corners.csv

# Copy the locked specification table
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build spec
