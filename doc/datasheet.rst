azo-reflect-lna
===============

24 GHz receive LNA with a built-in six-port reflectometer, IHP SG13G2
----------------------------------------------------------------------

azo-reflect-lna is the receive front end of a 24 GHz radar presence sensor. In
service a common-emitter npn13G2 LNA with inductive degeneration amplifies the
antenna signal into 50 ohm. At wafer sort a series-shunt switch puts a lumped
six-port reflectometer on the LNA input instead of the antenna, and a tester
with one RF tone and a DC voltmeter reads the LNA's input reflection
coefficient through four differential HBT detectors, a transmission-gate mux
and two analog pads. A small sequencer on sg13g2_stdcell steps the test mode,
and the Python command ``azo-reflect`` turns the voltmeter's readings into a
reflection coefficient.

Every detector has an identical unlit dummy beside it, and the tester reads the
difference. Supply ripple from the sensor logic on the same 1.2 V rail,
temperature and bias drift are common to both and cancel. The tester reads each
pair once with the tone off and once with it on, so the die's own pair offsets
drop out of the reading.

The figures in this datasheet come from ngspice on the kit's transistor models
at the four locked corners, with the switch and detector array simulated from
their extracted layouts (capacitance only) and every other block from its
schematic, unless a table says otherwise. Each table names the run that made
it. No silicon has been measured.

Block diagram
-------------

::

   RFIN (antenna) --+ ant                                         +----------+
                    +- spdt_switch -- com -- lna (DC block, Lb) --+ npn13G2  +-- RFOUT
   TONE - sixport --+ test                       ^ vb             +----------+
            | p3 p4 p5 p6                        |
            v                               bias <-- IREF 100 uA
        det_array <-- idet (on with det_en)
            | o3 o3d ... o6 o6d
            v
        test_mux -- TP_P, TP_N -- analog pads -- tester voltmeter
            ^ sel3..sel6        ^ sw_test, det_en
            +------- azo_seq (clk, rst_n, test_req, ref_mode -> ready, idx, done, ref_on)

Pins
----

The analog top (``ip/azo_top.spice``) and the sequencer (``rtl/azo_seq.sv``)
are placed side by side. The sequencer's sw_test, det_en and sel outputs drive
the top's control pins, which the top buffers with sg13g2_buf_4.

.. list-table::
   :header-rows: 1
   :widths: 14 10 22 54

   * - Pin
     - Type
     - Level
     - Function
   * - RFIN
     - RF input
     - 0 V DC, 50 ohm
     - Antenna. Connected to the LNA in normal mode.
   * - RFOUT
     - RF output
     - DC blocked, 50 ohm
     - LNA output into the receiver's 50 ohm.
   * - TONE
     - RF input
     - 0 V DC, 50 ohm
     - Tester's tone at sort, -10 dBm at 24.125 GHz. Leave it in 50 ohm or
       open in service.
   * - IREF
     - Bias input
     - about one Vbe
     - 100 uA reference current into the pin. Sets the LNA and detector bias.
   * - TP_P, TP_N
     - Analog outputs
     - 0.7 V to VDD - 0.15 V
     - Selected detector and its dummy, through the kit's analog pads, to the
       tester's voltmeter (10 Mohm and 10 pF in the benches).
   * - clk
     - Logic input
     - VDD CMOS
     - Tester clock, 50 MHz. May be stopped in its low phase.
   * - rst_n
     - Logic input
     - VDD CMOS
     - Asynchronous reset, active low, released on the second clk edge.
   * - test_req
     - Logic input
     - VDD CMOS
     - Starts the test sequence. Passes two synchroniser flops.
   * - ref_mode
     - Logic input
     - VDD CMOS
     - Selects the reference mode when high. Passes two synchroniser flops
       of its own and is taken with the request.
   * - ready
     - Logic output
     - VDD CMOS
     - High for one cycle when the selected pair may be read.
   * - idx[1:0]
     - Logic output
     - VDD CMOS
     - Selected pair, 0 to 3 for detectors 3 to 6.
   * - done
     - Logic output
     - VDD CMOS
     - High after the fourth pair, until test_req falls.
   * - ref_on
     - Logic output
     - VDD CMOS
     - High while a reference sequence runs, from the rise of det_en to its
       fall.
   * - sw_test, det_en, sel3 to sel6
     - Internal
     - VDD CMOS
     - Sequencer to analog top. sw_test puts the six-port on com, det_en
       biases the detectors, sel3 to sel6 select a pair onto the pins.
   * - VDD, VSS
     - Supply
     - 1.08 to 1.32 V
     - Shared with the sensor's logic.

