Design failures
===============

Each entry names what failed, why, and what was changed. They were met while
the first cut of every block was designed and the benches were brought up.
Every figure here comes from the schematic, in ngspice runs of one block or one
bench at one corner made during design (tt unless a corner is named), not from
the CI run that the README quotes.

LNA and bias
------------

LNA current low at the slow corners
   The bias gave 4.3 to 4.8 mA at ss, 1.08 V, because the PMOS copy had only
   0.15 V across it and left saturation. The mirror was redrawn at W/L = 80
   with L = 1 um, and a 2 kohm rppd now lowers the diode's drain so that diode
   and copy see a similar Vds.

LNA-to-reference ratio of 10.5 to 11.7
   HBT self-heating rises with VDD and differs between the Nx = 10 device and
   its Nx = 1 reference. xmp2 was trimmed to 460/80 for 6.0 mA at tt.

Base-current drop in the base feed
   About 20 uA of LNA base current would drop tens of mV in the 2 kohm feed.
   The reference base carries ten times the feed resistance, and its emitter
   ten times the emitter coil's loss, so both drops match.

LNA unstable near 15 GHz
   The first cut had K = 0.81 at tt. A 70 pH emitter coil, about 760 ohm
   across the load and about 3 ohm in series with the load coil bring K above
   1.2 in the chain at every corner.

Six-port and detectors
----------------------

Detectors ran on the keep-alive current alone
   The mirror's reference node was not joined to the idet pin. The node was
   renamed idet.

Port levels drifted over corners
   p6 moved by about 3.5 dB and fell to -45.3 dBm at slow_hot, because rsil
   moves by about 3100 ppm/K. Every pad was redrawn in wide, short rppd.

Weakest reading near 1 mV
   The step-up gave a gain of 2.7 and about 1 mV at -45 dBm. The series arm
   was cut to 39 fF, the base resistor raised to 917 ohm and the load to
   2.4 kohm, which gives 3.4 and about 2 mV.

Detector settling of 17 ns
   The output filter was shortened to 0.3 pF, 200 ohm and 0.5 pF (about
   2 ns), which settles in 13.5 to 17 ns.

Ports too hot with the real detectors
   p3 and p6 reached -28.2 dBm at a -4 dBm tone. The reference pad went from
   16.5 to 17 dB and the p6 tap from 59 to 66 ohm.

Sequencer and top
-----------------

Sequence ran at an irregular rate under d_cosim
   An adc_bridge with in_low below in_high sends every clock edge through the
   unknown state, and Icarus counts 0, x, 1 as two rising edges. Both
   thresholds are now VDD/2.

Singular matrix in the analog pad
   The kit's sg13g2_IOPadAnalog leaves its substrate net sub! open. The idd
   bench ties it to ground with a global net.

Testbench reported X on outputs that were 0
   Icarus 13 takes ``$isunknown`` of a concatenation as true when its value
   is 0. The testbench compares the reduction XOR with 1'bx instead.

Benches
-------

Readings taken at the wrong frequency
   The trapezoidal rule at a fixed step runs every coil, capacitor and device
   charge at (2/h) tan(wh/2), which at 16 points a period is 1.3% above the
   tone. The LNA's reflection moves by about 0.075 per GHz, so the transient
   read it about 0.02 away from its S11 at 24.125 GHz. A transient of the LNA
   alone at 32, 16 and 12 points a period matched its .sp reflection at that
   realised frequency within 0.001. The benches that read reflection now set
   the tone below 24.125 GHz by the same factor (23.814 GHz at 16 points,
   23.571 GHz at 12), so every block is run at 24.125 GHz.

Bench loads on an ideal line crashed ngspice
   Loads built as a resistor behind an ideal 50 ohm line, with the line's
   delay changed by alter between states, made ngspice abort with a heap error
   after a few states, and a delay shorter than the step stalled it. Loads are
   a series resistor, coil and capacitor again, sized at 24.125 GHz, which the
   warped tone above realises exactly.

Test-path wire loads differed between calibration and readout
   The top carried its own wire estimates on dut, p3 to p6 and the detector
   outputs, which the calibration netlist (which has no top) lacked. A shunt
   of 3 fF at com alone moves the reading by about 0.01. These estimates now
   live inside sixport, spdt_switch and det_array.

