.. Written by model/records.py (make model). Do not edit.

Real-number model
=================

The model in ``model/`` describes the test path at 24.125 GHz in SystemVerilog for Icarus
(``iverilog -g2012``). Every RF port carries the complex amplitudes of its incident and
reflected power waves, in square root of mW. The six-port, the switch in each state of
sw_test and the LNA at its test-mode bias are S-matrices. Each detector pair reflects
its input wave, turns the incident power into its lit and dummy outputs by the curve of
a block sweep, and reaches them through a first-order filter. The mux charges the pins
through its path resistance. Each block passes a new outgoing wave on after 1 fs and
only when it has moved by more than 1e-12, so the network relaxes to its steady state
and then schedules nothing.

The detectors take far longer to turn on than their filter. When det_en rises, the
transistors charge the base feeds from dref, and the pairs hardly move for the first
60 ns and take 90 ns or more to settle to 1 %. The model therefore moves each pair's
outputs away from VDD by a share of their swing, taken from a short table against the
time since det_en rose. The table comes from a block run that steps det_en on the test
path with the tone at -10 dBm into the matched load at com, once with sw_test high and
once low, and each pair's share is the mean of the two states. Straight lines between
its points stay within 0.1 % of the transistors' curve, or within 0.2 ns of it in time,
and its last point is the settled output. A det_en that falls takes the swing back
through the output filter, and a rise during that decay resumes the table at the share
already reached. A det_en that is high at time 0 rises at time 0, so a testbench that
reads the pairs at once must first wait out the table.

The parameters are read at time 0 from a file of ``name value`` lines. The model bench
(``bench/model.py``) writes one a corner from its own block runs at that corner, so the
model and the transistors share no fitted number. ``model/params_tt.txt`` is the file
of the typical corner.

Ports of azo_model
------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - sw_test
     - input
     - 1 puts the six-port on com
   * - det_en
     - input
     - 1 turns the detectors on
   * - sel[3:0]
     - input
     - sel[0] puts pair 3 on the pins, up to sel[3] for pair 6
   * - tone_on, tone_dbm
     - input
     - tone and its available power from 50 ohm (dBm)
   * - lna_at_com
     - input
     - 1 joins the LNA to com, 0 terminates com in load_re + j load_im
   * - rfout_re, rfout_im
     - input
     - reflection of RFOUT's termination (0 for 50 ohm)
   * - o3 ... o6d
     - output
     - lit and dummy detector outputs (V)
   * - tp_p, tp_n
     - output
     - test pins, with the tester's 10 Mohm (V)

Icarus 13 accepts an override of the string parameter PARAMS only as a literal or a
macro, not from another parameter.

Parameters
----------

S-parameters are named by port numbers, sIJ being the wave out of port I for a wave into
port J, each with a real (_re) and an imaginary (_im) part. K is the pair (3 to 6).

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
   * - sixport_sIJ
     - six-port, ports tone, dut, p3, p4, p5, p6
   * - switch_test_sIJ, switch_normal_sIJ
     - switch with sw_test high and low, ports ant, test, com
   * - lna_sIJ
     - LNA at its test-mode bias, port 1 at com and port 2 at RFOUT
   * - detK_s11
     - input reflection of pair K at its bias
   * - detK_off_v, detK_dummy_off_v
     - pair reading and dummy output with the tone off (V)
   * - detK_dbm_N, detK_v_N, detK_dummy_v_N
     - swept level from 50 ohm (dBm), pair reading and dummy output (V)
   * - detK_tau_ns
     - time constant of the output filter, from the block run's 1% settling after a tone step
   * - det_on_points, det_on_ns_N
     - points of the turn-on table, and their times after det_en rises (ns)
   * - detK_on_N
     - pair K's share of its settled swing from VDD at each of those times
   * - mux_r_on_ohm, det_r_out_ohm
     - path from a pair's output to its pin, and the output's own part
   * - pin_c_pf, tester_r_ohm
     - pin capacitance with the pad and the tester's 10 pF, and the tester's load
   * - vdd
     - detector outputs with det_en low

Records
-------

