Design review
=============

The plan of azo-reflect-lna was reviewed before any circuit was designed, and
again by a second reading of the plan and the specification. Each finding below
has a failing case worked by hand, a fix, and the test or run that covers it.
The status column of the first table says what was run on the first-cut
transistors. The later tables cover the review of those transistors and of the
change to the bias, detectors and mux that followed. Figures name the run that
made them. Figures before the drawn core come from the schematic, and those
from the extracted switch and detector cores say so.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R1
     - An Nx = 1 reference at 100 uA mirrored straight to 6 mA needs about 60
       emitters. Their C_mu limits the stable gain at slow_hot to 9.9 dB, and
       to 8.4 dB from the antenna after the switch.
     - serious
     - IREF is scaled to 0.6 mA in an sg13_lv mirror, which feeds an Nx = 1
       npn13G2 reference mirrored 1:10 into the Nx = 10 LNA.
     - The rf bench prints ic_finger_ma beside gain_min_db. CI run on
       f5592d3: 0.537 mA a finger and 9.28 dB at slow_hot, 0.601 mA and
       10.83 dB at tt.
   * - R2
     - An equal divider puts about -13.5 dBm on p3. The lit collector falls to
       about 0.2 V, the reference saturates and every ratio P_i/P_3 is wrong.
     - serious
     - Every detector port is held between -45 and -28 dBm over the sweep and
       all fifteen loads; p3 is tapped down through a 17 dB pad; the sweep runs
       from -18 to -4 dBm.
     - The gamma bench prints vce_lit_min_v, the lowest lit collector over the
       sweep and the fifteen loads. CI run on f5592d3: 0.878 V at tt,
       0.780 V at slow_hot, 0.748 V at slow_cold and 0.958 V at fast_cold.
   * - R3
     - At -16 dBm on the DUT port the LNA's current rises by 35 to 60% and its
       reflection moves by 0.055 to 0.10 from its small-signal value.
     - serious
     - The six-port sets about -31 dBm at dut, main compares the reading with
       the small-signal S11 of the LNA at com, and a tone-off pass removes
       each die's pair offsets.
     - The main bench prints err and lna_ic_test_ma. CI run on f5592d3: err
       0.003 at tt, 0.003 at slow_hot, 0.004 at slow_cold, 0.004 at fast_cold; LNA current in test mode 6.06 mA at tt, 5.39 mA at slow_hot, 5.22 mA at slow_cold, 6.79 mA at fast_cold.
   * - R4
     - With equal \|q\| at 0, 120 and 240 degrees, swapping v4 and v5 moves every
       load to its mirror image with zero residual.
     - serious
     - Unequal \|q\| (1.28, 1.89 and 2.55 at tt, from an .sp run of the
       sixport schematic during design), and the gamma command tries
       the other five orders of v4 to v6 on a file of three or more loads.
     - ``test_symmetric_set_swap_refused`` and ``test_swapped_order_refused``
       (synthetic readings) and ``test_tt_readings_in_wrong_order_refused``
       (the gamma bench's tt readings in each of the five wrong orders) pass.
   * - R5
     - The six loads 50, 50 +- j25, 50 +- j50 and 50 + j100 ohm all lie on
       the circle \|G - 0.5\| = 0.5, so the fit is singular.
     - serious
     - cal checks the condition of the load geometry (limit 300) and of the
       fit (limit 1e5) and stops with an error.
     - ``test_ill_conditioned_loads_refused`` and
       ``test_cli_refusal_writes_nothing`` pass (condition 1.5e16 for these
       loads, 3.8 for bench/cal6.csv).
   * - R6
     - Under mismatch the calibration and the whole-top deck hold different
       devices, so the detectors are calibrated on one instance and read on
       another.
     - serious
     - Both decks place sixport, spdt_switch, det_array and test_mux first
       and in that order, and loads are ideal bench elements.
     - main prints offset_delta_uv, the largest difference between the
       tone-off pair readings of the two decks. Not run under mismatch yet,
       because make mc is not built.
   * - R7
     - With the pair driving its pin (tau of 33 to 47 ns) settling cannot meet
       20 ns, and STEP = 15 leaves 0.6 mV on a weak reading.
     - serious
     - settle_ns is taken at the detector outputs with the mux deselected,
       pin_settle_ns is printed apart, STEP = 26 in the first cut (8 since
       the repairs, see D7), pair 3 is selected during SETTLE, and the
       filter tau is about 2 ns.
     - CI run on f5592d3: settle_ns from 13.9 (slow_hot) to 19.1
       (fast_cold), pin_settle_ns from 124 to 197 (first selection from 0 V,
       tone off, pins without the pad cells). The run with self-heating off
       has not been made.
   * - R8
     - The time-point count of the plan's benches was 41 to 50 minutes on
       eight cores against CI's aim of 30.
     - serious
     - Benches restated in time points; psrr uses a step and one 10 MHz
       period; main is listed first.
     - See the table of time points below.
   * - M1
     - The 20 mA logic load at 10 MHz adds ripple at exactly the psrr test
       frequency.
     - minor
     - Supply rejection is the ratio of Fourier components at the IP's VDD
       node and at the differential output over one whole period.
     - psrr does so. The comparison with and without the load has not been
       run.
   * - M2
     - The LNA was booked at 7 mA and its corners did not match the bias
       spread.
     - minor
     - 6 mA at typical, 5.1 to 6.9 mA over corners.
     - rf in the CI run on f5592d3: 5.22 to 6.72 mA.
   * - M3
     - The first selection charges both pins from 0 V.
     - minor
     - Pair 3 is selected during SETTLE.
     - The sequencer does so (Icarus testbench, and the main bench's d_cosim
       run).
   * - S1
     - The main bench's 10 MHz load cancels over a 100 ns ready window. Logic
       that draws 20 mA in a tone-on window but not in the matching tone-off
       window shifts VDD by 10 mV between the two readings, which at the
       permitted 36 dB is an error of up to 0.06 in gamma.
     - serious
     - main draws the 10 MHz load during the tone-off pass and 1 MHz bursts
       of steady 20 mA during the tone-on pass. The rejection needed follows
       from the 0.002 allowed for ripple: about 64 dB from DC for a 5 mV
       reading, and 78 dB for the permitted 1 mV.
     - main applies the bursts. The rejection is not there yet: psrr gives
       44.5 dB at tt without mismatch (``signoff sim ... psrr --samples 0``),
       and 26.0 dB at tt and 22.1 dB at slow_cold in the worst of 8 mismatch
       samples (CI run on f5592d3). Listed as
       ripple_rejection and azo:spec:psrr in signoff/pending.
   * - S2
     - A single die whose load puts equal power on two ports is refused by
       the swapped-order check, although its reading is right.
     - serious
     - The order is judged on the pooled residual of three or more distinct
       loads; a single die gets the residual limit alone.
     - ``test_single_die_with_equal_readings_accepted`` (gamma = -0.19 with
       v4 equal to v5) and ``test_pooled_order_check_picks_best_alternative_in_both_orders``
       pass.
   * - S3
     - With no 290 K reference, the 50 ohm source of a .noise deck takes the
       circuit temperature, which flatters the noise figure at 85 C.
     - serious
     - The rf bench takes NF against a 290 K source. Its .sp ports are
       noiseless in .noise, so the output noise holds the circuit alone, and
       NF = 1 + inoise^2 / (4 k 290 K 50 ohm).
     - rf in the CI run on f5592d3: 3.68 dB at slow_hot, 2.73 dB at tt.

Review of the first-cut transistors
-----------------------------------

The first cut was read block by block and its CI run repeated. Each finding was
repaired on the schematic. "Design run" means ``signoff sim signoff/azo.toml
BENCH --corner C`` during design; "CI run" means the closing run of ``.ci/run``
named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - D1
     - S21 peaked at 17.5 GHz, and gain_min at slow_hot was 9.28 dB, 8.94 dB
       with an estimate of the drawn switch.
     - serious
     - The peak is the device's own roll-off, not a mistuned load: S22 was
       already -35 dB in band. The load shunt is now rsil (its +3100 ppm/K
       damps hardest at fast_cold), the emitter coil 46 pH, the load coil
       0.27 nH and the output arm 234 fF.
     - rf prints gain_peak_ghz, k_min and k_min_ghz. Design runs: gain_min
       10.14 dB at slow_hot (11.90 tt, 11.51 slow_cold, 13.38 fast_cold), K at
       least 1.128 (at 17 to 19 GHz), so the aim of 10.5 dB at slow_hot is
       missed and K above 1.1 was kept, as the trade allows. With the
       drawn-switch estimate 9.87 dB at slow_hot. The spread between slow_hot
       and fast_cold grew from 2.8 to 3.25 dB.
   * - D2
     - At slow_cold the PMOS copies had 0.15 to 0.22 V across them; the LNA
       current moved by 124 %/V and idet by 74 %/V of VDD.
     - serious
     - The mirror's diode side is held at the copy's drain voltage (vref) by
       xmc and xmr. The detectors take their bias from the IREF diode itself,
       with no PMOS and no resistor from VDD.
     - rf prints lna_ic_vdd_pct_v, psrr prints idet_vdd_pct_v. Design runs:
       LNA current 4.2 %/V at slow_cold and -3.7 %/V at slow_hot, but 15.8 %/V
       at tt and 38 %/V at fast_cold, most of it the LNA's own self-heating
       (about 9 K per volt at 1.4 kK/W), which a diode-connected reference
       cannot follow. idet moves by 0.5 %/V at tt.
   * - D3
     - psrr was 22.1 to 26.0 dB in the worst of 8 samples.
     - serious
     - Each detector is four separate npn13G2 with a shared 330 ohm emitter
       resistor, under an NMOS cascode whose gate sits on the quiet reference.
       Bias from IREF alone.
     - psrr row, 8 samples. Design runs (before the cascode was lengthened):
       worst 55.5 to 61.0 dB. CI run: worst 57.6, 55.6, 53.3 and 61.2 dB at
       tt, slow_hot, slow_cold and fast_cold. ripple_share_max_pct, the
       project's own row at 0.25 %, is 0.18 % at tt and 0.10 % at fast_cold
       but 0.36 % at slow_hot and 0.32 % at slow_cold in the CI run (attempt
       1, pending). Most of it is the switch:
       its series gate is driven at VDD, so its on-resistance and the
       reflection at dut follow VDD (0.03 % with the switch on a quiet supply).
   * - D4
     - main's burst load did not reach p3's window, so the ripple case was
       not exercised.
     - serious
     - main draws 20 mA at 10 MHz until the readout starts, then a steady
       20 mA through the whole tone-on readout and nothing through the
       tone-off readout, so every pair is read 10 mV apart. Every deck places
       sixport, switch, detectors, mux and bias first and in that order.
     - main at every corner. CI run: err 0.0074, 0.0082, 0.0087 and 0.0088
       at tt, slow_hot, slow_cold and fast_cold. make mc, which would run it
       on the worst psrr seed, is not built yet.
   * - D5
     - rf ended the switch's test arm in 50 ohm and one HBT.
     - minor
     - rf loads it with the six-port, the detector array and the bias, with
       det_en low.
     - rf. The gain at tt did not move (11.90 dB).
   * - D6
     - The pads were left out of main and settle because a rising pin stalled
       ngspice.
     - serious
     - The kit's dantenna model (in the pad's secondary protection) jumps in
       current and stored charge at a reverse bias of 3 n Vt, and a pin
       rising from 0 V at the tone's step cannot cross that point. The
       benches drive the pads' iovss at -0.2 V, so the junctions start beyond
       it. Pad leakage rises from 0.63 to 0.75 nA a pin at ss and 85 C.
     - main and settle carry the pads. Design run of the test path and mux
       at tt, a 12 ns pin rise at the tone's step: 3489 points in 29.5 s,
       against a stall after 140 ps before. The pads
       still cost about 3.5 times as much a point as the path without them.
   * - D7
     - CI took 106 minutes and 227 CPU-minutes.
     - serious
     - Pins driven from lower impedance (1.85 kohm detector loads, 0.24 kohm
       mux gates), so SETTLE 10, STEP 8 and DWELL 1 replace 10, 26 and 5.
       main's four ngspice runs start side by side. Tone-off passes run at a
       50 ps step. The test-mode benches run at 8 points a period with the
       warped tone. psrr covers 150 ns instead of 430.
     - The time table below. The CI run took 42.9 minutes on eight cores,
       within 45, and 284 CPU-minutes, over the budget of 200 (pending).
   * - D8
     - settle was 19.1 ns at fast_cold.
     - minor
     - Shorter output filter (1.6 ns) behind the cascode.
     - settle in the CI run: 8.4 ns at tt, 10.1 at slow_hot, 9.8 at
       slow_cold and 7.0 at fast_cold.
   * - D9
     - ``make setup`` failed where the system Python is externally managed,
       and a binary file made azo-reflect stop with a traceback.
     - minor
     - A virtual environment under build/; every input file is read as UTF-8
       and refused with status 2 when it is not text.
     - ``test_binary_or_non_utf8_file_refused`` (binary, Latin-1 and NUL
       bytes, in each of the four file roles) and
       ``test_binary_file_refused_by_installed_command`` pass.

