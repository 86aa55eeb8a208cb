# azo-reflect-lna

azo-reflect-lna is the 24 GHz receive front end of a radar presence sensor in IHP
SG13G2. A common-emitter npn13G2 LNA gives at least 9 dB into 50 ohm in service. At
wafer sort a series-shunt switch puts a lumped six-port reflectometer on the LNA
input, and a tester with one RF tone and a DC voltmeter reads the LNA's input
reflection coefficient through four differential HBT detectors, a transmission-gate
mux and two analog pads. A small sequencer runs the test mode, and the Python
command `azo-reflect` turns the readings into a reflection coefficient. A
real-number SystemVerilog model of the test path serves the chip's own
simulations.

The datasheet is `doc/datasheet.rst`: pins, modes, the test sequence, the
conditions at wafer sort, the calibration and what it is worth on another die,
and the electrical characteristics at every corner.

Every detector has an identical unlit dummy beside it, and the tester reads the
difference. Supply ripple from the sensor logic, temperature and bias drift are
common to both and cancel. The tester reads every pair once with the tone off and
once with it on, so each die's own pair offsets drop out before the calibration is
applied.

```
 RFIN (antenna) --+ ant                                          +----------+
                  +- spdt_switch -- com -- lna (DC block, Lb) ---+ npn13G2  +-- RFOUT
 TONE - sixport --+ test                        ^ vb             +----------+
          | p3 p4 p5 p6                         |
          v                                bias <-- IREF 100 uA
      det_array <-- idet (on with det_en)
          | o3 o3d ... o6 o6d
          v
      test_mux -- TP_P, TP_N -- analog pads -- tester voltmeter
          ^ sel3..sel6        ^ sw_test, det_en
          +------- azo_seq (clk, rst_n, test_req, ref_mode -> ready, idx, done, ref_on)
```

## Results

These figures come from the run of `.ci/run` on a clean clone of commit cb81b2b
with an empty HOME, at the four locked corners. Every bench simulates the switch
and detector array from their extracted layouts (capacitance only, reduced as
described under Drawn core) and every other block from its schematic. The Source
column says which extracted core a row's bench includes, and marks the figures
that come from the real-number model. psrr and the ripple share are the worst of
8 fixed-seed mismatch samples at each corner. The full list of what is not met or
not built is in `signoff/pending`. `doc/corners.rst` holds every figure that each
bench printed in make corners on commit 5e6663e, whose figures are those of the CI
run, with main at tt with RFOUT open and with the reference sequence, and
`doc/core.rst` those of the core run on commit 5e6663e. The CI run took 18.6
minutes on eight cores and 124.5 CPU-minutes, with nothing else running on the
machine (`doc/design_review.rst` has the time table).

