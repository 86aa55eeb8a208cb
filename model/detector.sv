// Detector pair: lit HBT detector and its unlit dummy

`timescale 1ps/1fs

module detector import azo_model_pkg::*; #(
  parameter PARAMS = "model/params_tt.txt",
  parameter int PAIR = 3
) (
  input  logic det_en,
  input  real  in_a_re, in_a_im,
  output real  in_b_re, in_b_im,
  output real  o, od
);

  localparam int MAX_POINTS = 32;

  real s11_re, s11_im;
  real vdd, offset, dummy_off, tau;
  int points;
  real dbm [MAX_POINTS], reading [MAX_POINTS], dummy [MAX_POINTS];
  real target_o, target_od;
  event moved;

  // Read the input reflection, the transfer curve and the output filter
  initial begin
    s11_re = param(PARAMS, $sformatf("det%0d_s11_re", PAIR));
    s11_im = param(PARAMS, $sformatf("det%0d_s11_im", PAIR));
    vdd = param(PARAMS, "vdd");
    offset = param(PARAMS, $sformatf("det%0d_off_v", PAIR));
    dummy_off = param(PARAMS, $sformatf("det%0d_dummy_off_v", PAIR));
    tau = param(PARAMS, $sformatf("det%0d_tau_ns", PAIR)) * 1e3;
    points = int'(param(PARAMS, $sformatf("det%0d_points", PAIR)));
    if (points < 2 || points > MAX_POINTS) $fatal(1, "%s: det%0d_points is %0d", PARAMS, PAIR, points);
    for (int k = 0; k < points; k++) begin
      dbm[k] = param(PARAMS, $sformatf("det%0d_dbm_%0d", PAIR, k));
      reading[k] = param(PARAMS, $sformatf("det%0d_v_%0d", PAIR, k)) - offset;
      dummy[k] = param(PARAMS, $sformatf("det%0d_dummy_v_%0d", PAIR, k));
      if (k > 0 && dbm[k] <= dbm[k - 1]) $fatal(1, "%s: det%0d levels do not rise", PARAMS, PAIR);
      if (reading[k] * reading[0] <= 0.0) $fatal(1, "%s: det%0d readings change sign", PARAMS, PAIR);
    end
  end

  // Reflect the incident wave
  initial begin
    in_b_re = 0.0;
    in_b_im = 0.0;
  end

  always @(in_a_re, in_a_im) begin
    #(WAVE_DELAY);
    if (magnitude(s11_re * in_a_re - s11_im * in_a_im - in_b_re) > WAVE_TOL
        || magnitude(s11_re * in_a_im + s11_im * in_a_re - in_b_im) > WAVE_TOL) begin
      in_b_re = s11_re * in_a_re - s11_im * in_a_im;
      in_b_im = s11_re * in_a_im + s11_im * in_a_re;
    end
  end

  // Pair reading less its tone-off offset, straight in log-log between the swept levels
  function automatic real shift(input real power_mw);
    real level, fraction, low, high;
    int k;
    if (power_mw <= 0.0) return 0.0;
    level = 10.0 * $log10(power_mw);
    k = 0;
    while (k < points - 2 && level > dbm[k + 1]) k++;
    fraction = (level - dbm[k]) / (dbm[k + 1] - dbm[k]);
    low = $log10(magnitude(reading[k]));
    high = $log10(magnitude(reading[k + 1]));
    return (reading[0] < 0.0 ? -1.0 : 1.0) * 10.0 ** (low + fraction * (high - low));
  endfunction

  // Dummy output, straight in power between tone off and the swept levels
  function automatic real dummy_level(input real power_mw);
    real low, high, low_v, high_v;
    int k;
    low = 0.0;
    low_v = dummy_off;
    high = 10.0 ** (dbm[0] / 10.0);
    high_v = dummy[0];
    k = 0;
    while (k < points - 1 && power_mw > high) begin
      low = high;
      low_v = high_v;
      k++;
      high = 10.0 ** (dbm[k] / 10.0);
      high_v = dummy[k];
    end
    return low_v + (high_v - low_v) * (power_mw - low) / (high - low);
  endfunction

  // Set the outputs' targets; with det_en low the collectors carry no current
  always @(det_en, in_a_re, in_a_im) begin
    #(WAVE_DELAY);
    if (det_en === 1'b1) begin
      target_od = dummy_level(in_a_re * in_a_re + in_a_im * in_a_im);
      target_o = target_od + offset + shift(in_a_re * in_a_re + in_a_im * in_a_im);
    end else begin
      target_o = vdd;
      target_od = vdd;
    end
    -> moved;
  end

  // Follow the targets through a first-order filter, and stop once within FILTER_TOL
  initial begin
    #0;
    target_o = vdd;
    target_od = vdd;
    o = vdd;
    od = vdd;
    forever begin
      while (magnitude(o - target_o) <= FILTER_TOL && magnitude(od - target_od) <= FILTER_TOL) begin
        if (o != target_o) o = target_o;
        if (od != target_od) od = target_od;
        @(moved);
      end
      #(tau / FILTER_STEPS);
      o = target_o + (o - target_o) * $exp(-1.0 / FILTER_STEPS);
      od = target_od + (od - target_od) * $exp(-1.0 / FILTER_STEPS);
    end
  end

endmodule
