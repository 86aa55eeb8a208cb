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
     - The rf bench prints ic_finger_ma beside gain_min_db. Run at all four
       corners with ``signoff sim ... rf``: 0.537 mA a finger and 9.33 dB at
       slow_hot, 0.601 mA and 10.86 dB at tt.
   * - R2
     - An equal divider puts about -13.5 dBm on p3. The lit collector falls to
       about 0.2 V, the reference saturates and every ratio P_i/P_3 is wrong.
     - serious
     - Every detector port is held between -45 and -28 dBm over the sweep and
       all fifteen loads; p3 is tapped down through a 17 dB pad; the sweep runs
       from -18 to -4 dBm.
     - The gamma bench prints vce_lit_min_v, the lowest lit collector over the
       sweep and the fifteen loads. GAMMA_VCE
   * - R3
     - At -16 dBm on the DUT port the LNA's current rises by 35 to 60% and its
       reflection moves by 0.055 to 0.10 from its small-signal value.
     - serious
     - The six-port sets about -31 dBm at dut, main compares the reading with
       the small-signal S11 of the LNA at com, and a tone-off pass removes
       each die's pair offsets.
     - The main bench prints err and lna_ic_test_ma. MAIN_R3
   * - R4
     - With equal |q| at 0, 120 and 240 degrees, swapping v4 and v5 moves every
       load to its mirror image with zero residual.
     - serious
     - Unequal |q| (1.28, 1.89 and 2.55 at tt), and the gamma command tries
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
     - The settle bench at tt: settle_ns 14.4, pin_settle_ns 172 (first
       selection from 0 V, tone off). The run with self-heating off has not
       been made.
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
     - rf at four corners: 5.22 to 6.72 mA.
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
     - S1_STATUS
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
     - rf at four corners: 3.70 dB at slow_hot, 2.75 dB at tt.

Time points and CPU
-------------------

R8_TABLE