| Figure | Limit | Source | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|---|
| Gain, RFIN to RFOUT, 24.0 to 24.25 GHz (dB) | at least 9 | extracted switch | 11.88 | 10.12 | 11.50 | 13.35 |
| Frequency of the gain peak (GHz) | | extracted switch | 17.8 | 17.4 | 17.1 | 18.0 |
| Noise figure at 24.125 GHz, 290 K source (dB) | at most 6 | extracted switch | 2.78 | 3.76 | 2.55 | 1.95 |
| S11 at RFIN over the band (dB) | at most -8 | extracted switch | -14.3 | -15.9 | -15.3 | -14.3 |
| Rollett K, 1 to 60 GHz (least, at GHz) | above 1 | extracted switch | 1.19 at 18.1 | 1.34 at 17.6 | 1.14 at 17.1 | 1.13 at 18.5 |
| LNA at com, abs(S12 S21), greatest over the band | | schematic | 0.593 | 0.533 | 0.610 | 0.629 |
| Move of the read Gamma for RFOUT at 15 dB return loss, worst phase | | schematic | 0.107 | 0.096 | 0.111 | 0.114 |
| Same, RFOUT at 30 dB return loss | | schematic | 0.019 | 0.017 | 0.019 | 0.020 |
| LNA current a finger (mA) | | schematic | 0.609 | 0.579 | 0.589 | 0.651 |
| LNA current's move with VDD (%/V) | | schematic | 15.7 | -3.8 | 3.9 | 38.1 |
| Normal-mode supply current (mA) | at most 10 | extracted cores | 6.79 | | | |
| Test-mode supply current, pair 3 selected, tone off (mA) | | extracted cores | 7.58 | | | |
| Gamma error over the nine test loads | at most 0.05 | extracted cores | 0.0026 | 0.0032 | 0.0035 | 0.0023 |
| Lowest lit detector collector (V) | | extracted cores | 0.452 | 0.395 | 0.439 | 0.513 |
| Detector settling to 1% (ns) | at most 20 | extracted cores | 8.8 | 10.5 | 10.2 | 7.3 |
| Pin settling to 20 uV, first selection (ns) | | extracted cores | 318 | 355 | 354 | 285 |
| Supply rejection with mismatch (dB) | at least 36 | extracted cores | 60.8 | 58.9 | 56.1 | 63.9 |
| Reading change for 10 mV of supply, share of the signal (%) | at most 0.25 (own row) | extracted cores | 0.17 | 0.34 | 0.30 | 0.09 |
| Noise of TP_P minus TP_N at 10 Hz, test mode, tone off, worst pair (nV/rtHz) | | extracted cores | 102 | 144 | 96 | 79 |
| Two back-to-back 1 ms readings of a pair, rms difference from the die's noise (uV) | | extracted cores | 0.76 | 0.97 | 0.72 | 0.61 |
| Die files refused, read as the sort flow says with that noise and a ±2 uV meter (% of 400) | at most 1 (own row) | extracted cores | 0 | 0 | 0 | 0 |
| Detector bias move with VDD (%/V) | | extracted cores | 0.9 | 1.1 | 0.9 | 0.7 |
| Gamma read through the whole top, error | at most 0.05 | extracted cores | 0.0089 | 0.0079 | 0.0087 | 0.0082 |
| LNA current in test mode (mA) | | extracted cores | 6.09 | 5.70 | 5.92 | 6.58 |
| Model against the transistors, calibrated Gamma apart | at most 0.02 | model and extracted cores | 0.0032 | 0.0034 | 0.0040 | 0.0027 |
| Detector turn-on after det_en to 1 %, transistors and model (ns) | model over transistors 0.9 to 1.1 (own row) | model and extracted detectors | 116.5 and 116.5 | 156.3 and 156.9 | 130.3 and 130.3 | 90.2 and 91.6 |
| Gamma read with the characterised calibration, corrected from the die's reference state, worst of 4 samples | at most 0.05 (own row), aim 0.02 | extracted cores | 0.0437 | | | |
| Same, each reading moved by the die's own noise and a meter of ±2 uV, each state read twice, worst of 50 seeded draws | at most 0.05 (own row) | extracted cores | 0.0445 | | | |
| Detector filter time constant, from the model's block run (ns) | | extracted detectors | 1.82 | 2.20 | 2.14 | 1.49 |
| Detector settling to 1% predicted by the model (ns) | at most 20 at slow_hot (own row) | model | 8.5 | 10.2 | 9.9 | 6.9 |
| Switch loss, test to com, 24.125 GHz (dB) | at most 1.5 (own row) | extracted switch | 1.04 | 1.32 | 1.14 | 0.88 |
| Switch isolation, ant to com, test state (dB) | at least 20 (own row) | extracted switch | 22.1 | 20.6 | 21.4 | 23.2 |
| Detector output, lowest with the tone off (V) | at least 0.7 (own row) | extracted detectors | 1.00 | 0.85 | 0.90 | 1.16 |
| VDD less the highest detector output (V) | at least 0.15 (own row) | extracted detectors | 0.20 | 0.23 | 0.18 | 0.16 |

The sequencer's figures in the same run come from its RTL and its routed
netlist, at no corner of the table above.

| Figure | Limit | Source | Result |
|---|---|---|---|
| Failures of the self-checking testbench, 61 cases | 0 | RTL with the model at tt | 0 |
| Unknown outputs after reset | 0 | RTL | 0 |
| Setup and hold slack, slow Liberty, 5 % derate (ns) | at least 0 | routed netlist | 2.63 and 0.48 |
| Setup and hold slack, fast Liberty, 5 % derate (ns) | at least 0 | routed netlist | 2.85 and 0.17 |
| Violations in the routed sequencer | 0 | routed netlist | 0 |

The sequencer routes as 138 cells on a 136 by 139 um die. The planted faults
were caught in the same run: the bias reference at Nx = 4 by the gain row, a
detector filter capacitor drawn ten times too large by the settling row and by
the model's predicted settling, and ready raised one cycle early by the
sequencer's testbench.