Test-mode benches too slow and stalled with the analog pads
   In a 24 GHz transient the two sg13g2_IOPadAnalog cells cost about 4 ms a
   time point against 1.8 ms for the rest of the test path, so the main
   bench would have needed more than two hours a corner. The first rise of a
   pin from 0 V also stalls ngspice inside the pad: at tt when its open
   substrate net sub! is tied to ground, and at slow_hot in the settle bench
   with sub! left open. The main and settle benches load the pins with the
   tester alone, and the omission is listed in signoff/pending.

Sequencer's XSPICE devices tightened the time step
   ngspice sets trtol to 1 when XSPICE devices are present, and the whole-top
   run took 40% more points than its 12-a-period step. The main bench sets
   xtrtol = 7, which keeps the tone's step.

Supply rejection lost under mismatch
   psrr gave 26 dB at tt in the worst of 8 mismatch samples. The kit's HBT
   mismatch puts up to 125 mV of offset on a pair, and idet moved by 33% per
   volt of VDD, because the bias block's idet copy (L = 1 um) had the whole
   supply change across its drain while its diode did not. The detectors now
   take their bias from the IREF diode, each is four separate devices on a
   shared emitter resistor, and a cascode holds their Vce (see below).

Main reading 0.018 from the LNA's S11
   With supply decoupling in place, the whole top read the LNA 0.018 away
   from its small-signal S11 at every corner, while a passive load of that S11
   in the LNA's place read within 3e-5. The top carried a 3 fF wire estimate
   on vb, which lands on the LNA's base, and the reference deck did not. With
   the estimate the .sp reference moves onto the reading. The estimate now
   lives in lna.spice, so the rf bench, the reference and the top all see it.

LNA input match moved by the package
   The first whole-top run read the LNA 0.17 to 0.25 away from its S11. The
   package's 1 nH (150 ohm at 24 GHz) left the LNA's supply without an RF
   ground, and an .sp of the LNA fed through it gave the same shift. Two
   9.6 pF cap_cmim now decouple the LNA's supply inside the block.

Ready windows named the wrong detector
   The main bench first sampled idx when ready fell, which is the clock edge
   at which the sequencer steps idx to the next detector, so it read a value
   halfway between two. idx is now sampled when ready rises, where it has been
   stable for the whole STEP count.

Command benches found no blocks
   A command bench receives only the cells named in its ``cell`` key, so the
   first gamma and main runs stopped at an unknown subcircuit. Both now list
   every block they place, the kit's sg13g2_buf_4 and the analog pad.

Repairs after the first cut
---------------------------

These were met while the LNA, bias, detectors, mux and benches were repaired,
in design runs of one bench at one corner.

LNA gain peak could not be moved into the band
   A smaller load coil and series arm moved the peak to 19 to 22 GHz but cost
   0.3 to 1.1 dB in band, and 15% more current gave 0.25 dB. The band already
   sat at the best the device allows. The rppd load shunt became rsil, whose
   rise with temperature damps most at fast_cold, and the K margin this freed
   bought a 46 pH emitter coil.

Mirror cascode gate collapsed
   xmc with its gate on ground pulled the diode side fully on and the LNA drew
   15 to 47 mA. Its gate now comes from xmr, one finger of it at a tenth of
   its current, whose source sits on vref.

Level shifters rejected
   The kit's pnpMPA has a beta of 1.1, and a thick-oxide PMOS tracked Vbe to
   within -36 to +68 mV only, so neither could set the diode side's drain.

Cascode gates floating
   The first bias gave its vcas port no connection, so the cascode gates sat
   at 0.31 V and the detectors had 8 mV of Vce. vcas is now a filtered copy of
   the reference diode's node.

Detector cascode too small
   A 4/0.5 um cascode left 0.22 V of Vce. It is 80/0.5 um, whose Vgs is 60 to
   70 mV below a 40/0.3 um device at every corner (0.5 um has less Vgs than
   0.13 um in this kit).

Input match lost with four bases
   Splitting each detector into four devices loaded the step-up with four
   times the base capacitance, and its input moved to 173 + j72 ohm. Lb was
   cut to 0.74 nH and Rb raised to 1.2 kohm (61 + j4.6 ohm).

Pads stalled a rising pin
   In the kit's dantenna model ibv is not scaled by area and nbv is 48.9, so
   the breakdown point, adjusted for temperature, lands near -23 V and every
   reverse bias beyond -3 n Vt uses the breakdown formula. Current and stored
   charge jump there, and Newton cannot cross the point at a ps step. No
   simulator option helped. The benches drive the pads' iovss at -0.2 V, so
   the junctions start beyond the jump.

