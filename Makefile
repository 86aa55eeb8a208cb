# azo-reflect-lna

SIGNOFF ?= signoff
CONFIG  := signoff/azo.toml
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
SIM      = $(SIGNOFF) sim $(CONFIG)
BUILD   := build/signoff

.PHONY: setup typ test pytest signoff corners crossings mc core model logic datasheet clean

# Install the calibration command and its test runner in a virtual environment
# under build/, because the system Python may be externally managed.
setup: $(PYTHON)
	$(PYTHON) -m pip install --quiet -e ".[test]"

$(PYTHON):
	python3 -m venv $(VENV)

# Whole IP at typical: small-signal and noise, supply current, settling, supply
# rejection, the fifteen loads through the calibration, and the sequenced readout
typ:
	mkdir -p runs/tt
	$(SIM) rf --corner tt | tee runs/tt/rf.txt
	$(SIM) idd --corner tt | tee runs/tt/idd.txt
	$(SIM) settle --corner tt | tee runs/tt/settle.txt
	$(SIM) psrr --corner tt | tee runs/tt/psrr.txt
	$(SIM) gamma --corner tt | tee runs/tt/gamma.txt
	cp $(BUILD)/azo.sim.gamma/spec/gamma/tt/cal.csv $(BUILD)/azo.sim.gamma/spec/gamma/tt/test9.csv runs/tt/
	$(SIM) main --corner tt | tee runs/tt/main.txt
	$(PYTHON) -m azo_reflect cal --loads bench/cal6.csv --det runs/tt/cal.csv --out runs/tt/cal.json
	$(PYTHON) -m azo_reflect gamma --cal runs/tt/cal.json --det runs/tt/test9.csv --loads bench/test9.csv

# Unit tests, then every check of every configuration
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# Every bench at the four locked corners, with the table of what each printed
corners:
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	python3 doc/results.py build/signoff/azo --out doc/corners.rst --title "Results at the corners" \
	  --source "Every figure that each bench printed in the last make corners run (signoff run signoff/azo.toml), on the schematic." \
	  && exit $$status

# Shortest bench of each block at the crossings of the specification's ranges, outside CI
CROSSINGS := crossings/azo_crossings.toml
CROSSING_CORNERS := smos_fhbt_cold fast_hot_low fpass_sdev spass_fdev
crossings:
	rm -rf build/crossings
	@for corner in $(CROSSING_CORNERS); do \
	  for bench in rf settle psrr; do \
	    $(SIGNOFF) sim $(CROSSINGS) $$bench --corner $$corner --samples 0; \
	    mkdir -p build/crossings/spec/$$bench; \
	    cp -r build/signoff/azo_crossings.sim.$$bench/spec/$$bench/$$corner build/crossings/spec/$$bench/; \
	  done; \
	done
	python3 doc/results.py build/crossings --out doc/crossings.rst --title "Results at the crossings" \
	  --source "Every figure that rf, settle and psrr printed at the crossings (make crossings, signoff sim crossings/azo_crossings.toml), on the schematic, without mismatch."

# Parts that are not built yet; each is listed in signoff/pending
mc core model logic datasheet:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

clean:
	rm -rf build runs