`signoff run signoff/core.toml` passed in the same run: zero DRC errors, LVS
matched for both cores (det_core 70,493 um2, switch_core 1,399 um2), the four
rows above met at every corner, and the planted fault (a dummy's collector via
left out) caught by LVS.

`make mc` has run at all four corners (`doc/mc.rst`, written by `mc/mc.py`).
Under mismatch, the supply rejection was 54.2 dB or more at 10 MHz and 55.1 dB
or more at 1 MHz, gamma's error 0.0058 at worst over 4 samples, and main's error
0.0096 at worst on the worst and best psrr seeds, with the tone-off offsets of
the calibration deck and the top at most 119 uV apart at the detector outputs.
The psrr and gamma runs at slow_hot and slow_cold are on the design of commit
cd21716, whose circuits are unchanged since, and the rest on commit 5b4175b. All
come from the schematic with the extracted switch and detector cores. The ripple
share misses the project's 0.25 % at slow_hot and slow_cold (0.34 and 0.30 %). make mc
has not been run since the calibration runs went to six sweep levels and 18 ns
states (commit 29426ee), so its gamma and main records are from the longer states,
nor since the detectors' resistors were enlarged for low 1/f noise (commit
0b826c4), so all of its records are from the earlier detectors.

The reading is the LNA's input reflection with RFOUT as the probe card
terminates it. With RFOUT open, main at tt read 0.021 from the LNA's S11 with RFOUT
open and 0.620 from its S11 in 50 ohm (make corners on commit 5e6663e, in
`doc/corners.rst`). The datasheet therefore asks for 30 dB of return loss at RFOUT
at sort, and `signoff/pending` holds the repair as rfout_termination. In
production the coefficients come from a characterised die, and every die also
reads a reference state that it holds, the switch with sw_test low and the
detectors on, by which `azo-reflect gamma` scales each K_i of the characterised
die. `make transfer` carried tt's calibration to eight mismatch samples and to
process, temperature and supply one at a time, and read each die through
azo-reflect's own checks as it is, with K_i refitted from a matched load, and
corrected (runs on commit 5e6663e, `doc/transfer.rst`, on the schematic with the
extracted cores). As they are the coefficients erred by up to 0.109 on mismatch
and 0.325 on process. Corrected, the eight samples read within 0.044 with no
wrong reading accepted, while ff and ss stay 0.19 to 0.21 off: ff's file passes
the order check with 7 wrong readings accepted, and ss's is refused only by the
order check over nine loads, which a production file of one load does not run.
A die read at another temperature or supply is refused. `make decompose` split
the carried error into its parts on the earlier detectors (`doc/decomposition.rst`,
runs on commit 17d8af5 and 811f235, before the detectors' resistors were
enlarged): the correction read the resistor and MOS corners within 0.019, but
the cap and HBT corners move the six-port's q_i and stayed 0.09 to 0.21 off. The carry bench holds the corrected
reading at tt on four samples in CI, without noise (row carried_gamma) and with
the die's own noise and the voltmeter that the datasheet asks for (row
carried_gamma_meter), and the rest is in
`signoff/pending` as carried_calibration and meter_accuracy.

The kit has no inductor model, and `ip/coil.spice` sets each coil's series loss
for Q = 15 at 24.125 GHz. With every coil at Q = 10 and at Q = 20 instead, rf met
the gain, nf, s11 and k rows at slow_hot and fast_cold (`make coils` on commit
320cbe6, on the schematic with the extracted switch and detector cores, in
`doc/crossings.rst`). The least gain was 9.60 dB at slow_hot with Q = 10, and the
least K 1.07 at 17.4 GHz at fast_cold with Q = 20. At Q = 15 the same run printed
the rf figures of the table above at both corners.

The gamma bench calibrates on six known loads at the switch's common port and reads
nine more, with the mux deselected and the detector outputs read directly. The main
bench calibrates the same way, then runs the whole top with the sequencer in d_cosim
and the kit's analog pads on the pins, reads each pair through the mux and pads
during its ready window with the tone off and on, and compares the gamma that
`azo-reflect` returns with the LNA's small-signal S11 at the common port. In the
tone-on pass the sensor logic draws a steady 20 mA through the whole readout, and
nothing in the tone-off pass, so every pair is read at supplies about 10 mV apart.
The gamma, main and psrr benches run at 8 time points a period with the tone at 22.872 GHz,
because the trapezoidal rule at a fixed step realises every coil and capacitor at a
frequency above the tone, and that offset puts the realised frequency at
24.125 GHz.