psrr figures read per pair from the wrong sample
   ``$off{$pair}`` did not expand per pair and gave a signal of -3010 mV. The
   deck keeps the tone-off plot and reads ``{$offplot}.off{$pair}``.

psrr cost per point doubled
   32 HBTs with self-heating and 8 PSP cascodes made a point cost about
   3.6 ms against 1.8 ms, so 64% fewer points saved only 20 to 30% of the
   time. The bench now runs at 8 points a period with the warped tone.

Mux leakage over 1 nA before the first selection
   With 56/8 um gates, one off gate leaks 0.62 nA at ss and 85 C, 4.0 nA at tt
   and 20 nA at ff when a pin sits at 0 V and the detector output at
   VDD - 0.15 V. That state exists only before pair 3 is first selected, when
   nothing is read. During the readout three off gates leak 0.27 to 0.7 nA a
   pin with about 60 mV across them. Not fixed; listed in signoff/pending.

Drawn core
----------

Figures in this section come from design runs on the extracted cores at tt,
unless a corner is named.

Switch contacts past the poly at the end fingers
   The first switch layout had 8 errors each of Cnt.g, Cnt.h, M1.c and M1.c1,
   because the last gate contact overhung the poly and Metal1 bar by 15 nm.
   The bar now runs 0.1 um past the end fingers.

Notch and spacing errors in the detector core
   A via pad on the g net left a 0.08 um Metal1 notch (16 M1.b errors), and the
   Metal5 vss strap between the capacitor rows sat 0.2 um from two plates
   (16 M5.b errors). The via moved onto the path's corner, and the strap now
   overlaps Co and keeps 0.6 um from Cd.

Benches kept the schematic cores
   With the switch and detector array listed as cells, signoff put the
   extracted netlist only in place of a cell that a deck places itself, so
   every deck still simulated the cores' schematics. The two wrappers are now
   included by the decks, and only the cores are cells.

Extracted cores doubled the cost of a time point
   Magic writes every MOS finger as its own device (108 instead of 16 in the
   two cores), 44 floating metal pieces as nodes, and 617 capacitors in
   det_core. The gamma bench took 753 CPU s at tt (design run) against 423 on the
   schematic (closing CI run on commit fdbd8dd). layout/reduce.py joins the fingers again, replaces floating
   metal by its series capacitance to ground and grounds couplings under
   0.1 fF. On two states of the gamma deck this cut 35.9 CPU s to 21.8 (19.9
   on the schematic), and the readings moved by 0.03 %.

Detector signal down by 36 to 60 % on the drawn core
   Each base net carries 15 fF in the layout against the 3 fF wire estimate,
   and the 0.74 nH base coil no longer tuned the step-up. The input of a
   detector moved from 62 + j6 to 163 + j80 ohm, and the tone-on reading at
   -10 dBm into the matched load fell from 6.4 mV (schematic, CI run on commit
   fdbd8dd) to 3.0 mV on pair 4 (extracted, design run). The base
   coils are now 0.60 nH (64 - j2 ohm).

End dummies stopped the whole top
   Magic keeps the two tied dummy HBTs at the ends of the detector row, with
   every terminal on vss. With no bias their first Newton step was singular,
   and main's own check refused the tone-on pass at tt after 35 minutes.
   layout/reduce.py leaves out every device whose terminals sit on one net, as
   LVS does, which changes nothing electrically.

A dangling base feed stopped a run
   In a design run on the schematic with the test arm's gate on dref, the first
   Newton step of the test-path deck hit a singular matrix at the LNA's
   unloaded base feed (vb), and the bench's own check refused the run although
   gmin stepping recovered. A 10 Mohm load on vb cured it there. The change was
   not adopted, and the benches were left as they are.

Gate drive from dref
   In design runs on the schematic, driving the test arm's gates from dref
   instead of VDD cut the ripple share to 0.134 % at slow_hot, but the test
   arm's resistance rose to 27 ohm and the gamma bench refused load t4 at
   slow_hot (circles 0.0306 rms apart against 0.03). Not adopted
   (doc/design_review.rst, R1 to R11).

A wider test arm spread with process
   A test arm of 160 um with a 0.40 nH com coil met the ripple share in design
   runs on the schematic (0.132 % at slow_hot, 0.137 % at slow_cold), but its
   doubled junction capacitance made the arm spread with process, so that a
   calibration carried from tt to an ss or ff die would err by 0.085 instead of
   0.052 from the arm alone. Not adopted (doc/design_review.rst, S1 to S6).