The planned corner work was reviewed once more (P1 to P5). P1 set the CPU
budget and the drawing of the core in .ci/run, P2 added the ripple share, P3
moved the ripple case into psrr under mismatch and put the blocks in one order,
P4 moved R6's offset comparison to the detector outputs (main prints
offset_delta_uv from xtop.o3 minus o3d and so on), and P5 set the trade of gain
against K recorded under D1.

Review of the bias, detector and mux change
-------------------------------------------

The change to the bias, det_array and test_mux was given to a reviewer with only
the specification and a description of the change. Its first form buffered the
pins with NMOS followers. The findings led to a second form, without followers,
which a second reviewer read the same way. Both reviewers checked their numbers
in their own small ngspice runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - C1
     - Four Nx = 1 detectors on a reference of one Nx = 1 at 100 uA run
       400 uA a side, and a 2.4 kohm load would need 0.96 V.
     - serious
     - A 330 ohm emitter resistor shared by the four sets 27 uA a device.
     - psrr and gamma print the operating points.
   * - C2
     - A follower at the pins turns the supply's common-mode ripple into a
       differential error through its level-dependent gain: 24.7 dB at a
       50 mV lit-to-dummy difference.
     - serious
     - The followers were dropped. The mux drives the pins from the
       detectors' own outputs.
     - main at every corner.
   * - C3
     - vcas taken at the iref pin, 0.15 V above the diode, leaves 53 mV to a
       1.08 V rail for whatever sources IREF in service.
     - serious
     - The pin sits on the diode, and vcas is a filtered copy of it. The
       cascode is 80/0.5 um for the least Vgs.
     - gamma prints vce_lit_min_v.
   * - C4
     - main at 900 ns with the pads costs 21 to 38 minutes a corner.
     - serious
     - Tone-off at 50 ps, the four runs side by side, 8 points a period.
     - The time table. Not met yet.
   * - C5, E6
     - A 75 mV pair step needs 66 ns with a follower, and without one tau is
       about 18 ns at 600 ohm; STEP 6 leaves 76 uV.
     - minor
     - With 1.85 kohm loads tau is about 29 ns. STEP 8 leaves a residue that
       differs between the passes only by the previous pair's signal times
       e^-5.5.
     - settle prints pin_step60_ns (233 ns at tt); main's err.
   * - C6, E4
     - det_en rising pulls dref down by charge sharing, the LNA reference
       collapses for about 100 ns, and in test mode the LNA runs 3 to 8 %
       low because the detectors' base current comes from IREF.
     - minor
     - SETTLE 10 (200 ns) plus STEP 8 before pair 3 is read. main's
       reference is the LNA's S11 at its test-mode bias.
     - main prints lna_ic_test_ma. CI run: 6.09, 5.69, 5.92 and 6.58 mA
       against 6.09, 5.79, 5.89 and 6.51 mA in normal mode (rf), so the shift
       that the review estimated was not seen.
   * - C7
     - A follower's gain is not common to every pair.
     - minor
     - No follower.
     - none needed
   * - C8
     - An NMOS pass device for dref would have 0.22 V of gate drive.
     - minor
     - PMOS xmp4.
     - rf and psrr
   * - E1
     - The whole-top run still misses CI's time.
     - serious
     - As C4.
     - The time table. Not met yet.
   * - E2
     - The PMOS switch dref to idet has its well on VDD, so body effect puts
       VDD into the base-current drop: 3.3 to 79 %/V.
     - serious
     - The well of xmp4 sits on dref.
     - psrr prints idet_vdd_pct_v.
   * - E3
     - Four bases load the step-up: the input moves to 47 + j96 ohm and the
       signal falls to 0.6 times.
     - serious
     - Lb 0.74 nH and Rb 1.2 kohm bring the input back to 61 + j4.6 ohm.
       The weakest signal is 3.2 mV at slow_hot in the CI run (psrr,
       8 samples).
     - psrr prints each pair's signal.
   * - E5
     - With vcas on Vbe a small cascode leaves 0.21 to 0.33 V on the
       collector.
     - minor
     - An 80/0.5 um cascode, whose Vgs is 60 to 70 mV below a 40/0.3 um one.
     - gamma prints vce_lit_min_v.

