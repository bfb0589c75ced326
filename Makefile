# Thimod build and sign-off

PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIG := signoff/thimod.toml
CORNER ?= tt
RUNS := build/runs
TYPICAL_RUN := build/signoff/thimod.sim.sine_full/spec/sine_full/tt

.PHONY: all requirements test typical typical-notice spectrum-plot bench signoff crossed carrier-starts tolerance-record start-sweep mismatch lock clean layout extracted layout-plot \
	decimator decimator-cases decimator-flow

all: test extracted signoff

# Python packages that the scripts and tests import
requirements:
	$(PYTHON) -m pip install --quiet --root-user-action=ignore -r requirements.txt

# Unit tests of the measurement routines
test: requirements
	$(PYTHON) -m pytest -q tests

# Whole modulator converting a -1 dBFS sine at the typical corner, with its spectrum
# signoff sim prints nothing until ngspice ends, so the elapsed time is printed once a minute.
typical: typical-notice requirements extracted
	@minutes=0; ( while sleep 60; do minutes=$$((minutes + 1)); \
		echo "make typical: $$minutes min elapsed of about 22, ngspice still running"; done ) & clock=$$!; \
	signoff sim $(CONFIG) sine_full --corner tt; status=$$?; kill $$clock; exit $$status
	$(PYTHON) -m thimod.plot spectrum --run $(TYPICAL_RUN) --output build/plots/spectrum_typical.png

# Committed spectrum plot, redrawn from a sine_full run at tt (make typical, or TYPICAL_RUN=... of a sign-off run)
spectrum-plot: requirements
	@echo "make spectrum-plot: writes the committed file doc/plots/spectrum_typical.png from $(TYPICAL_RUN)"
	$(PYTHON) -m thimod.plot spectrum --run $(TYPICAL_RUN) --output doc/plots/spectrum_typical.png

typical-notice:
	@echo "make typical: a long run. sine_full is 4224 clocks of the whole modulator on transistors at tt,"
	@echo "about 20 to 25 minutes on one quiet core and up to an hour on a busy machine."

# One bench at one corner while designing, e.g. make bench BENCH=idle CORNER=slow
bench: extracted
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Every check at every corner
signoff: extracted
	signoff run $(CONFIG)

# Block benches at the crossed corners, recorded outside CI (about 25 minutes on 4 cores)
crossed: extracted
	$(PYTHON) -m thimod.crossed --jobs 4 --output doc/records/crossed_corners.csv

# Op-amp layout from its klayout.db script
layout:
	mkdir -p build
	$(LAYOUT_PYTHON) layout/thimod_opamp.py build/thimod_opamp.gds

# Extracted op-amp with its parallel fingers merged, for the models configuration
extracted: layout
	signoff extract signoff/opamp.toml thimod_opamp
	$(PYTHON) -m thimod.merge_fingers build/extracted/thimod_opamp.spice build/thimod_opamp_merged.spice

# Picture of the op-amp layout
layout-plot: layout
	klayout -zz -r layout/plot_layout.py -rd gds=build/thimod_opamp.gds -rd png=doc/plots/opamp_layout.png \
		-rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# Idle carrier on transistors over 2000 clocks, in 400-clock windows, from each corner's lowest and highest
# start of the model's start sweep and the starts it found outside 10.5 to 16.0 MHz, at that corner and
# temperature, then six fixed starts at slow, 105 C and fast, -40 C if they fit, at most 30 runs
# (about 3.5 CPU hours, 70 minutes three at a time), recorded with misses
CARRIER_JOBS ?= 3
carrier-starts: extracted
	$(PYTHON) -m thimod.records carrier-starts --jobs $(CARRIER_JOBS) --sweep doc/records/model_start_sweep.csv --fixed-starts --made-by "make carrier-starts"

# Model bench agreement at tt, slow and fast at the default tolerances and at reltol = 1e-4
# (six model runs of 3 to 5 CPU minutes, about 15 minutes two at a time)
TOLERANCE_JOBS ?= 2
tolerance-record: extracted
	$(PYTHON) -m thimod.records tolerance --jobs $(TOLERANCE_JOBS) --made-by "make tolerance-record"

# Mismatch record of the offsets and the idle carrier, one file a corner, the corners at once
# (about 40 minutes on 9 cores), e.g. make mismatch SAMPLES=2 CORNERS=tt
SAMPLES ?= 20
CORNERS ?= tt slow fast
mismatch: extracted
	@echo "mismatch record: $(SAMPLES) samples of three benches at each of $(CORNERS); progress in build/mismatch_CORNER.log"
	for corner in $(CORNERS); do \
		$(PYTHON) -m thimod.mismatch --samples $(SAMPLES) --corners $$corner --cores 3 \
			--work build/mismatch_$$corner --output doc/records/mismatch_$$corner.csv > build/mismatch_$$corner.log 2>&1 & \
	done; \
	wait; \
	for corner in $(CORNERS); do tail -n 3 build/mismatch_$$corner.log; test -s doc/records/mismatch_$$corner.csv || exit 1; done

# Decimator lint, Icarus testbench and reset test
decimator:
	$(PYTHON) -m thimod.decimator_bench

# Decimator through the OpenROAD flow on sky130hd, timed at slow and fast (about 5 to 10 minutes, 2 threads)
decimator-flow:
	$(PYTHON) -m thimod.decimator_flow

# Decimator test bitstreams from the loop model
decimator-cases:
	$(PYTHON) tests/cases/make_decimator_cases.py

# Loop model records at the locked and crossed corners, against a transistor run's figures
# (about 60 CPU minutes, 20 minutes on 4 cores), e.g. after make signoff
TRANSISTOR ?= build/signoff/thimod/spec/values.csv
model-records: extracted
	@echo "model records: the overload bench at tt, then the model bench at seven corners, four at a time"
	signoff sim $(CONFIG) overload --corner tt --samples 0 --out build/overload
	$(PYTHON) -m thimod.model_records --transistor $(TRANSISTOR) --overload-run build/overload/spec/overload/tt/overload.txt \
		--jobs 4 --made-by "make model-records TRANSISTOR=$(TRANSISTOR)"

# Loop model carrier from 1000 random starts with noise at the locked and crossed corners, from the
# model runs of make model-records in START_RUNS (a few minutes), or after running the model bench
# at each corner with START_MODELS=run (about 20 minutes on 2 cores)
START_RUNS ?= build/model_records
start-sweep: $(if $(filter run,$(START_MODELS)),extracted)
	$(PYTHON) -m thimod.start_sweep --runs $(START_RUNS) $(if $(filter run,$(START_MODELS)),--run-models --jobs 2) \
		--made-by "make start-sweep START_RUNS=$(START_RUNS)$(if $(filter run,$(START_MODELS)), START_MODELS=run)"

# Copy the locked specification table
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build spec