main ran without mismatch under --seed
   make mc first ran main with ``signoff sim --seed``, which only moves the
   seeds of rows that have samples (``--seed 3`` gave seeds 30001 and up), and
   main's rows have none, so main ran on the nominal models for 10 minutes.
   With AZO_MC_SEED set, main now writes its own header with the kit's mismatch
   sections and that seed, and make mc checks that header.

main missed by 0.18 on the worst psrr seed
   make mc's first main run at slow_hot on seed 3 read the top's gamma as
   0.274 at 175 degrees against a reference S11 of 0.339 at 143 degrees (err
   0.182; 0.0094 on seed 6). The reference deck placed only the detectors, bias
   and LNA, so under mismatch its LNA and bias drew other values than the top's
   (6.58 mA against 5.36 mA in the LNA). The reference deck now places every
   block in azo_top's order, with the switch's com terminated apart. Its LNA
   then runs 5.34 mA and its S11 is 0.275 at 174 degrees (a stand-alone run of
   the new reference on seed 3). On nominal models the two decks give the same
   S11 at slow_hot.

main's CPU figure counted other runs
   main read its ngspice runs' CPU from os.times() around each run, while
   four runs went side by side, so a run's figure took in every child that
   ended during it (13,381 CPU s reported for 4 corners in the CI run). Each
   run's own CPU now comes from os.wait4, and main runs the tone-on pass beside
   a chain of the other three, so it adds two runs, not four, to the cores.

Model, sequencer and flow
-------------------------

Figures in this section come from design runs of one bench at one corner
(``signoff sim``) on the schematic with the extracted cores, or from Icarus and
OpenROAD runs of the model and the sequencer alone.

Pins of the model froze after a sequence
   The sequencer's testbench counted 38 pin failures against the model. With
   every pair deselected the pins' time constant is the tester's 10 Mohm into
   10.9 pF, about 109 us, and the mux's filter slept for a twenty-fifth of it
   between steps. A new request then found the pins at pair 6's old reading
   (pairs 3 and 4 read 0.94 and 1.2 mV off). The filter now wakes on every
   change of selection or detector output and decays each step over the time
   that has passed, with the target and time constant that held over it. The
   testbench then counts no failure.

Icarus would not pass the parameter file
   Icarus 13 refuses to bind a string parameter that is overridden from another
   parameter ("Unable to bind variable PARAMS"). The block modules take PARAMS
   untyped, and the testbenches pass the file as a macro (-DMODEL_PARAMS,
   -DAZO_PARAMS). Icarus also refused whole-array copies of real arrays, which
   are now copied element by element. Icarus 13 also refuses unpacked arrays as task and
   function arguments, so the S-matrix blocks (lna, spdt_switch, sixport) each
   carry their own b = S a loop rather than one shared routine.

ngspice lost the operating-point figures
   In the model's block deck, ``destroy all`` between operating points deleted
   the values that later lines printed ("no such variable"). Each figure is now
   echoed right after its own operating point. echo prints about six digits, so
   the lit-minus-dummy differences are taken inside ngspice.

Detector block run slowed by the mux
   The model's detector sweep first carried the mux and cost 51 to 59 CPU s a
   corner. Without it, 29 to 33 s, with the readings unchanged to 1e-5 and tau
   4 % shorter (1.78 against 1.85 ns at tt). The mux is left out of that run,
   and its path is taken from the operating points.

Model detectors on within their filter after det_en
   The model's pairs reached their readings within their 1.8 ns output filter
   when det_en rose. On the transistors det_en charges the detectors' base feeds
   from dref, and at tt the pairs moved by less than 1 % of their readings for
   65 ns and settled to 1 % after 115.5 ns, so a chip simulation with too short a
   settling count would pass on the model and fail on silicon. The model bench
   now steps det_en on the test path in both states of sw_test, and the model's
   pairs follow a table of that step. In design runs of that deck alone, a
   500 ns record at tt gave the same 1 % settling with and without the mux, to
   0.1 ns, and cost 27 % more CPU with it, so the mux is left out of that run.
   Against a 300 ns record at slow_hot, a 200 ns record put the slowest pair's
   1 % settling 4.3 % early (152.7 against 159.6 ns) and a 250 ns record 0.7 %
   early, so each record lasts 250 ns.