Operating conditions are VDD from 1.08 to 1.32 V and a junction temperature
from -40 to 85 C.

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - sw_test
     - det_en
     - sel
     - What is connected
   * - Normal (after reset, test_req low)
     - 0
     - 0
     - all off
     - Antenna on the LNA, detectors unbiased, pins released
   * - Test
     - 1
     - 1
     - one-hot, stepped by the sequencer
     - Six-port on the LNA, detectors biased, one pair on the pins
   * - Reference
     - 0
     - 1
     - one-hot, stepped by the sequencer
     - Antenna on the LNA, six-port on the switch's test arm with the arm
       off and its shunt device on, detectors biased, one pair on the pins

The reference mode reads a state that every production die holds, for a
correction of the characterised die's coefficients on each die (see
Calibration and readout).

The supply current in each mode is given below. The sequencer's own current is
not included, because ngspice simulates it as an XSPICE co-simulation. The
reference mode has not been simulated on the transistors and has no row.

.. include:: datasheet/supply.rst

Electrical characteristics
--------------------------

The conditions are a 50 ohm source and load, VDD and temperature as the corner
gives, and, in test mode, a -10 dBm tone at 24.125 GHz. The corners are the
kit's own.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors, capacitors, HBT
     - VDD (V)
     - Temperature (C)
   * - tt
     - tt
     - typical
     - 1.20
     - 27
   * - slow_hot
     - ss
     - wcs
     - 1.08
     - 85
   * - slow_cold
     - ss
     - wcs
     - 1.08
     - -40
   * - fast_cold
     - ff
     - bcs
     - 1.32
     - -40

Typical is tt. The noise figure comes from ngspice's .noise against a 290 K
source. The gamma bench's error is the worst over nine known test loads at the
switch's common port, read at the detector outputs. The main bench reads the
LNA itself through the sequencer, mux and pads, and its error is against the
LNA's small-signal S11 at the common port. Both fit the coefficients at the same
corner on the same die (see Calibration and readout for coefficients carried
from another die).

.. include:: datasheet/characteristics.rst

.. image:: datasheet/sparams.png
   :alt: S21, S11 and noise figure against frequency at the four corners

.. image:: datasheet/stability.png
   :alt: Rollett K from 1 to 60 GHz at the four corners

The LNA's S-parameters at each corner are written by ``make datasheet`` as
Touchstone files under ``build/datasheet/``: ``azo_CORNER.s2p`` from RFIN to
RFOUT in normal mode, and ``lna_CORNER.s2p`` for the LNA alone at the switch's
common port. They are not part of the repository.

Test sequence
-------------

The tester drives clk, rst_n, test_req and ref_mode, and the sequencer does
the rest. The controls follow a rising test_req on the third rising clk edge
after it, or the fourth when the edge falls in the first flop's capture window.

.. list-table::
   :header-rows: 1

   * - Step
     - Length (cycles at 50 MHz)
     - Outputs
   * - Request taken
     -
     - sw_test and det_en rise together, sel selects pair 3
   * - Settling
     - 10
     - pair 3 charges the pins
   * - Each pair 3, 4, 5 and 6
     - 8
     - sel selects the pair
   * - Its reading
     - 1
     - ready is high, idx names the pair
   * - End
     - until test_req falls
     - done is high, pair 6 stays selected

A voltmeter may need up to 1 ms for a reading, while ready is high for one
cycle. Stop clk while ready is high, take the reading, and start clk again.
Every output holds while clk is stopped, and the sequence continues from the
next rising edge. Stop clk in its low phase without a runt pulse, and keep
rst_n, test_req and ref_mode steady until clk runs again. A test_req that falls
during the sequence returns every output to normal mode within the
synchroniser's latency. The sensor's logic on the same rail may keep switching
while clk is stopped.

When ref_mode is high as the request is taken, the sequencer runs the reference
sequence. Its steps, lengths, sel, ready, idx and done are those of the table
above, but sw_test stays low while det_en is high, and ref_on is high from the
edge on which det_en rises to the edge on which it falls. You can therefore
check ref_on at each ready to see which state you read. ref_mode is held from
the request until test_req falls, so a change during a sequence acts at the
next request.

Two timing rules apply between sequences:

- ref_mode must be steady for at least 3 clk periods before test_req rises.
- test_req must stay low for at least 3 running clk periods between two
  requests. The synchroniser must see it fall, or done never clears.

