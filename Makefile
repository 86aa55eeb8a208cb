# azo-reflect-lna

SIGNOFF ?= signoff
CONFIG  := signoff/azo.toml
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
SIM      = $(SIGNOFF) sim $(CONFIG)
BUILD   := build/signoff

.PHONY: setup typ test pytest signoff corners crossings mc transfer core model logic datasheet clean

GDS := build/gds/switch_core.gds build/gds/det_core.gds
EXTRACTED := build/extracted/switch_core.reduced.spice build/extracted/det_core.reduced.spice

# Install the calibration command and its test runner in a virtual environment
# under build/, because the system Python may be externally managed.
setup: $(PYTHON)
	$(PYTHON) -m pip install --quiet -e ".[test]"

$(PYTHON):
	python3 -m venv $(VENV)

# Whole IP at typical: small-signal and noise, supply current, settling, supply
# rejection, the fifteen loads through the calibration, and the sequenced readout
typ: $(EXTRACTED)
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

signoff: $(EXTRACTED)
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# Every bench at the four locked corners, with the table of what each printed
corners: $(EXTRACTED)
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	python3 doc/results.py build/signoff/azo --out doc/corners.rst --title "Results at the corners" \
	  --source "Every figure that each bench printed in the last make corners run (signoff run signoff/azo.toml), on the schematic with the extracted switch and detector cores." \
	  && exit $$status

# Shortest bench of each block at the crossings of the specification's ranges, outside CI
CROSSINGS := crossings/azo_crossings.toml
CROSSING_CORNERS := smos_fhbt_cold fast_hot_low fpass_sdev spass_fdev
crossings: $(EXTRACTED)
	rm -rf build/crossings
	@for corner in $(CROSSING_CORNERS); do \
	  for bench in rf settle psrr; do \
	    $(SIGNOFF) sim $(CROSSINGS) $$bench --corner $$corner --samples 0; \
	    mkdir -p build/crossings/spec/$$bench; \
	    cp -r build/signoff/azo_crossings.sim.$$bench/spec/$$bench/$$corner build/crossings/spec/$$bench/; \
	  done; \
	done
	python3 doc/results.py build/crossings --out doc/crossings.rst --title "Results at the crossings" \
	  --source "Every figure that rf, settle and psrr printed at the crossings (make crossings, signoff sim crossings/azo_crossings.toml), on the schematic with the extracted switch and detector cores, without mismatch."

# Switch and detector cores, drawn from the kit's cells
$(GDS) &: layout/core.py
	klayout -b -r layout/core.py

# Extract them, and join each drawn device's fingers again
$(EXTRACTED) &: $(GDS) layout/reduce.py
	$(SIGNOFF) extract signoff/core.toml switch_core det_core
	for cell in switch_core det_core; do \
	  python3 layout/reduce.py build/extracted/$$cell.spice --out build/extracted/$$cell.reduced.spice || exit 1; \
	done

# Draw the cores, check and extract them, and rerun every bench on them
core: $(EXTRACTED)
	$(SIGNOFF) run signoff/core.toml
	$(MAKE) corners

# Mismatch at every corner: psrr at 10 MHz and 1 MHz, gamma, and main on two psrr seeds,
# outside CI; the table goes to doc/mc.rst (MC_ARGS="--corners tt" narrows it)
MC_ARGS ?=
mc: $(EXTRACTED)
	python3 mc/mc.py $(MC_ARGS)

# tt's calibration carried to mismatch samples, process, temperature and supply, with
# the model's sweep beside it, outside CI; the tables go to doc/transfer.rst
# (TRANSFER_ARGS=--resume reads the runs that ended earlier)
TRANSFER_ARGS ?=
transfer: $(EXTRACTED)
	python3 transfer/transfer.py $(TRANSFER_ARGS)

# Model records at the four corners, outside CI: the bench's block runs give the
# parameters, and model/records.py writes doc/model.rst from them
MODEL_CORNERS := tt slow_hot slow_cold fast_cold
model: $(EXTRACTED)
	rm -rf build/model
	@for corner in $(MODEL_CORNERS); do \
	  $(SIM) model --corner $$corner || exit 1; \
	  mkdir -p build/model; \
	  cp -r build/signoff/azo.sim.model/spec/model/$$corner build/model/; \
	done
	python3 model/records.py build/model --out doc/model.rst \
	  --source "These records come from make model on commit $$(git rev-parse --short HEAD). The Gamma errors come from the model alone, with parameters from the model bench's block runs at each corner on the schematic with the extracted switch and detector cores. The detector linearity is those block runs' own sweep, and the transistors' CPU is the same bench's fifteen-load run."

# Sequencer: self-checking testbench and reset test, then the OpenROAD flow
logic:
	$(SIM) logic
	$(SIM) flow

# Parts that are not built yet; each is listed in signoff/pending
datasheet:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

clean:
	rm -rf build runs