Reset released on a clock edge
   With the reset synchroniser in, main's rst_n rose at 30 ns, on a rising
   clock edge, so the release cycle depended on the bridge's edge timing. rst_n
   now rises at 5 ns, before the first edge, and the request reaches the
   controls on the third edge after it is sampled (controls at 90 ns, against
   50 ns before the synchroniser).

Testbench slips in Icarus
   ``before`` is a keyword of SystemVerilog, ``ref`` task arguments are not
   supported by Icarus 13, and ``%t`` scaled times by the model's 1 fs
   precision, so times printed a thousand times too large; times now print as
   ``$realtime`` in ns. ``$isunknown`` on a variable bit-select flagged known
   zeros, so the reset test compares each bit with ``!==`` instead. bench/logic.py
   echoed the testbench's case count to stderr, where signoff read it as a
   figure; only progress lines are echoed now.

Flow core off the row grid
   The first floorplan put the core's corner at y = 17.64 um, which the flow
   moved to 18.9 um (IFP-0028), and the detailed router then met a Metal3
   spacing violation between the clk pin and a VDD via stack that it cleared
   only near its 25th iteration. With the core on the row grid (18.9 to
   120.96 um) the route converged on its third iteration.

Datasheet and sort conditions
-----------------------------

Open RFOUT left the reference with one port
   main's reference deck with RFOUT open had a single .sp port, and ngspice
   stopped with "Only one RF Port is found" after the top runs had finished.
   Port 2 now sits on a node of its own beside the 1 Gohm that holds the open
   RFOUT, which leaves S11 unchanged.

Swept .noise left the integrated plot current
   rf's noise sweep for the datasheet found no inoise_spectrum, because a swept
   .noise leaves its integrated plot current. The deck steps back one plot
   before it reads the spectrum. A single-frequency .noise does not show this.

Detector block run singular at 50 C
   The model's detector deck leaves out the LNA, so the bias block's vb ended
   open, and at tt and 50 C ngspice found the matrix singular in every
   operating point. A 1 Gohm resistor now holds vb, and the parameters at the
   locked corners are unchanged to the last digit.

gmin stepping notes inside echoed lines
   At ff ngspice wrote its gmin stepping notes to stderr, which landed inside
   the model bench's echoed small-signal lines and broke their parsing. The
   model bench now keeps ngspice's stderr apart from the lines it reads.

Test-mode current still settling at 400 ns
   idd first read the test-mode current 100 to 200 ns after entering test
   mode, and its two halves differed by 2.3 % (7.38 against 7.55 mA at tt,
   design run). The run now lasts 1 us and reads 600 to 800 ns after entry,
   where the halves agree (7.58 mA) and idd prints their difference as
   idd_test_drift_pct.

Per-die correction
------------------

Open reference at the null of port 4
   A second reference state, the test arm with its shunt gate released so that
   the six-port sees an open, was tried on the schematic switch (design runs at
   tt). It put port 4 at 0.4 mV, near its null and below its characterised
   curve, so its ratio was unusable. The reference is the test arm with its
   shunt on, which puts every port at 5.6 to 8.2 mV.

Reference correction worse across temperature and supply
   K_i scaled from the reference state read tt at 85 C with 1.08 V 0.141 off,
   against 0.055 with the coefficients carried as they are, and -40 C with
   1.32 V 0.119 against 0.038. The shunt device's resistance follows
   temperature and VDD, so the reference moves as well as the detectors. The
   calibration now keeps the reference's temperature and VDD, and gamma
   refuses a die read more than 3 C or 10 mV away from them.

A screen on the reference's move was no process screen
   A first limit of 8 % on a reference ratio and 6 % on its P3 accepted the
   cap wcs corner 0.181 off and refused the resistor corners, which read
   within 0.019. The cap and HBT corners move q_i but barely the reference,
   and P3 follows the tester's tone level. The limit is now 25 % on a ratio,
   against a wrong state or file alone, and P3 is only printed.

A modified extraction refused by signoff
   The released-shunt trial first edited the reduced extraction of
   switch_core, and signoff sim refused it as no extraction of the cell,
   because a behavioural source is no kit device. The trial used a copy of
   the schematic core instead, outside the project.

Two fault builds raced for the kit's temporary file
   In the CI run of commit 625ea5b the two planted filter faults rebuilt the
   cores side by side, and one build stopped because the other had removed
   /tmp/via_stack_code_pre.py, which the kit's PCell library writes and
   removes under a fixed name. The fault counted as not caught. The layout
   rule now gives each build its own temporary folder under build/tmp.