Review of the test arm's gate drive
-----------------------------------

The ripple share misses its own row at the slow corners because the test arm's
series gate sits at VDD. One change was proposed: the inverter that drives the
test arm's gates takes its supply from the bias block's vcas instead of VDD.
A reviewer given only the specification and a description of the change broke
it with its own small ngspice runs (schematic switch and bias, no six-port, no
mismatch).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - The cascodes' Cgd couples VDD into the 20 kohm vcas node, so the gate
       sees -14 dB of ripple at 10 MHz, and a low gate makes the switch six
       times as sensitive: 0.40 % at 10 MHz against 0.33 % today.
     - serious
     - The gate supply was moved to dref, the diode node itself (-48 dB at
       10 MHz in the reviewer's run).
     - psrr at slow_hot and slow_cold, 8 samples (design runs below).
   * - R2
     - The first design run used an ideal 0.85 V, while vcas is 0.742 V at
       slow_hot.
     - serious
     - The design runs were repeated with the real bias.
     - As R1.
   * - R3
     - The test arm's resistance rises from 10.7 to 26.9 ohm at slow_hot and
       its loss from 1.5 to 2.8 dB.
     - serious
     - Not fixed. This finding is why the change was not adopted (below).
     - gamma at slow_hot (design run below).
   * - R4
     - The description overstated dref: 0.860, 0.790 and 0.742 V at -40, 27
       and 85 C.
     - minor
     - Noted. The figures here use the kit's values.
     - Reviewer's operating points.
   * - R5
     - A weaker gate compresses the test arm at -10 dBm by 0.07 dB into a
       5 ohm load, about 0.008 in gamma.
     - minor
     - As R3.
     - As R3.
   * - R6
     - The antenna shunt is weaker in test mode and isolation falls from 26.0
       to 22.0 dB.
     - minor
     - None needed for a terminated antenna pad at sort.
     - Reviewer's .sp run.
   * - R7, R8
     - Power orders: with VDD off and IREF on, the test arm's gates sit at
       0.79 V. With IREF off, the test arm never turns on.
     - minor
     - None needed at sort, where IREF comes first.
     - Reasoning.
   * - R9
     - xmp2 needs its own well on the gate supply, apart from VDD's.
     - minor
     - Would have been drawn so.
     - Reasoning.
   * - R10, R11
     - The load on vcas at the sw_test edge and normal mode were checked and
       found without fault.
     - none
     - None needed.
     - Reviewer's transient runs.

With the gate supply on dref, design runs on the schematic gave a worst ripple
share of 0.134 % at slow_hot and 0.072 % at slow_cold (psrr, 8 samples each,
worst supply rejection 56.2 and 57.2 dB), within the project's 0.25 %. The
gamma bench at slow_hot then refused load t4, because its three circles missed
one another by 0.0306 rms against the limit of 0.03, and the calibration's own
fit rms rose from 0.0016 to 0.045. The weak test arm makes the six-port's
network depend on the load, which the calibration cannot absorb. The change
was therefore not built. The ripple share stays open in signoff/pending with
both attempts.

Review of a wider test arm
--------------------------

A third change for the ripple share widened the test arm's series device from
80 to 160 um (32 fingers), left its gate on VDD, and took the com coil from 0.55
to 0.40 nH to tune out the larger off capacitance in normal mode. The core was
drawn with the test arm twice the antenna arm's width, and it passed DRC, LVS
and the core rows (test-arm loss 1.06 dB and isolation 21.1 dB at worst, on the
extracted core). A fresh reviewer, given only the specification and a
description of the change, broke it with its own runs of the switch alone at
the four corners.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - S1
     - In production the coefficients come from characterisation. With the
       test arm's error box taken at tt and applied to a die at ss or ff (27 C,
       1.2 V), the arm alone leaves an error of 0.085 and 0.089 in Gamma over
       loads out to 0.9 (0.061 and 0.064 out to 0.6), against 0.052 and 0.054
       (0.038 and 0.039) with today's arm. The doubled junction capacitance
       spreads the arm's phase by 1.35 degrees across process instead of 0.9.
     - serious
     - Not fixed. This finding is why the change was not adopted (below).
     - Reviewer's .sp runs of the switch at mos_ss and mos_ff with res_wcs and
       res_bcs.
   * - S2
     - The first psrr run used the 0.55 nH coil, and no calibration was run.
     - serious
     - psrr was rerun with the 0.40 nH coil at slow_hot and slow_cold, and
       gamma at slow_hot (below).
     - Design runs on the schematic.
   * - S3
     - The arm's sensitivity at 24.125 GHz falls only by 0.56 times, so the
       row is met partly through a term of the other sign.
     - minor
     - Recorded. The same cancellation shows in the gate-drive change above.
     - Reviewer's arithmetic.
   * - S4
     - com carries 129.6 fF in normal mode and 139.0 fF in test mode, so the
       two modes no longer load it alike; 0.38 nH would be the best coil.
     - minor
     - A model of the switch must take each arm's own parameters.
     - Reviewer's .sp runs.
   * - S5
     - The test arm's gate settles in 23 ns instead of 12 at slow_hot, and
       both series gates are above 0.5 V for 1.7 ns when test mode ends.
     - minor
     - None needed. The RF nodes sit at 0 V DC, and SETTLE is 200 ns.
     - Reviewer's transient runs.
   * - S6
     - Antenna-to-com loss rises from 1.18 to 1.33 dB at slow_hot.
     - minor
     - None needed. It agrees with the rf runs below.
     - Reviewer's .sp runs.

