# Thimod build and sign-off

PYTHON ?= python3
CONFIG := signoff/thimod.toml
CORNER ?= tt
RUNS := build/runs

.PHONY: all test typical bench signoff mismatch lock clean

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

# Mismatch record of the offsets and the idle carrier, e.g. make mismatch SAMPLES=2 CORNERS=tt
SAMPLES ?= 20
CORNERS ?= tt,slow,fast
RECORD ?= doc/records/mismatch.csv
mismatch:
	$(PYTHON) -m thimod.records mismatch --samples $(SAMPLES) --corners $(CORNERS) --output $(RECORD)

# Copy the locked specification table
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build spec
