Design review
=============

The plan of azo-reflect-lna was reviewed before any circuit was designed, and
again by a second reading of the plan and the specification. Each finding below
has a failing case worked by hand, a fix, and the test or run that covers it.
The status column says what has been run on the first-cut transistors. Figures
name the run that made them, and all of them come from the schematic (no block
is drawn yet).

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
     - With equal |q| at 0, 120 and 240 degrees, swapping v4 and v5 moves every
       load to its mirror image with zero residual.
     - serious
     - Unequal |q| (1.28, 1.89 and 2.55 at tt, from an .sp run of the
       sixport schematic during design), and the gamma command tries
       the other five orders of v4 to v6 on a file of three or more loads.
     - ``test_symmetric_set_swap_refused`` and ``test_swapped_order_refused``
       (synthetic readings) and ``test_tt_readings_in_wrong_order_refused``
       (the gamma bench's tt readings in each of the five wrong orders) pass.
   * - R5
     - The six loads 50, 50 +- j25, 50 +- j50 and 50 + j100 ohm all lie on
       the circle |G - 0.5| = 0.5, so the fit is singular.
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
       pin_settle_ns is printed apart, STEP = 26, pair 3 is selected during
       SETTLE, and the filter tau is about 2 ns.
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

Time points and CPU
-------------------

The table compares the plan's time-point budget with the CI run of
``signoff run signoff/azo.toml`` on commit f5592d3 at tt. Points are ngspice's
transient time points; seconds are ngspice's analysis time for decks and the
bench's own CPU time for command benches. Eight runs shared eight cores, so the
seconds include some contention.

.. list-table::
   :header-rows: 1

   * - Bench
     - Plan, points a corner
     - Points at tt
     - Seconds at tt
   * - rf
     - small-signal only
     - 0
     - 0.3
   * - idd
     - none at 24 GHz
     - 2,008
     - 11.6
   * - settle
     - 0.05 M
     - 28,694
     - 48.7
   * - psrr
     - 0.2 M a sample, 8 samples
     - 124,573 a sample (12 points a period)
     - 214 a sample
   * - gamma
     - 0.4 M
     - 263,505
     - 465
   * - main
     - 1.2 M
     - 970,960 (12 points a period)
     - 3214

The point counts are within the plan. The cost of a point is not: the plan
priced it at 1 ms, and the test path takes about 1.8 ms (gamma) and the whole
top about 3.3 ms, because every PSP MOS and every r3_cmc resistor of the kit
is a compiled model. The main bench therefore runs at 12 points a period, with
its tone placed so that the step realises 24.125 GHz, and the kit's analog pads
are left out of the 24 GHz runs (signoff/pending). The whole CI run took
106 minutes on eight cores against the aim of 30; main, which signoff
starts after the benches of the rows above it, is the longest part.