A reading of the LNA takes two sequences, one with the tone off and one with it
on, and its reference two more in the reference mode. Each pair is read as TP_P
minus TP_N.

.. image:: datasheet/pins.png
   :alt: TP_P minus TP_N, ready and done during a tone-on sequence at tt

Wafer-sort conditions
---------------------

The reading is the LNA's input reflection with RFOUT as the probe card
terminates it. The LNA's reverse transmission is high enough that RFOUT's
termination moves the reading, so RFOUT must be terminated in 50 ohm for the
reading to be the input reflection that the LNA has in service. The table gives
the move of the read Γ from its value with RFOUT in 50 ohm, at the worst phase
of each termination, over 24.0 to 24.25 GHz.

.. include:: datasheet/sort.rst

A passive termination on RFOUT gives three circles that agree, so the residual
check of ``azo-reflect gamma`` does not refuse such a reading. Terminate RFOUT
with at least 30 dB of return loss over 24.0 to 24.25 GHz to keep this move
within 0.020.

RFIN is isolated from the common port by the switch's series and shunt devices
in test mode. Through the switch's S-matrix in the test state, taken from the
model bench's block runs, an RFIN that is open or shorted at any phase moves the
reading by at most 0.003 at every corner, so RFIN may be left open, shorted or
terminated.

.. include:: datasheet/rfin.rst

TONE takes -10 dBm at 24.125 GHz. Every wave in the six-port is proportional to
the wave that enters TONE, so the tone source's match changes only the level at
the detectors and not the ratios P_i/P_3 that the reading uses. Keep the tone
within the calibration's sweep of -18 to -4 dBm at TONE. The
voltmeter must load TP_P and TP_N by no less than 10 Mohm and 10 pF each. The
readings of one pair may be taken at supplies up to 10 mV apart while the
sensor's logic switches.

Calibration and readout
-----------------------

Calibration follows the six-port method. Each detector is linearised by a sweep
of the tone into a matched load at the common port. The coefficients q_i and
K_i of the three circles below are then fitted from six known loads at the
common port, with w = 1/q_3 for the reference detector's own small dependence on
the load, and every later reading is solved for the Γ where the circles meet::

    |Γ - q_i|² = K_i (P_i / P_3) |1 - w Γ|²,  i = 4, 5, 6

Characterisation fits the coefficients from the sweep and the six loads of
``bench/cal6.csv``::

    azo-reflect cal --loads bench/cal6.csv --det cal.csv --out cal.json

Characterisation also keeps the characterised die's reference state, the
switch with sw_test low and the detectors on, read at -10 dBm, with the
temperature and VDD at which it was read. The reference rows may stand in
``cal.csv`` itself or in a file of their own that names the same die::

    azo-reflect cal --loads bench/cal6.csv --det cal.csv --ref ref.csv --temp 27 --vdd 1.2 --out cal.json

At sort the tester reads every die four times: with the tone off, the test
sequence and the reference sequence, then with the tone at -10 dBm, the test
sequence and the reference sequence. Read the tone-off and tone-on passes of
one state at one supply, with the sensor's logic in the same activity. While
clk is stopped at a ready, read the pair twice. With a meter aperture of 1 ms
each sequence takes about 8 ms, so a die takes about 32 ms, half of it for the
reference. Write one file for the die that holds both sequences, and solve it
at the sort condition, which must be that of the calibration within 3 C and
10 mV::

    azo-reflect gamma --cal cal.json --temp 27 --vdd 1.2 --det die.csv

Reading files have the columns below, one row for each reading. The first six
are required, and the three groups that follow are optional but come in this
order. A reading of the reference state must carry idx and ref_on.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Column
     - Content
   * - ``load``
     - The state read: a name for the LNA (for example ``lna``), the
       calibration's reference state (``ref``), or a known load
   * - ``tone_dbm``
     - The tone at TONE in dBm, empty with the tone off
   * - ``v3``, ``v4``, ``v5``, ``v6``
     - TP_P minus TP_N in volts while ready was high for pair 3, 4, 5 and 6
   * - ``idx3`` to ``idx6``
     - The sequencer's idx while ready was high for each column, which must
       read 0 to 3 from v3 to v6
   * - ``ref_on3`` to ``ref_on6``
     - The sequencer's ref_on at each column's ready, 0 or 1, the same in
       every column of a row
   * - ``die``
     - The die, for example its wafer and site

