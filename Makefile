# azo-reflect-lna

SIGNOFF ?= signoff
CONFIG  := signoff/azo.toml
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
SIM      = $(SIGNOFF) sim $(CONFIG)
BUILD   := build/signoff

.PHONY: setup typ test pytest signoff corners crossings coils mc transfer meter core model logic datasheet characterised decompose clean

GDS := build/gds/switch_core.gds build/gds/det_core.gds
EXTRACTED := build/extracted/switch_core.reduced.spice build/extracted/det_core.reduced.spice

# Install the calibration command, its test runner and the datasheet's plotting
# packages in a virtual environment under build/, because the system Python may be
# externally managed.
setup: $(PYTHON)
	$(PYTHON) -m pip install --quiet -e ".[test,datasheet]"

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

# Every bench at the four locked corners, with the table of what each printed, then
# main at tt with RFOUT open, as a probe card may leave it, and main at tt reading the
# reference state with the characterised calibration, as production does
corners: $(EXTRACTED)
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	python3 doc/results.py build/signoff/azo --out doc/corners.rst --title "Results at the corners" \
	  --source "Every figure that each bench printed in the last make corners run (signoff run signoff/azo.toml), on the schematic with the extracted switch and detector cores." \
	  && AZO_RFOUT=open $(SIM) main --corner tt --out build/signoff/main_rfout_open \
	  && python3 doc/results.py build/signoff/main_rfout_open --out build/corners_rfout_open.rst \
	       --title "Main at tt with RFOUT open" \
	       --source "main at tt with RFOUT open (AZO_RFOUT=open signoff sim signoff/azo.toml main --corner tt), on the schematic with the extracted switch and detector cores. err is the reading against the LNA's S11 with RFOUT open, and err_50ohm against its S11 with RFOUT in 50 ohm." \
	  && sed 1d build/corners_rfout_open.rst >> doc/corners.rst \
	  && AZO_REFERENCE=1 $(SIM) main --corner tt --out build/signoff/main_reference \
	  && python3 doc/results.py build/signoff/main_reference --out build/corners_reference.rst \
	       --title "Main at tt with the reference sequence" \
	       --source "main at tt reading the reference state too (AZO_REFERENCE=1 signoff sim signoff/azo.toml main --corner tt), on the schematic with the extracted switch and detector cores. err_carried is the LNA read with bench/characterised_cal.json, corrected from the reference state read through the pads in the same file as the test sequence, against the LNA's S11." \
	  && sed 1d build/corners_reference.rst >> doc/corners.rst && exit $$status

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
	$(MAKE) --no-print-directory coils

# rf with every coil at Q = 10, 15 and 20 at the locked extremes, outside CI.
# Each Q gets its own copy of ip/coil.spice under build/, so the product's coil stays as it is.
# signoff sim exits 1 on a missed row as well, so only a worse status stops the loop;
# results.py refuses a case whose rows were not measured.
COILS := crossings/azo_coils.toml
COIL_QS := 10 15 20
COIL_CORNERS := slow_hot fast_cold
coils: $(EXTRACTED)
	rm -rf build/crossings/coils
	mkdir -p build/crossings/coils
	@grep -q '\*l/15}' ip/coil.spice || { echo "coils: ip/coil.spice no longer sets its loss as l/15"; exit 1; }
	@for q in $(COIL_QS); do \
	  copy=build/crossings/coils/coil_q$$q.spice; \
	  sed -e "1s/Q = 15 /Q = $$q /" \
	    -e "1a * Generated by make coils from ip/coil.spice, with the series loss set for Q = $$q" \
	    -e "s/Q is 15 /Q is $$q /" -e "s|\*l/15}|*l/$$q}|" ip/coil.spice > $$copy; \
	  for corner in $(COIL_CORNERS); do \
	    out=build/crossings/coils/q$${q}_$$corner; \
	    $(SIGNOFF) sim $(COILS) rf -D q=$$q --corner $$corner -j 1 --out $$out; \
	    [ $$? -le 1 ] || exit 1; \
	    grep -q "\*l/$$q}" $$out/spec/rf/$$corner/cells.spice || { echo "coils: $$out did not simulate the Q = $$q copy"; exit 1; }; \
	  done; \
	done
	python3 doc/results.py build/crossings/coils --coils $(COILS) --out doc/crossings.rst --title "Results with other coil Q" \
	  --source "Figures that rf printed with every coil at the Q of its row, set at 24.125 GHz, at the locked corners slow_hot and fast_cold (make crossings or make coils, with signoff sim crossings/azo_coils.toml -D q=Q) on commit $$(git describe --always --dirty). They come from the schematic with the extracted switch and detector cores. Q = 15 is the product's coil."