The tester reads the LNA's S11 at its test-mode bias, within 2% of its normal-mode
current at every corner (rf gives 6.09, 5.79, 5.89 and 6.51 mA for the whole
device). The analog pads' iovss is driven at -0.2 V in
the benches, because the kit's dantenna model stalls ngspice where a rising pin
crosses a reverse bias of 3 n Vt (see `doc/failures.rst`).

Each of the pad's two clamps is 20 or 40 identical hv MOS fingers in parallel,
and ngspice spent as long on the two pads as on the rest of the top. The main and
settle benches therefore write the kit's pad into their run folder with each
clamp's fingers joined into one device of the same total width
(`bench/testpath.py`), which is the same circuit on the nominal models. At tt,
on the same extracted cores as the CI run of commit cd21716, main printed the
same pin readings to the last digit as that run and settle the same figures, in
1,347 CPU s against 2,629 for main and 122 s against 270 for settle's analysis.

## Using it

You need the machine's EDA tools on the path: ngspice 45 with its XSPICE code
models and the Icarus bridge, Icarus Verilog, KLayout, Magic and Netgen, the IHP
SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and the sign-off command `signoff`. The project's sign-off
is `signoff run signoff/azo.toml`. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the list in `signoff/pending`, which CI prints.

`make setup` creates a virtual environment in `build/venv` and installs the
calibration command and its test runner there, so the system Python is never
changed.

Run the whole IP at typical (small-signal and noise in normal mode, then test mode
on the fifteen bench loads, then the sequenced readout of the LNA):

    make setup typ

Run the tests (the unit tests of the calibration command, the measurements and the
generators, then `signoff run` on every configuration in `signoff/`):

    make setup test

Run every bench at the four locked corners and write `doc/corners.rst`, or run the
shortest bench of each block at the crossings of the specification's ranges
(`crossings/azo_crossings.toml`, outside CI) and write `doc/crossings.rst`:

    make corners
    make crossings

`make crossings` also runs rf with every coil at Q = 10, 15 and 20 at slow_hot
and fast_cold (`crossings/azo_coils.toml`). Each Q gets its own copy of
`ip/coil.spice` in `build/crossings/coils`, so the product's coil is unchanged.
`make coils` runs that part alone and rewrites only its section of
`doc/crossings.rst`.

Draw the switch and detector cores, check them (DRC, LVS and one row on each
core, `signoff/core.toml`), and rerun every bench on their extracted netlists:

    make core

Run the mismatch records outside CI (psrr at 10 MHz and 1 MHz with 8 samples,
gamma with 4 samples, and main on the worst and the best psrr seed, at every
corner) and write `doc/mc.rst`:

    make mc

Carry the calibration of the typical die to eight mismatch samples and to process,
temperature and supply moved one at a time, read as it is, with its K_i refitted
from the matched load and corrected from each die's reference state, all through
azo-reflect's own refusals, with the model's own sweep of the three beside it,
outside CI, and write `doc/transfer.rst` (about 32 minutes and 95 CPU-minutes on
three cores):

    make transfer

Split the carried error into the detector curves, K_i, q_i and w, try K_i scaled
from the matched load and from the reference state, and carry each mismatch sample's
calibration to the others, on eight samples, ten process corners, temperature and
supply alone and their two ends together (about 150 CPU-minutes, outside CI), and write
`doc/decomposition.rst`:

    make decompose

Write `bench/characterised_cal.json`, the characterised die's calibration with its
reference state that the carry bench reads, from the gamma bench at tt. Run it
after any change to the test path, since nothing else notices a stale file:

    make characterised

Run the model records outside CI (the calibrated model over loads out to
|Gamma| = 0.9, the detector's linearity and the model's speed, at every corner) and
write `doc/model.rst`, or run the sequencer's testbench, reset test and OpenROAD
flow:

    make model
    make logic

Write the datasheet's tables and plots into `doc/datasheet/`, and Touchstone files
of the IP and of the LNA alone at each corner into `build/datasheet/`, from a whole
sign-off run and a core run. `make setup` installs matplotlib and scikit-rf
into `build/venv` (the `datasheet` extra), and `make datasheet` reads the cells'
sizes with the klayout module of `$PYTHON_EXE`. RFOUT_OPEN may name a main run made with
`AZO_RFOUT=open`, and SOURCE is the sentence that names the runs in every table:

    make datasheet RUNS=build/signoff/azo CORE_RUNS=build/signoff/core SOURCE="..."

