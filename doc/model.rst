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
   * - mux_r_on_ohm, det_r_out_ohm
     - path from a pair's output to its pin, and the output's own part
   * - pin_c_pf, tester_r_ohm
     - pin capacitance with the pad and the tester's 10 pF, and the tester's load
   * - vdd
     - detector outputs with det_en low

Records
-------

These records come from make model on commit 0c3d47c. The Gamma errors come from the model alone, with parameters from the model bench's block runs at each corner on the schematic with the extracted switch and detector cores. The detector linearity is those block runs' own sweep, and the transistors' CPU is the same bench's fifteen-load run.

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

Speed
-----

CPU seconds of the fifteen-load run (tone off, sweep, six calibration and nine test
loads), on the transistors in ngspice and on the model in Icarus (compile and run), as one
model bench run measured them at each corner.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - Transistors (s)
     - 162.2
     - 142.7
     - 117.0
     - 120.8
   * - Model (s)
     - 0.26
     - 0.52
     - 0.45
     - 0.31
   * - Ratio
     - 624
     - 274
     - 260
     - 390
   * - agree_max in that run
     - 0.0021
     - 0.0044
     - 0.0038
     - 0.0053