Design runs on the schematic with the change gave a worst ripple share of
0.132 % at slow_hot and 0.137 % at slow_cold (psrr, 8 samples each, worst supply
rejection 58.6 and 58.3 dB), a Gamma error of 0.0012 at slow_hot (gamma), and in
normal mode gain_min 10.04 dB against 10.14 and NF 3.92 dB against 3.69 at
slow_hot (rf). The ripple share is worth about 0.004 in Gamma at the row's
limit, while S1 moves the error of a calibration carried across process by
about 0.03, so the change was not built. The ripple share stays open in
signoff/pending after three attempts.

Review of the corner work and the drawn core
--------------------------------------------

The landed corner work and drawn core (commit 37ff2e1) were read for their
behaviour in real use, and the reviewer's cases were measured on the landed
benches. Q3 and Q5 are repaired or counted here, and Q4 is measured by make
crossings. Q1, Q2 and Q6 belong to the datasheet's work, which measures and
states them, and are open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and status
   * - Q1
     - Every bench ends RFOUT in an ideal 50 ohm, while the LNA at com has
       abs(S12 S21) of 0.53 to 0.63. A 50 ohm termination of 20 dB return loss
       at its worst phase moves the read Gamma by 0.054 to 0.064, an open
       RFOUT by 0.55 to 0.66, and the residual check accepts both.
     - serious
     - Measured and stated. rf keeps RFOUT of the LNA at com as its own port
       and prints lna_s12s21_max and the worst move of the input reflection
       for RFOUT open, shorted and at 15, 20 and 30 dB return loss. make
       corners records main at tt with RFOUT open. The datasheet's wafer-sort
       conditions ask for 30 dB at RFOUT and give every move, and RFIN's, by
       corner. The repair, more reverse isolation in the LNA, is not built
       and stands in signoff/pending as rfout_termination.
     - rf, design runs on 446fe78 and the CI run on a1a5619 alike (schematic
       with the extracted cores), tt / slow_hot / slow_cold / fast_cold:
       abs(S12 S21) 0.593 / 0.533 /
       0.610 / 0.629, rfout_shift_15db 0.107 / 0.096 / 0.111 / 0.114, 30 dB
       0.019 / 0.017 / 0.019 / 0.020. main at tt with RFOUT open (design run
       on b925840): read Gamma 0.861 at -166.4 deg, 0.024 from the LNA's S11
       with RFOUT open and 0.619 from its S11 in 50 ohm. RFIN open or shorted
       at any phase moves the reading by at most 0.0028 (doc/rfin_term.py on
       the model's switch in the test state, CI run on a1a5619).
   * - Q2
     - Coefficients carried from one die to another miss 0.05 through
       mismatch alone (0.028 to 0.099 on four samples at tt), and the residual
       check accepts every one.
     - serious
     - Measured and stated. make transfer carries tt's calibration to four
       mismatch samples at tt, to ff and ss at 27 C and 1.2 V, to tt at 85 and
       -40 C and at 1.08 and 1.32 V, as it is and with K_i refitted from the
       die's matched load, and sweeps temperature, supply and process alone on
       the model. The datasheet's calibration section gives the table and says
       that the carried coefficients are the limit of the reading. The per-die
       correction from standards held on the chip is not built and stands in
       signoff/pending as carried_calibration.
     - make transfer on bab9c74 (doc/transfer.rst, gamma bench on the
       schematic with the extracted cores): samples 0.058, 0.085, 0.099 and
       0.028 as they are, 0.020 at worst with K_i refitted; ff 0.313, ss
       0.297 (0.191 and 0.203 refitted); temperature and supply within 0.028.
       The model's sweep agrees with the transistors within 0.006 at every
       condition that both ran and finds every temperature and supply step
       within 0.05, and the limit 16 % (ff) to 40 % (hbt) of the way from tt
       to a process corner.
   * - Q3
     - A rising test_req inside a flop's capture window could leave phase in
       SETTLING with sw_test, det_en or sel at 0, and the split never healed.
       ready lasted one 20 ns cycle against a meter aperture of 1 ms.
     - serious
     - test_req passes two synchroniser flops, rst_n is asserted at once and
       released on the second edge, and every output is reloaded on every
       edge from the decode of the next state, so a split heals in one edge.
       The tester stops clk while ready is high (README, Test sequence).
     - logic bench, 27 cases: sequence order, ready and idx, pins against
       the model's settled reading through a 1 ms hold with clk stopped, an
       abort, a reset mid-sequence, two requests back to back, a split state
       forced into the outputs, and 20 fixed-seed test_req offsets across a
       period. CI run on 302b217: 0 failures, 0 unknown outputs
       after reset, and the planted early ready caught (failures above 0).
   * - Q4
     - ip/coil.spice has Q = 15 at 24.125 GHz at every frequency and
       temperature, while a spiral's loss follows the square root of
       frequency and rises about 0.4 %/K.
     - minor
     - make crossings (or make coils alone) runs rf with every coil at
       Q = 10, 15 and 20 at slow_hot and fast_cold, each Q from its own copy
       of ip/coil.spice under build/. The LNA is unchanged, since every row
       was met. A coil model whose loss follows frequency and temperature is
       still open.
     - make coils on commit 320cbe6 (doc/crossings.rst, schematic with the
       extracted switch and detector cores): gain, nf, s11 and k met in all
       six cases. Least gain 9.60 dB (slow_hot, Q = 10), least K 1.07 at
       17.4 GHz (fast_cold, Q = 20). The Q = 15 cases print the figures of
       the CI run of commit 878c794 to the last digit. A spiral with Q = 15
       at 24.125 GHz and 27 C, whose loss follows the square root of
       frequency and 0.4 %/K, has Q = 12.2 in band at slow_hot, inside the
       cases, but 17 to 18 from 17 to 19 GHz at fast_cold, where Q = 20
       gives only 14 to 16. A design run at fast_cold with every coil at
       Q = 24, which gives 17 to 19 there (signoff sim
       crossings/azo_coils.toml rf -D q=24), had K = 1.04 at 16.9 GHz. The
       model's series resistor also carries DC, so the LNA current moves
       with Q (0.573 to 0.583 mA a finger at slow_hot and 0.627 to 0.664 at
       fast_cold, from Q = 10 to 20), which a spiral with its lower DC
       resistance would not follow.
   * - Q5
     - CI took 31.9 minutes and 224 CPU-minutes on a clean clone of 37ff2e1.
       The model bench adds a fifteen-load transistor run a corner, and the
       flow its own time.
     - serious
     - Counted first (time table below). Each of the twelve fifteen-load runs
       (gamma, model and main's calibration at four corners) now has six sweep
       levels and 18 ns states, a third fewer points. The model's filter fault
       reruns the model bench at slow_hot alone.
     - CI run on 302b217: 14.3 minutes and 91 CPU-minutes, with the model
       bench, the flow and both new faults in (time table below).
   * - Q6
     - The residual check refuses a reading only when one circle is off by
       about 0.09, and never a common scale error.
     - serious
     - Stated, and the limit kept at 0.03. Every good same-die reading has a
       residual of 0.0040 or less, and a limit of 0.004 would refuse every
       reading carried as it is and wrong by more than 0.05, but also 28 of
       the 59 carried readings within 0.05, because the residual does not
       follow the error. The datasheet names the cases that the check lets
       through.
     - make transfer on bab9c74: at 0.03 the check passes every wrong reading
       of samples 1 to 3 (up to 0.099) and 8 of 9 at ff (up to 0.313), and
       refuses every load at ss; 175 good same-die readings from that run and
       the CI run of 878c794.

Review of the model, the sequencer's flow and the datasheet
-----------------------------------------------------------

The landed design of commit ba15f29 was read again for its behaviour in real
use. T1, T2 and T5 are repaired in azo-reflect, T3 in the model, and T4 is
measured.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and status
   * - T1
     - A sort file holds one load, so the order check, which needs three,
       was skipped. v4 and v5 swapped in main's lna.csv at tt read 0.23 off
       with a residual of 0.003 and were accepted.
     - serious
     - A reading file may carry idx3 to idx6, the sequencer's idx read at
       each column's ready, and every row must show 0, 1, 2 and 3. A file of
       fewer than three loads without them is refused, since its order cannot
       be checked. main writes the idx that it reads at each ready.
     - tests/test_calibration.py: one tt load without idx refused, with idx
       read within 0.05, with v4 and v5 filled in the wrong way and their idx
       beside them refused. The nine-load order check is unchanged
       (tests/test_tt_readings.py, five wrong orders refused).
   * - T2
     - cal never limited its fit. The names of c2 and c6 exchanged in
       main's cal.csv at tt fitted with rms 0.052 and read the LNA 0.36 off.
     - serious
     - cal refuses a fit whose standards miss by more than 0.01 rms (right
       fits leave 0.0002 to 0.0027 over the 17 dies of the decomposition
       below), and gamma refuses a cal.json above that limit or without it.
     - tests/test_calibration.py: the exchanged names in the tt readings
       refused; a cal.json with rms 0.052 or none refused.
   * - T3
     - The model's pairs turn on within their 1.8 ns filter after det_en,
       while on transistors the base feeds charge for 200 ns or more.
     - serious
     - A block run steps det_en with the tone on in the test state and in
       the reference state, and the model's pairs follow the mean of the two
       records as a table of each pair's share of its swing against time.
       The transistors overshoot near 68 ns at tt and then creep in, which a
       delay and one time constant cannot follow. The model bench prints
       den_settle_ns, den_settle_pred_ns and their ratio, which the row
       model_den_settle holds between 0.9 and 1.1 at the four corners. The
       reference state's edge comes about 0.5 ns after the test state's, and
       the mean does not model that gap.
     - Design runs of the model bench on the extracted cores (branch commits
       f9dae83 to e88f4a0, doc/model.rst): transistors 115.5, 158.5, 132.6
       and 91.6 ns to 1 % at tt, slow_hot, slow_cold and fast_cold, the
       model within 0.7 to 1.7 %. The sequencer's testbench with the new
       parameters: 0 failures.
   * - T4
     - make transfer moved temperature and supply one at a time.
     - serious
     - Both ends run together (below): tt's coefficients carried as they are
       read 85 C with 1.08 V 0.055 off and -40 C with 1.32 V 0.038 off, so
       coefficients taken at 27 C and 1.2 V do not serve every sort
       condition. With the reference correction the die must be read at the
       condition at which the reference was characterised: azo-reflect keeps
       the condition with the reference and refuses a die read more than 3 C
       or 10 mV from it.
     - make decompose (doc/decomposition.rst). tests/test_reference.py: a die
       read at 85 C or 1.08 V against a 27 C, 1.2 V calibration refused.
   * - T5
     - A load without its own tone-off row took the average of every tone-off
       row in the file, and nothing refused abs(Gamma) of 1 or more.
     - serious
     - A load takes its own tone-off row, or the file's only one, and is
       refused when the file holds several. A reading with abs(Gamma) above
       1.05, beyond the unit circle by more than the specification's 0.05, is
       refused.
     - tests/test_readings.py and tests/test_calibration.py: the shared and
       refused offsets, a load read at abs(Gamma) 1.03 and one refused at 1.08.

Per-die correction from the reference state
-------------------------------------------

In production the coefficients come from a characterised die, and carried as
they are they read a mismatch sample at tt up to 0.099 off and ff or ss about
0.3 off. The carried error was first split into its parts, by carrying one part
of tt's calibration at a time into each die's own calibration. The second
table tries K_i scaled from a state that the die holds, and the third gives the
moves of that state. make decompose ran on commit 17d8af5, and again on 811f235
with ``--resume`` for samples 5 to 8 and temperature and supply alone; the gamma
bench and the circuits are the same in both.

.. include:: decomposition.rst

The parts are fitted together, so carrying K_i, q_i or w alone can err more
than carrying all of them. The detector curves are the clean column. Mismatch
and the resistor corners move the detectors' gains, which a scale on each K_i
takes out. The MIM cap corners move the six-port's q_i and w, the HBT corners
move q_i through the detectors' input match, and the MOS corners alone move
little.

The state chosen is the switch with sw_test low and the detectors on, which
every die holds. The six-port then sees the test arm's shunt device on, about
23 ohm (Gamma near -0.36 at tt). The sequencer gets a reference mode for it, so
this is a change of the logic and of azo-reflect alone. A second state with the
shunt released, an open at the six-port, was tried on the schematic switch and
dropped, because it puts port 4 at 0.4 mV, near its null and outside its
characterised curve. A tone sweep in the reference state that relinearises each
detector on its own die gave the same errors as the scale of K_i (0.048 on s1,
0.089 at hbt bcs).

In production, ``azo-reflect cal --ref`` keeps the characterised die's
reference ratios P_i/P_3 with its temperature and VDD, and ``azo-reflect gamma
--ref`` scales each K_i by the characterised ratio over the die's own. The
correction reads eight mismatch samples within 0.049 (s1, and 0.024 at worst on
the other seven) and the resistor corners within 0.019. It does not correct the cap and HBT corners, ff or ss, or another
temperature or supply, where it makes the reading worse (0.141 at 85 C with
1.08 V), because the shunt's resistance follows temperature and VDD.

main runs the whole flow on transistors with the sequencer in co-simulation
when AZO_REFERENCE=1 (make corners records it at tt): the test and reference
sequences with the tone off and on, read through the mux and pads, then the LNA
read with ``bench/characterised_cal.json`` corrected from that reference. In a
design run at tt before commit it read the LNA 0.0120 from its S11, against
0.0074 with main's own calibration. Read through the pads, the die's reference
ratios moved by up to 1.1 % (P4/P3) from the gamma bench's reading at the
detector outputs on the same die, so the characterised reference is best read
through the pads as well.

The change was given with the specification alone to a fresh reviewer, who
tried to break it on the same readings. Its findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 29 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and status
   * - R17-1
     - The proposed screen (8 % on a reference ratio, 6 % on P3) accepted
       cap wcs (0.181 off) and hbt bcs (0.088 off), and refused the resistor
       corners, which the correction reads within 0.019.
     - serious
     - The size of the move does not predict the error, so the screen is no
       process screen. Its limit is 25 %, against a wrong state or file alone,
       and the cap and HBT corners, ff and ss stay unmet and are listed.
     - tests/test_reference.py: a reference 30 % off refused. carried_calibration
       in signoff/pending.
   * - R17-2
     - P3 in the reference state follows the tester's tone level: a tone
       0.15 dB low refuses s1, and one 0.5 dB high accepts ff.
     - serious
     - No limit on P3. azo-reflect prints its move.
     - tests/test_reference.py.
   * - R17-3
     - The characterised die is a mismatch instance too. With each sample
       characterising the others, s1 is read 0.061 off by s2's calibration.
     - serious
     - Measured. doc/decomposition.rst gives every pair of the five dies.
       The CI row uses tt without mismatch as the characterised die, as
       production would use a die near the centre, and the pairwise worst
       stands in signoff/pending.
     - make decompose, eight samples and tt: pairs within 0.061, s1 the worst
       as die and as characterised die.
   * - R17-4
     - The reference reading carries the voltmeter's and the offsets' errors
       as the test reading does. 10 uV on each pair, alternating in sign,
       takes s1 from 0.049 to 0.054.
     - serious
     - Stated in the datasheet: read the tone-off and tone-on passes of one
       state back to back, at one supply. A budget of the meter's error over
       both states is not built.
     - Open.
   * - R17-5
     - The reference is about 23 ohm, not a short, and follows temperature
       and VDD (Gamma -0.243 at 85 C with 1.08 V, -0.458 at -40 C with
       1.32 V), so the correction made those conditions worse.
     - serious
     - The calibration keeps the reference's temperature and VDD, and gamma
       refuses a die read more than 3 C or 10 mV from them. A calibration is
       characterised at each sort condition.
     - tests/test_reference.py: 85 C and 1.08 V refused.
   * - R17-6
     - A test sequence that ran in the reference state (sw_test stuck low, or
       ref_mode taken late) reads Gamma_ref, a plausible LNA.
     - serious
     - gamma refuses a reading whose ratios repeat the die's own reference
       within 2 % on every port. The sequencer shows the mode it took on
       ref_on, and ref_mode must be steady 3 clk periods before test_req
       rises.
     - tests/test_reference.py: the reference read as the LNA refused. The
       logic bench (61 cases, 3,830 checks, 0 failures in a design run of
       the merged sequencer and model) checks ref_on at every ready, ref_mode
       taken 3 periods before test_req and not taken 1 period after it, and a
       mode change during a sequence in each direction.
   * - R17-7
     - After the correction ff reads 0.204 off, ss 0.179, cap bcs 0.208, cap
       wcs 0.181 and the HBT corners 0.088 to 0.090.
     - serious
     - Stated as unmet. The specification's own row, with the calibration
       fitted at the same corner on the same instance, is met at every corner
       (gamma bench).
     - carried_calibration in signoff/pending.
   * - R17-8
     - A CI row on a committed tt calibration cannot hold other corners, s1
       passes with 0.0015 to spare, and the committed file goes stale when the
       test path changes.
     - serious
     - The row (carried_gamma) is held at tt with four samples, with its
       reason. make characterised rewrites the committed file and names its
       run. It must be rerun after any change to the test path, and nothing
       checks that it was. The aim of 0.02 is a stretch row.
     - carry bench: 0.0485, 0.0124, 0.0072 and 0.0053 on samples 1 to 4
       (design run before commit, and the CI run on 3874f31 alike). make decompose reads samples 5 to 8 within
       0.024 with the same correction.
   * - R17-9
     - Single-load residuals accept swapped columns in a nine-load file.
     - minor
     - The pooled order check of a nine-load file refuses all five wrong
       orders of tt's readings, and a one-load file needs idx.
     - tests/test_tt_readings.py, tests/test_calibration.py.
   * - R17-10
     - test_req must stay low long enough for the synchroniser to see it
       fall, the new flops need a reset, and the readout had no tests of a
       bad reference file.
     - minor
     - The sequencer resets every new flop (the reset test checks ref_on),
       and the datasheet states 3 running clk periods low between requests,
       which the logic bench runs at exactly that limit. The readout tests cover a garbled reference
       (header, two rows, no tone-off, text, another level, another load),
       another die's reference and a calibration without one.
     - tests/test_reference.py.

Found sound by the reviewer: the direction of the scale (inverted, s2 reads
0.163 off), the reference readings and ratios, the fit limit of 0.01, a mux
order swapped on the chip in both files (refused by the ratio screen), the die
and reference files exchanged (refused), tone-off rows equal in both states,
and linearisation through the characterised curves within 0.14 % over the
tone's levels.

Readout at sort
---------------

The landed correction was read again as a sort floor would use it, and each
case was repeated on the committed files (V1 to V6). The fixes are in
``azo-reflect`` and the benches that write its files, and no circuit changed.
The earlier finding that a mux order swapped in both files is refused by the
ratio screen does not hold for v5 and v6 (V1).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and status
   * - V1
     - tt's reference file with v5 and v6 swapped moves P5/P3 by 0.887 and
       P6/P3 by 1.127, inside the 25 % screen, and six of the nine loads were
       accepted 0.15 to 0.22 off.
     - serious
     - A reference reading must carry the sequencer's idx and ref_on beside
       each column, and idx must read 0 to 3 from v3 to v6.
     - tests/test_reference.py, the swapped reference, a reference without
       idx and one read with ref_on low, each refused. Met.
   * - V2
     - A calibration that holds a reference was applied without one when
       ``--ref`` was left out or empty, and ``--temp`` and ``--vdd`` without
       ``--ref`` were dropped. A die 0.069 off was accepted with no word.
     - serious
     - ``gamma`` refuses a calibration with a reference when the die's own is
       missing, unless ``--uncorrected`` asks for the reading as it is. An
       empty ``--ref``, and a condition without a reference or with
       ``--uncorrected``, are refused by both commands. The table's column
       ``correction`` and a message say which reading was made.
     - tests/test_reference.py, the missing and empty reference, the
       condition alone, and the table's column. Met.
   * - V3
     - Nothing tied the reference to the die. Another die's reference read
       nine loads 0.057 to 0.128 off, all accepted.
     - serious
     - The die's file holds both sequences, the reference as the row with
       ref_on high, and the correction takes it from there. A reference in a
       file of its own must name the die that the readings name (column
       ``die``). A file of several dies or records is refused with a
       reference, and a row takes offsets only from its own die. The gamma
       and carry benches and main write these columns.
     - tests/test_reference.py and tests/test_readings.py, another die's
       reference, an unnamed one, a file of two dies, and two dies' offsets.
       Met.
   * - V4
     - A meter error of ±10 uV or ±30 uV on each of a die's 16 readings moved
       the reading by up to 0.011 or 0.033, none refused, and no accuracy was
       stated.
     - serious
     - The datasheet asks for ±2 uV a reading and two readings a state.
       ``azo-reflect`` averages repeats and refuses two that lie more than
       4 uV apart. The carry bench reads each die through such a meter (50
       seeded draws) and prints err_meter_max, held at 0.05 by the row
       carried_gamma_meter. The trade of the detectors' output per mW is in
       the datasheet, not simulated.
     - make meter (``doc/meter.rst``) on commit 316e80e: sample 1 reads
       0.0492 at ±2 uV read twice, 0.0511 at ±5 uV read once. The CI run on
       1e7e316 met carried_gamma_meter at 0.0492. Whether a
       production meter holds ±2 uV is open in signoff/pending
       (meter_accuracy).
   * - V5
     - An LNA at -0.355-0.045j (S11 -8.9 dB) was refused as read with
       sw_test low, because its ratios lay within 2 % of the reference's.
     - serious
     - The 2 % check is gone. The sequencer's ref_on is recorded beside each
       reading, and a tone-on row with ref_on high that is not the reference
       load is refused. A reading within 8 uV of the die's reference on every
       pair, which a switch stuck in the reference state gives, is refused
       with its own message.
     - tests/test_reference.py, that LNA read within 1e-4 on tt's
       characterised calibration, as are 0.94, 1.03 and 1.06 times the
       reference's own Γ, the reference-state sequence refused by its ref_on,
       and a stuck switch refused. Met.
   * - V6
     - The carry bench passed on azo-reflect's "err_max = " line, and signoff
       judged the uncorrected reading as carry.err_max beside the corrected
       one.
     - serious
     - Benches pass a child's messages through ``testpath.forward``, which
       rewrites any line that signoff would read as a figure, and
       azo-reflect prints its worst error as plain text. The carry bench
       prints each figure once, the uncorrected one as as_is_err_max.
     - tests/test_carry_bench.py, and the carry bench at tt listing one value
       a sample for err_max. Met.
   * - V7
     - The die's 1/f noise made repeats differ by 2.3 to 4.1 uV rms,
       refusing 91 to 100 % of die files.
     - serious
     - Larger emitter and load resistors, 100 ohm base feed, 8 uV repeat
       rule.
     - noise bench on 32c0ec9 and 5e6663e (extracted cores), row
       sort_refusal. Met.

Mismatch records
----------------

make mc has run at all four corners (doc/mc.rst), on the schematic with the
extracted switch and detector cores. Under mismatch the supply
rejection was 54.2 dB or more at 10 MHz and 55.1 dB or more at 1 MHz, gamma's
error 0.0058 at worst over 4 samples, and main's error 0.0096 at worst on the
worst and best psrr seeds, which covers D3 and D4 under mismatch. The tone-off
offsets of the calibration deck and the top were at most 119 uV apart at the
detector outputs. The psrr and gamma runs at slow_hot and slow_cold are from the
previous design record (commit cd21716, whose circuits are unchanged), and the
rest from commit 5b4175b, with main joining the pads' clamp fingers. Its first
main run on the worst psrr seed at slow_hot missed by 0.18, because the
reference deck drew another LNA and bias than the top (doc/failures.rst). With
the reference deck in the top's block order, that seed read 0.0064 with the
kit's pads and 0.0063 with joined clamps, where each clamp draws one mismatch
sample for all its fingers.

Time points and CPU
-------------------

The model bench and the flow were counted before they were built. Three benches
run the same fifteen-load calibration deck at every corner (gamma, model, and
main's calibration), twelve runs in all. In a design run at tt on an idle machine
that deck had 23 tone states of 24 ns at about 4,450 points and 8.6 CPU s each
(102,890 points, 198 CPU s), eight of them the sweep. Six sweep levels fit each
detector's cubic as well as eight (a tt calibration on a subset of the same
readings read the nine loads to 0.001470 against 0.001469), and at slow_hot a
pair's mean over 14 to 18 ns lies 0.12 % below its settled value, the four pairs
within 0.015 % of one another (settle's waveforms). With six levels and 18 ns
states the deck has 21 tone states of about 3,340 points (70,637 points,
132 CPU s at tt), and gamma read 0.001481 at tt and 0.00453 at slow_hot against
0.001469 and 0.0045 before. In main the tone-on top is three quarters of the
points (191,761 of 253,586 at tt), and psrr's 32 samples were the next largest
item.

The closing run of ``.ci/run`` on a clean clone of commit a1a5619 with an empty
HOME took 1,106 s (18.4 minutes) on eight cores and 7,128 CPU seconds (119
CPU-minutes), by ``/usr/bin/time`` around the whole script. The table gives each
bench's time points and seconds in that run. For the command benches (main,
gamma, model, settle) the seconds are the CPU of the bench's own ngspice runs,
each read with os.wait4. For psrr, idd and rf they are ngspice's own analysis
time. The earlier runs on commits 302b217, 74b2ff3 and 878c794 had the same
time points in every bench but idd and printed the same figures in 14.0 to 14.9
minutes and 91 to 98 CPU-minutes. This run spent about 30 % more CPU a point
(main 682 against 525 CPU s at tt for the same 253,586 points), so the host was
slower, not the decks. Since then rf keeps its wide sweep and sweeps .noise
from 18 to 30 GHz for the datasheet, main writes the tone-on pins to a file,
and idd runs 1 us instead of 200 ns to read the test-mode current as well.
A second run on a clean clone of commit 3c0e374, which changes only documents,
the pending list's wording and the transfer record's generator, printed the
same figures in 1,026 s (17.1 minutes) and 6,555 CPU seconds (109
CPU-minutes).

.. list-table::
   :header-rows: 1

   * - Step or bench
     - Runs
     - Points a run
     - Seconds a run
     - Seconds in all
   * - main
     - 4 corners, 4 ngspice runs each, two at a time
     - 252,760 to 254,234 (tone-on top 191,761 at tt)
     - 682 to 751
     - 2,878
   * - psrr
     - 32 samples
     - 28,296 to 28,660
     - 51 to 107 (analysis time)
     - 2,327 (analysis time)
   * - model
     - 4 corners: block runs, the transistors' fifteen loads, Icarus
     - 95,067 to 95,315 (about 24,700 of them block runs)
     - 173 to 206 (block runs 30 to 49, Icarus 0.29 to 0.52)
     - 746
   * - gamma
     - 4 corners
     - 70,392 to 70,637
     - 125 to 147
     - 549
   * - settle
     - 4 corners
     - 28,754 to 28,774
     - 49 to 59 (analysis time)
     - 215
   * - idd
     - tt, normal mode then test mode
     - 10,031
     - 38.7 (analysis time)
     - 39
   * - rf
     - 4 corners, and 4 more for the planted fault
     - small-signal only
     - 1 to 2
     - 4, and the fault's runs
   * - logic
     - 1: testbench and reset test in Icarus
     - 27 cases
     - a few seconds
     - a few seconds
   * - flow
     - 1: synthesis to route, then timing at two corners
     - 105 cells
     - about 85 CPU s in a design run with two threads
     - about 85
   * - faults
     - settle at 4 corners, model at slow_hot, logic, rf at 4 corners
     - as the benches
     - 166 s of wall time for the four
     - not counted apart
   * - signoff/core.toml
     - DRC, LVS, extraction, two benches at 4 corners, the layout fault
     - small-signal and operating points
     - 1 to 8 a check
     - about 20

The earlier runs of the same benches were far slower a point. gamma took 477 to
515 CPU s a corner for 102,890 points in the run on commit 5e7156d (4.6 to
5.0 ms a point), 1,178 s for four corners in the run on 2941d51 (2.9 ms), and
115 to 123 s for 70,500 points here (1.7 ms), which is also what an idle machine
gives. Those runs took 214 and 175 CPU-minutes. The same load of the host that
slowed them by up to 2.9 times would put the run on 302b217 near 260
CPU-minutes. This run, at 1.3 times the CPU a point of that one, holds the
budget of 200 CPU-minutes with a margin of 1.7 times. A machine with
two cores would take about 60 minutes for the simulations at this speed, within the 120 minutes at which CI stops. The
share of each bench is set by the locked samples and corners, by the detectors'
settling, by one period of the 10 MHz ripple, and in main by the sequence
itself (SETTLE 10, STEP 8 and the synchroniser's two cycles at 50 MHz).

Joining each detector's four
parallel HBTs into one instance with m = 4 was tried on 120 ns of the tone-on
top at tt (design run on the extracted cores of the CI run of commit cd21716)
and moved a pair's differential output by 4 %, because the kit's
VBIC subcircuit with self-heating does not scale with m as four devices do, so
the HBTs stay separate.

The run of ``.ci/run`` on a clean clone of commit 3874f31 with an empty HOME
took 2,080 s (34.7 minutes) on eight cores and 13,941 CPU seconds (232
CPU-minutes), by ``/usr/bin/time`` around the whole script. It is over the
budget of 200 CPU-minutes, which then stood in ``signoff/pending`` as ci_budget.
The spec group took 1,658 s of wall time and the faults 312 s. The same decks
took 1.7 to 2.1 times the CPU a time point of the run on a1a5619 on this host
(main 1.74, psrr 1.74, gamma 1.90, settle 2.13), and this change adds the
model's det_en records (two states of 250 ns, about 46,000 points each) and the
carry bench. The bench figures, summed over the runs of the spec group:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time points a run
     - CPU s in all
   * - main
     - 4 corners
     - 252,759 to 254,234
     - 5,014
   * - psrr
     - 32 (8 samples at 4 corners)
     - 28,296 to 28,660
     - 4,055 (analysis time)
   * - model
     - 4 corners
     - 187,538 to 188,271, of them 92,471 to 93,072 for the det_en records
     - 2,034
   * - gamma
     - 4 corners
     - 73,727 to 73,981
     - 1,092
   * - settle
     - 4 corners
     - 28,754 to 28,774
     - 459 (analysis time)
   * - carry
     - 4 samples at tt
     - 33,818 to 33,882
     - 435
   * - idd
     - tt
     - 10,031
     - 86 (analysis time)
   * - rf
     - 4 corners
     - small-signal only
     - 12
   * - logic, flow and the faults
     - as listed above
     - 61 cases; 138 cells; as the benches
     - not counted apart

main and psrr are 60 % of the total. Neither is cut in this change: main's
tone-on pass holds the sequence itself at 8 points a tone period, and psrr's
samples are locked. A machine with two cores at this host's speed would take
about 116 minutes, against CI's stop at 120.

The run of ``.ci/run`` on a clean clone of commit cb81b2b with an empty HOME
and nothing else running on the machine took 1,118 s (18.6 minutes) on eight
cores and 7,471 CPU seconds (124.5 CPU-minutes), by ``/usr/bin/time`` around
the whole script, within the budget of 45 minutes and 200 CPU-minutes. The spec
group took 873 s of wall time and the faults 187 s. Against the run on commit
1e7e316 (16.4 minutes, 109 CPU-minutes) it adds the noise bench and the carry
bench's .noise of each pair, and its decks hold the larger detector core; the
time points a run are within 0.3 % of that run's, and the benches took 4 to
42 % more CPU. A machine with two cores at this speed would take about 63
minutes. The bench figures, summed over the runs of the spec group:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time points a run
     - CPU s in all
   * - main
     - 4 corners
     - 253,496 to 254,402
     - 2,450
   * - psrr
     - 32 (8 samples at 4 corners)
     - 28,543 to 28,692
     - 1,943 (analysis time)
   * - model
     - 4 corners
     - 187,844 to 188,521
     - 1,274
   * - gamma
     - 4 corners
     - 73,868 to 74,107
     - 606
   * - carry
     - 4 samples at tt
     - 33,878 to 33,901
     - 267 (ngspice alone, with .noise)
   * - settle
     - 4 corners
     - 28,754 to 28,780
     - 240 (analysis time)
   * - idd
     - tt
     - 10,030
     - 51 (analysis time)
   * - noise
     - 4 corners
     - .noise only, 0.01 Hz to 10 MHz, 4 pairs
     - 24
   * - rf
     - 4 corners
     - small-signal only
     - 5 (analysis time)
   * - logic, flow and the faults
     - as listed above
     - 61 cases; 138 cells; as the benches
     - not counted apart