`make typ` leaves the tester's files in `runs/tt/`. You can then calibrate and
read them yourself:

    build/venv/bin/azo-reflect cal --loads bench/cal6.csv --det runs/tt/cal.csv > cal.json
    build/venv/bin/azo-reflect gamma --cal cal.json --det runs/tt/test9.csv

## Test sequence

The tester drives clk (50 MHz), rst_n, test_req and ref_mode. rst_n clears the
sequencer at once and is released on the second rising edge after it rises.
test_req passes two synchroniser flops, so the controls follow a rising test_req
on the third rising edge after it, or the fourth when the edge falls in the first
flop's capture window. Every output is a flop, reloaded on every edge from the
decoded state, so a flop that misses an edge agrees with the state one cycle
later.

| Step | Length (cycles) | Outputs |
|---|---|---|
| Request taken | | sw_test (low in the reference mode) and det_en rise together, sel selects pair 3 |
| Settling | SETTLE = 10 | pair 3 charges the pins |
| Each pair 3, 4, 5, 6 | STEP = 8 | sel selects the pair |
| Its reading | DWELL = 1 | ready is high, idx names the pair |
| End | until test_req falls | done is high, pair 6 stays selected |

The tester's voltmeter may need an aperture of 1 ms, while ready is high for one
cycle. You therefore stop clk while ready is high, take the reading, and start clk
again. Every output holds while clk is stopped, and the sequence continues from
the next rising edge. Stop clk in its low phase without a runt pulse, and keep
rst_n, test_req and ref_mode steady until clk runs again. A test_req that falls
during the sequence returns every output to normal mode within the
synchroniser's latency. The sequencer's clk is the tester's, so the sensor logic
on the same rail keeps switching while clk is stopped.

ref_mode passes two synchroniser flops of its own and is taken with the request.
With it high, the same sequence runs in the reference mode, with sw_test low and
det_en high, and ref_on is high from the edge on which det_en rises to the edge
on which it falls. ref_mode must be steady for at least 3 clk periods before
test_req rises, and test_req must stay low for at least 3 running clk periods
between two requests, or done never clears.

`make logic` runs the self-checking testbench (`tb/azo_seq_tb.sv`) around the
sequencer and the model, the reset test, and `flow/run.sh`, which takes the
sequencer through the kit's stock OpenROAD flow on sg13g2_stdcell at 50 MHz
with a 5 % derate and times it at the slow and fast Liberty corners.

## Model

`model/` holds a complex-envelope model of the test path in SystemVerilog, one
module a block (`lna`, `spdt_switch`, `sixport`, `detector`, `test_mux`) joined
by `azo_model`. Every RF port carries its incident and reflected waves at
24.125 GHz as complex amplitudes. The LNA, the switch in each state and the
six-port are S-matrices, each detector is its swept transfer curve and tone-off
offset behind a first-order filter, and the mux charges the pins through its
path. After det_en rises, each pair turns on along a short table that a block
run of the det_en step gives, because the transistors' pairs take 90 ns or more
to settle while det_en charges the detectors' base feeds. The model bench
(`bench/model.py`) takes every parameter from block runs at its own corner, runs
the transistors' fifteen loads in the same bench, and compares the two
calibrated readings. `model/params_tt.txt`, which the
sequencer's testbench reads, is written by that bench at tt. `doc/model.rst`
describes the ports and parameters and holds the records of `make model`.

## Drawn core

`layout/core.py` draws the switch and the detector array from the kit's PCells
and the npn13G2 cell of sg13g2_pr.gds, into `build/gds`. The coils, the six-port
and the wiring to them stay outside the core, so the drawn cells are `switch_core`
and `det_core`, and `ip/spdt_switch.spice` and `ip/det_array.spice` add the coils
around them. Each lit detector's four HBTs and its dummy's four form a
common-centroid quad, the four quads sit in one row with a tied dummy HBT at each
end, and the switch is mirrored about com.

![Drawn cores: det_core (left) and switch_core (right)](doc/core_layout.png)