These records come from the model bench at each corner (signoff sim signoff/azo.toml model --corner CORNER -j 1), at tt on commit f9dae83, at slow_hot on commit 192f5e1 and at slow_cold and fast_cold on commit e88f4a0, which differ only in how an unsettled det_en record is refused and in comments. The Gamma errors come from the model alone, with parameters from the model bench's block runs at each corner on the schematic with the extracted switch and detector cores. The detector linearity and the turn-on after det_en are those block runs' own, and the transistors' CPU is the same bench's fifteen-load run. Other jobs shared the host's eight cores during these runs. A run of commit ba15f29 at tt on the same host within the hour took 327.5 CPU s for the transistors' fifteen-load run and 0.78 s for the model, so the CPU seconds here do not compare with those of earlier records.

Γ over the Smith chart
----------------------

The model is calibrated on the six calibration loads as the tester does and then reads
61 loads on rings out to \|Γ\| = 0.9. The table gives the greatest error on each
ring. A load whose reading the calibration refuses is counted under refused.

.. list-table::
   :header-rows: 1

   * - \|Γ\|
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - 0.0
     - 0.0001
     - 0.0003
     - 0.0004
     - 0.0004
   * - 0.3
     - 0.0007
     - 0.0008
     - 0.0017
     - 0.0010
   * - 0.5
     - 0.0011
     - 0.0007
     - 0.0016
     - 0.0022
   * - 0.7
     - 0.0021
     - 0.0014
     - 0.0033
     - 0.0043
   * - 0.8
     - 0.0029
     - 0.0019
     - 0.0044
     - 0.0054
   * - 0.9
     - 0.0038
     - 0.0023
     - 0.0057
     - 0.0068
   * - refused
     - 0
     - 0
     - 0
     - 0

Detector linearity
------------------

Pair 3's reading less its tone-off offset, from the block sweep of each corner, and its
departure from square law against the lowest level.

.. list-table::
   :header-rows: 1

   * - Available power (dBm)
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - -50
     - -0.2650 mV, +0.00 dB
     - -0.2012 mV, +0.00 dB
     - -0.3468 mV, +0.00 dB
     - -0.3130 mV, +0.00 dB
   * - -40
     - -2.6367 mV, -0.02 dB
     - -2.0051 mV, -0.01 dB
     - -3.4205 mV, -0.06 dB
     - -3.1020 mV, -0.04 dB
   * - -30
     - -25.1507 mV, -0.23 dB
     - -19.4186 mV, -0.15 dB
     - -31.7481 mV, -0.38 dB
     - -28.9030 mV, -0.35 dB
   * - -20
     - -189.2690 mV, -1.46 dB
     - -155.8230 mV, -1.11 dB
     - -217.2590 mV, -2.03 dB
     - -201.1650 mV, -1.92 dB

Turn-on after det_en
--------------------

Time after det_en rises from which the slowest pair stays within 1 % of its settled
value, the worse of the test and the reference state. The transistors' figure
(den_settle_ns) comes from the model bench's det_en block run, and the model's
(den_settle_pred_ns) from the same step in Icarus. Each record lasts 250 ns after the
edge, and its settled value is its mean over the last 5 ns. The model bench refuses a
transistor record whose mean still moves by more than 0.02 % of it over those 5 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - Transistors (ns)
     - 115.5
     - 158.5
     - 132.6
     - 91.6
   * - Model (ns)
     - 116.3
     - 159.5
     - 134.8
     - 92.5
   * - Model over transistors
     - 1.007
     - 1.006
     - 1.017
     - 1.010
   * - Block run, time points
     - 92910
     - 92859
     - 93072
     - 92471
   * - Block run, CPU (s)
     - 262.9
     - 301.5
     - 278.0
     - 237.8

Speed
-----

CPU seconds of the fifteen-load run (tone off, sweep, six calibration and nine test
loads), on the transistors in ngspice and on the model in Icarus (compile and run, with
its two det_en steps and its tone step), as one model bench run measured them at each
corner.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - Transistors (s)
     - 281.2
     - 300.8
     - 285.7
     - 242.2
   * - Model (s)
     - 2.26
     - 1.60
     - 2.14
     - 2.71
   * - Ratio
     - 124
     - 188
     - 134
     - 89
   * - agree_max in that run
     - 0.0021
     - 0.0044
     - 0.0038
     - 0.0053
