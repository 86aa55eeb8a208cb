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
  localparam int MAX_ON_POINTS = 64;

  real s11_re, s11_im;
  real vdd, offset, dummy_off, tau;
  int points, on_points;
  real dbm [MAX_POINTS], reading [MAX_POINTS], dummy [MAX_POINTS];
  real on_time [MAX_ON_POINTS], on_share [MAX_ON_POINTS];
  real target_o, target_od, filtered_o, filtered_od;
  real share;
  realtime rose;
  logic enabled;
  event moved;

  // Read the input reflection, the transfer curve, the output filter and the turn-on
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
    on_points = int'(param(PARAMS, "det_on_points"));
    if (on_points < 2 || on_points > MAX_ON_POINTS) $fatal(1, "%s: det_on_points is %0d", PARAMS, on_points);
    for (int k = 0; k < on_points; k++) begin
      on_time[k] = param(PARAMS, $sformatf("det_on_ns_%0d", k)) * 1e3;
      on_share[k] = param(PARAMS, $sformatf("det%0d_on_%0d", PAIR, k));
      if (k == 0 ? on_time[k] != 0.0 : on_time[k] <= on_time[k - 1])
        $fatal(1, "%s: det_on_ns does not start at 0 and rise", PARAMS);
    end
    if (on_share[on_points - 1] != 1.0) $fatal(1, "%s: det%0d turn-on does not end at 1", PARAMS, PAIR);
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

  // Share of the turn-on reached a time after det_en rose, straight between the table's points
  function automatic real turned_on(input realtime time_on);
    int k;
    if (time_on >= on_time[on_points - 1]) return 1.0;
    k = 0;
    while (time_on > on_time[k + 1]) k++;
    return on_share[k] + (on_share[k + 1] - on_share[k]) * (time_on - on_time[k]) / (on_time[k + 1] - on_time[k]);
  endfunction

  // Time into the turn-on at which the table first reaches a share, so a rise resumes from it
  function automatic realtime resumed(input real from);
    for (int k = 0; k < on_points - 1; k++)
      if (on_share[k + 1] >= from)
        return on_time[k] + (on_time[k + 1] - on_time[k]) * (from - on_share[k]) / (on_share[k + 1] - on_share[k]);
    return on_time[on_points - 1];
  endfunction

  // Output at the present share of its swing from VDD
  function automatic real swing(input real level);
    return share == 1.0 ? level : vdd + share * (level - vdd);
  endfunction

  // Set the enabled outputs' targets, and start the turn-on when det_en rises
  always @(det_en, in_a_re, in_a_im) begin
    #(WAVE_DELAY);
    target_od = dummy_level(in_a_re * in_a_re + in_a_im * in_a_im);
    target_o = target_od + offset + shift(in_a_re * in_a_re + in_a_im * in_a_im);
    if ((det_en === 1'b1) !== enabled) begin
      enabled = det_en === 1'b1;
      if (enabled) rose = $realtime - (share > 0.0 ? resumed(share) : 0.0);
    end
    -> moved;
  end

  // Follow the targets through a first-order filter, and scale the swing from VDD by the
  // turn-on share. With det_en low the share decays through the same filter, since the
  // collectors then carry no current. Stop once within FILTER_TOL.
  initial begin
    #0;
    enabled = 1'b0;
    share = 0.0;
    rose = 0.0;
    target_o = vdd;
    target_od = vdd;
    filtered_o = vdd;
    filtered_od = vdd;
    o = vdd;
    od = vdd;
    forever begin
      while (magnitude(filtered_o - target_o) <= FILTER_TOL && magnitude(filtered_od - target_od) <= FILTER_TOL
             && (enabled ? $realtime - rose >= on_time[on_points - 1]
                 : share * (magnitude(filtered_o - vdd) + magnitude(filtered_od - vdd)) <= FILTER_TOL)) begin
        filtered_o = target_o;
        filtered_od = target_od;
        share = enabled ? 1.0 : 0.0;
        if (o != swing(target_o)) o = swing(target_o);
        if (od != swing(target_od)) od = swing(target_od);
        @(moved);
      end
      #(tau / FILTER_STEPS);
      filtered_o = target_o + (filtered_o - target_o) * $exp(-1.0 / FILTER_STEPS);
      filtered_od = target_od + (filtered_od - target_od) * $exp(-1.0 / FILTER_STEPS);
      share = enabled ? turned_on($realtime - rose) : share * $exp(-1.0 / FILTER_STEPS);
      o = swing(filtered_o);
      od = swing(filtered_od);
    end
  end

endmodule