Every bench simulates the cores from Magic's extraction (capacitance only),
reduced by `layout/reduce.py`: the MOS fingers of each drawn device are joined
into one multi-finger device again, floating metal becomes its series
capacitance to ground, and couplings under 0.1 fF go to ground at both ends.
In Magic's extraction of det_core the base nets carry 15 fF each, so the base coils are 0.60 nH, not the
0.74 nH that the schematic's wire estimate needed. `doc/core_layout.png` is
written by `klayout -b -r layout/picture.py`.

## Calibration files

Reading files have the columns `load,tone_dbm,v3,v4,v5,v6`, one row for each load
and tone level, in volts as the voltmeter reads TP_P minus TP_N. A tone-off row
leaves `tone_dbm` empty. Three optional groups may follow, in this order:
`idx3,idx4,idx5,idx6`, the sequencer's idx read at each column's ready, which must
read 0, 1, 2 and 3; `ref_on3,ref_on4,ref_on5,ref_on6`, its ref_on at each ready;
and `die`. A file of fewer than three loads needs idx, because its detector order
cannot be checked otherwise. Rows of one die, load, tone and state are repeats of
one reading and are averaged, and two repeats of a pair more than twice the meter
accuracy apart (`METER_ACCURACY` in `azo_reflect/readings.py`, 2 uV) refuse the
file. A load takes its own tone-off row, or else the only one of its die and state,
or else the file's only one. `cal` needs a tone-off row, a sweep of the tone from -18
to -4 dBm into the matched load (`load` = `match`), and one row at -10 dBm for each
load of `bench/cal6.csv`. Load files have the columns `load,re,im`, the reflection
coefficient at the switch's common port in 50 ohm.

`cal` linearises each detector from the sweep and fits q and K of
|G - q_i|^2 = K_i P_i/P_3 for i = 4, 5, 6, with a finite q_3. It refuses loads that
lie on or near one circle or line. `gamma` refuses a reading whose three circles
miss one another by more than 0.03 rms, a Γ beyond 1.05 in magnitude, and, when
a file holds three or more distinct loads, a detector order that another order of
v4 to v6 fits nearly as well. `cal` refuses a fit whose standards miss it by more
than 0.01 rms, and `gamma` a calibration file that holds such a fit. A file that is
not UTF-8 text is refused too. Every refusal exits with status 2 and writes
nothing.

In production the die's reference state corrects the characterised die's K_i. The
reference is the tone-on row with ref_on high (load `ref`, at -10 dBm), and it
must carry idx and ref_on. It stands in the die's own file beside the test
sequence, sharing its tone-off pass, or in a file of its own that names the same
die as the readings. Both commands take the sort condition with it:

    azo-reflect cal --loads bench/cal6.csv --det cal.csv --ref ref.csv --temp 27 --vdd 1.2 > cal.json
    azo-reflect gamma --cal cal.json --temp 27 --vdd 1.2 --det die.csv

A calibration that holds a reference is never applied without the die's own, unless
`gamma --uncorrected` asks for the reading as it is, and the last column of the
table (`correction`) says which was read. `gamma` also refuses a die read more than
3 C or 10 mV from the calibration's condition, a reference ratio that moved by more
than 25 % (a wrong state or file), a file of several dies with a reference, a
tone-on row with ref_on high that is not the reference load (a test sequence that
ran in the reference mode), and a test-state reading within 8 uV of the die's
reference on every pair, which a switch stuck in the reference state would give.

## Layout of the project

| Folder | Contents |
|---|---|
| `ip/` | One hand-written SPICE subcircuit a file, and `azo_top.spice` that joins them |
| `layout/` | `core.py`, which draws the switch and detector cores, `reduce.py` for their extracted netlists, and `picture.py` for the plot |
| `rtl/` | The sequencer `azo_seq.sv` and its d_cosim wrapper |
| `tb/` | The sequencer's self-checking testbench and reset test |
| `model/` | The real-number model, its parameters at tt and the generator of its records |
| `flow/` | The OpenROAD flow script of the sequencer, its settings and constraints |
| `azo_reflect/` | The calibration and readout command |
| `bench/` | ngspice benches, the bench loads and the scripts of the command benches |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `crossings/` | The configurations of the crossing corners and of the coil cases, which CI does not run |
| `mc/` | The mismatch records of `make mc`, which CI does not run |
| `transfer/` | The carried calibration of `make transfer`, its configuration and its measurement code, which CI does not run |
| `doc/` | Design review, design failures, the results tables, the datasheet's tables and plots, and their generators |
| `tests/` | Unit tests, their cases and the planted faults |