# Switch and detector cores, drawn from the kit's cells. The kit's PCell library writes
# and removes a file of a fixed name in the temporary folder, so builds side by side (the
# planted faults' copies) would race for it; each build gets a folder of its own.
$(GDS) &: layout/core.py
	@mkdir -p build/tmp
	tmp=$$(mktemp -d $$PWD/build/tmp/klayout.XXXXXX) && TMPDIR=$$tmp klayout -b -r layout/core.py; \
	  status=$$?; rm -rf "$$tmp"; exit $$status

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

# tt's calibration carried to mismatch samples, process, temperature and supply, as it is,
# with K_i refitted and corrected from each die's reference state, and the model's sweep
# beside it, outside CI; the tables go to doc/transfer.rst
# (TRANSFER_ARGS=--resume reads the runs that ended earlier)
TRANSFER_ARGS ?=
transfer: $(EXTRACTED)
	python3 transfer/transfer.py $(TRANSFER_ARGS)

# The carried reading at tt on four mismatch samples through voltmeters of several
# accuracies and counts of repeats, outside CI; the table goes to doc/meter.rst. signoff
# sim exits 1 on a missed row as well, so only a worse status stops the target.
meter: $(EXTRACTED)
	$(SIM) carry --corner tt -j 4 --out $(BUILD)/meter; [ $$? -le 1 ]
	$(PYTHON) transfer/meter.py $(BUILD)/meter/spec/carry --temp 27 --vdd 1.2 --out doc/meter.rst \
	  --source "These figures come from make meter on commit $$(git describe --always --dirty): the carry bench's readings at tt on four fixed-seed mismatch samples (schematic with the extracted switch and detector cores), read with bench/characterised_cal.json corrected from each die's reference state, each reading moved by a seeded error drawn evenly within the accuracy and by the die's own noise, drawn at the reading's time in the datasheet's sort flow from the carry bench's .noise of each pair on that die, $$($(PYTHON) -c 'import sys; sys.path.insert(0, "bench"); import carry; print(carry.TRIALS)') draws a cell. A cell gives the worst error over the nine test loads and the draws that were read."

# The characterised die's calibration that the carry bench reads, from the gamma bench
# at tt with its reference state kept; rerun after any change to the test path
characterised: $(EXTRACTED)
	$(SIM) gamma --corner tt --out $(BUILD)/characterise
	$(PYTHON) bench/characterise.py $(BUILD)/characterise/spec/gamma/tt --out bench/characterised_cal.json

# tt's calibration carried to mismatch samples, process corners, temperature and supply,
# whole, in parts, and with K_i scaled from a state each die holds, outside CI; the tables
# go to doc/decomposition.rst (DECOMPOSE_ARGS=--resume reads the runs that ended earlier)
DECOMPOSE_ARGS ?=
decompose: $(EXTRACTED)
	$(PYTHON) transfer/decompose.py --simulate 8 $(DECOMPOSE_ARGS) --work build/decompose --out doc/decomposition.rst \
	  --source "Runs: make decompose (signoff sim transfer/azo_transfer.toml gamma at each condition), on the schematic with the extracted switch and detector cores. The characterised die is tt without mismatch, s1 to s8 are eight fixed-seed mismatch samples at tt, and the process corners are at 27 C and 1.2 V."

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

# Datasheet tables and plots into doc/datasheet, Touchstone files into build/datasheet, and
# the picture of the drawn cores again into doc/core_layout.png, from the same build/gds.
# RFOUT_OPEN names a main run made with AZO_RFOUT=open, and SOURCE a sentence naming the runs.
RUNS ?= build/signoff/azo
CORE_RUNS ?= build/signoff/core
RFOUT_OPEN ?=
SOURCE ?= These figures come from the sign-off runs in $(RUNS) and $(CORE_RUNS), read on commit $(shell git rev-parse --short HEAD).
datasheet: setup
	$(PYTHON) doc/datasheet.py $(RUNS) --core $(CORE_RUNS) $(if $(RFOUT_OPEN),--rfout-open $(RFOUT_OPEN)) \
	  --out doc/datasheet --touchstone build/datasheet --source "$(SOURCE)"
	klayout -b -r layout/picture.py

clean:
	rm -rf build runs
