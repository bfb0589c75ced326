# Thimod build and sign-off

PYTHON ?= python3
CONFIG := signoff/thimod.toml
CORNER ?= tt
RUNS := build/runs

.PHONY: all test typical bench signoff carrier-starts lock clean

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

# Idle carrier from several starting states at slow and fast, recorded with misses
carrier-starts:
	$(PYTHON) -m thimod.records carrier-starts --jobs 3 --made-by "make carrier-starts"

# Copy the locked specification table
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build spec