Rows of the same die, load, tone and state are repeats of one reading.
``azo-reflect`` averages them and refuses the file when two repeats of a pair
lie more than 8 uV apart, the span of the meter's accuracy below and four times
the die's own noise. A tone-on row with ref_on high is the die's
reference and is never read as a load. Each row takes its offsets from the
tone-off row of its own load, or else from the only tone-off row of its die
and state, or else from the file's only tone-off row.

The reading needs a voltmeter that reads each pair within ±2 uV of its
settled value, after the meter's own averaging over its aperture, and two
readings of every state. The die adds its own noise to every reading. Most of
it is the 1/f noise of the detectors' resistors and HBTs, over a white floor
that a 1 ms aperture does not average away. Errors that a pair's tone-off and
tone-on readings share, such as the meter's offset and a thermal EMF that
drifts slowly, drop out. Noise and gain error do not. The table gives the die's
noise at the pins with each pair selected in test mode and the tone off, for
the worst pair at each corner, from .noise, because ngspice's devices are
silent in transient. Its last row is the share of 400 seeded die files, read
as above with that noise and a meter off by up to ±2 uV, that ``azo-reflect``
refuses.

.. include:: datasheet/noise.rst

The next table gives the worst error over the nine test loads on four mismatch
samples at tt when every reading of the carry bench is moved by the die's own
noise at its time in the sort flow and by a seeded meter error drawn evenly
within the accuracy, 50 draws a cell.

.. include:: meter.rst
   :start-after: Generated by transfer/meter.py (make meter). Do not edit.
   :end-before: azo-reflect takes

The accuracy is set by sample 1, which the correction already reads 0.0437 off
with neither noise nor meter error (the carry bench's err_max in make corners on
commit 5e6663e, schematic with the extracted cores; the rest of this paragraph
is make meter on the same commit). The die's own
noise takes it to 0.0445 with an exact meter, and a ±2 uV meter read twice adds
no more at the worst draw. A ±5 uV meter reads 0.0464 read once, and read twice
its repeats are refused in 41 to 46 of 50 draws. Read once, ±10 uV reads 0.0489
and ±20 uV 0.0540, past 0.05. The other three samples stay within 0.018 even at
±20 uV. Check that your tester's DC meter holds ±2 uV at about 7 mV within its
aperture before you rely on this reading. The project's row
carried_gamma_meter holds the carry bench's reading with the die's noise and a
±2 uV meter, read twice, at 0.05.

A reading twice as large a mW would halve what the meter adds. The
detectors' output per mW is set by the drop across each lit detector's load,
which the lit collector's headroom already bounds (0.395 V at slow_hot against
the plan's 0.4 V, and the output's common mode 0.85 V against its 0.7 V
floor), while a larger load with the same filter capacitor slows the settling
of 10.5 ns toward the 20 ns limit. These three figures come from make corners
and the core run on commit 5e6663e, on the schematic with the extracted switch
and detector cores. A larger bias current costs supply current
in test mode and moves the lit collector down just as a larger load does. None
of these has been simulated.

``gamma`` refuses a file, with status 2 and without writing anything, when:

- the calibration holds a reference state and the die's is missing, unless
  ``--uncorrected`` asks for the reading without it. The table's last column
  says which was read: ``reference`` (corrected), ``declined``
  (``--uncorrected``) or ``none`` (a calibration without a reference).
- ``--ref`` names no file, or ``--temp`` and ``--vdd`` are given without a
  reference or with ``--uncorrected``.
- the reference carries no idx or ref_on, has its columns out of order, or
  was read in the test state.
- the reference sits in a file of its own (``--ref``) and the two files do not
  name the same die, or the readings hold several dies or records.
- a tone-on row with ref_on high is not the calibration's reference load,
  which is a test sequence that ran in the reference mode.
- the sort condition is not the calibration's, or a reference ratio moved by
  more than 25 % from the characterised die's.
- a test-state reading lies within 8 uV of the die's reference on every
  pair, so the switch may have stayed in the reference state although ref_on
  was low.
- a file of fewer than three loads has no idx, or the idx does not read 0 to
  3 from v3 to v6.
- the three circles miss one another by more than 0.03 rms, or the magnitude
  reads above 1.05.

A calibration per die is not possible in production, because the six loads
cannot be placed at the common port of a production die. The coefficients come
from a characterised die, and what they are worth on another die is the limit
of the reading today. ``make transfer`` carries the coefficients fitted at tt
to other dies in simulation, and reads each die through ``azo-reflect``'s own
checks as it is, with K_i refitted from a matched load at com (which sort does
not have), and corrected from the die's reference state (``doc/transfer.rst``,
runs on commit 5e6663e, on the schematic with the extracted switch and
detector cores). The table gives the worst error over the nine test loads for
each case.