Route slowed by the new pins
   With ref_mode and ref_on added, the flow placed clk on the left edge
   0.10 um from a VDD via stack on Metal3, and the detailed router spent
   7.6 minutes of a 9.8-minute flow on that one spacing fault, close to the
   bench's 10-minute time-out. The pins now go on the top and bottom edges
   only (PLACE_PINS_ARGS in flow/config.mk), and the flow took 2.8 minutes with
   the same slacks met and no violation.

main measured a vector it had not saved
   main's new check of ref_on at each ready first failed in a design run at
   tt with "no such vector as v(ref_on)", because the deck saves only the
   vectors that it names. ref_on is now in the save list. The run had read no
   figure, so nothing wrong was recorded.

Readout at sort
---------------

A die borrowed another die's offsets
   With the die column and averaged repeats, a file of two dies in which die B
   had no tone-off row read B's pairs against die A's tone-off row, because
   the file then held a single tone-off row and the rule let every load share
   it. The readout test of two dies found it before any bench used the column.
   Offsets are now taken only from rows of the same die.

Meter row missed at 5 uV
   The carry bench read tt's sample 1 at 0.0502 through a meter of ±5 uV read
   twice a state (50 seeded draws, design run at tt), against 0.0485 with an
   exact meter, because the correction already leaves that sample within
   0.0015 of the specification's 0.05. Four readings a state gave 0.0503. The
   datasheet therefore asks for ±2 uV, which read 0.0492 in make meter on
   commit 316e80e, and records what a coarser meter would need of the
   detectors.

decompose refused the reference row of the new test file
   Once the gamma bench wrote the reference state into test9.csv beside the
   nine loads (commit 88cfc01), transfer/decompose.py stopped on "no known Γ
   for load ref", because its own reading loop took every tone-on row as a
   test load. It was found while make transfer was rebuilt, before any record
   was written from it. decompose now reads the test state through
   azo-reflect's own code, which leaves the rows with ref_on high out. make
   decompose has not been run again since.

The die's own noise refused most dies at sort
   The readout refused a die file whose two readings of a pair lay more than
   4 uV apart, the span of a ±2 uV meter, and the meter table counted no
   other error. The noise bench (.noise of the pins with each pair selected,
   weighed by the sort flow's 1 ms readings) found that two back-to-back
   readings differed by 2.3 to 4.1 uV rms from the die's own 1/f noise, so
   91 to 100 % of die files were refused at the four corners (commit 32c0ec9,
   on the schematic with the extracted cores). Most of it came from the
   1 um x 1 um emitter resistors (318 nV/rtHz at the pins at 10 Hz at tt),
   then the loads and the HBTs' base current noise in the 2 kohm base feed.
   The emitter resistors grew to 10 um x 12.35 um, the loads to two 6 um x
   21.09 um halves, and the base feed fell to 100 ohm, which took the 10 Hz
   noise from 532 to 101 nV/rtHz at tt (the halves became one resistor of the
   same area below; make corners on commit 5e6663e, same netlists). The readout's repeat rule now allows
   the meter's span and four times the die's worst rms difference of 1 uV,
   and the carry bench and make meter add the die's noise to every reading.

A joint of two load halves was a singular node
   The first low-noise load was two 6 um x 21.09 um rppd halves in series, to
   fit the 26 um band. In make corners on commit 1f4906c, ngspice's first
   operating-point iteration found the joints of two pairs singular, and main
   at tt stopped on that warning (psrr at tt sample 7 printed it too and went
   on). The joint was a node of the two resistors and its wire capacitance
   alone. The load is now one 6 um x 42.44 um rppd in a band of 46 um, and
   main at tt runs without the warning.

The model's detector block run stopped at 1.29 V
   In make transfer on commit 5e6663e, the model's sweep of supply stopped at
   1.29 V, because ngspice warned of a singular matrix at o4 in the detector
   block run and the bench treats that warning as a failed run. The output
   node meets the rest of the circuit through its rppd filter resistor alone
   at DC. The step is missing from doc/transfer.rst. Not repaired; the locked
   corners' runs print no such warning.

The carry bench's .noise aborted
   The first noise deck of the carry bench took the test path's tone source
   as the input of .noise. That source has no AC magnitude, and ngspice's
   noise analysis stopped on "Too many iterations without convergence" at
   every pair, so no spectrum was written and the bench failed (design run at
   tt). The noise deck now gives the tone source an AC magnitude of 1, as the
   noise bench does.