.. include:: transfer.rst
   :start-after: The last column is the same die calibrated on itself.
   :end-before: Each load carried as it is

Read as they are, the coefficients carried to eight mismatch samples at tt
err by up to 0.109, and to ff and ss by up to 0.325, which the specification's
0.05 does not allow. Temperature and supply one at a time move a tt die's
reading by at most 0.028 over their whole ranges. Together they did not on the
earlier detectors: 85 C with 1.08 V read 0.055 off, and -40 C with 1.32 V
0.038 off (``make decompose``, not run again since the detectors' resistors
changed). Take the coefficients at the sort condition. The model's sweep of
one library at a time puts the limit between 16 % (ss) and 42 % (hbt wcs) of
the way from tt to a corner. The model's step to 1.29 V did not run, because
ngspice stopped its detector block run on a singular-matrix warning at o4.

Corrected from each die's reference state, as production reads it (the same
make transfer runs on commit 5e6663e), the eight samples read within 0.044
(s1, and 0.023 at worst on the other seven) and no wrong reading among them is
accepted. The correction does not read ff or ss, whose six-port coefficients
q_i move (0.190 and 0.208 off). A die read at another temperature or supply
than the characterised die's is refused, which refuses 8 readings that the
correction would have read within 0.05.

The residual check of ``azo-reflect gamma`` does not catch these errors. An
error e on one detector's circle moves Γ by about 2e/3 and leaves a residual of
only e/3 rms, and an error common to the three K_i leaves none. No corrected
reading at ff or ss is refused by its own residual. ff's file of nine loads
passes the order check too, and 7 of its corrected readings are accepted
wrong. ss's is refused only by the order check, which runs because the file
holds nine loads. A production file holds one load and is checked from its
idx, so 15 corrected readings at ff and ss would be accepted one at a time
(``doc/transfer.rst``).
The reading of a production die is therefore good to 0.05 only where its
process matches that of the characterised die.

The reference state corrects the detectors' gains on each die. The table gives
the split of the carried error and the correction on ten process corners
(``make decompose``, ``doc/decomposition.rst``, on the schematic with the
extracted switch and detector cores, runs on commits 17d8af5 and 811f235 with
the detectors as they were before their resistors were enlarged for low 1/f
noise). The correction reads the resistor and
MOS corners within 0.019, and not the cap and HBT corners. One mismatch sample
characterising another read up to 0.061 off.

.. include:: decomposition.rst
   :start-after: tt's over the die's own:
   :end-before: The moves of the die's ratios

.. image:: datasheet/detectors.png
   :alt: Differential detector output against input power

.. image:: datasheet/smith.png
   :alt: The nine test loads and their readings on a Smith chart

Drawn core
----------

The switch and the detector array are drawn from the kit's device cells. The
coils, the six-port and the wiring to them stay outside the core.

.. include:: datasheet/area.rst

.. image:: core_layout.png
   :alt: Drawn cores, det_core and switch_core

Departures from the specification's wording
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Wording
     - Design, and the reason
   * - A lumped six-port in cap_cmim and rsil
     - The six-port's attenuator pads and loads are rppd. rsil moves by about
       3000 ppm/K and moved the detector port levels by 3 dB over the
       corners. rsil is used in the LNA's load, where its temperature
       coefficient damps the gain where the device is fastest.
   * - Divider, phase shifter and quadrature hybrids
     - One branch-line hybrid divides the tone between the reference arm and
       a line toward the common port, and the line is tapped at three points
       60 degrees apart for detectors 4, 5 and 6. The taps' loads give the line
       its loss, which makes the magnitudes of q4, q5 and q6 unequal (about 1.3, 1.9 and
       2.5). A file of three or more loads in a swapped detector order then fits
       worse than in the right order, which the order check refuses; a sort
       file of one load is checked by its idx columns.
   * - Steps the mux through each detector and its dummy, raising a ready
       flag for each
     - Each detector and its dummy are selected together onto TP_P and TP_N,
       and ready rises once for each pair, because the tester reads their
       difference.
   * - Coefficients from characterisation in production
     - Every bench fits the coefficients on the die that it reads, and the
       carry bench reads dies with the characterised die's coefficients,
       corrected from each die's reference state. The carried coefficients
       are characterised above, and are the limit of the reading.

Rows not met
------------

.. include:: datasheet/unmet.rst
