// Test mux onto the analog pins

`timescale 1ps/1fs

module test_mux import azo_model_pkg::*; #(parameter PARAMS = "model/params_tt.txt") (
  input  logic [3:0] sel,
  input  real        o3, o3d, o4, o4d, o5, o5d, o6, o6d,
  output real        tp_p, tp_n
);

  real r_on, r_out, c_pin, r_tester;
  real conductance, target_p, target_n, tau;
  real held_p, held_n, held_tau, last;
  event moved;

  // Read the path from a pair's output to a pin, and the pin's load
  initial begin
    r_on = param(PARAMS, "mux_r_on_ohm");
    r_out = param(PARAMS, "det_r_out_ohm");
    c_pin = param(PARAMS, "pin_c_pf") * 1e-12;
    r_tester = param(PARAMS, "tester_r_ohm");
  end

  // Set the pins' targets and time constant from the selected pairs and the tester's load
  always @(sel, o3, o3d, o4, o4d, o5, o5d, o6, o6d) begin
    #(WAVE_DELAY);
    conductance = 1.0 / r_tester;
    target_p = 0.0;
    target_n = 0.0;
    if (sel[0] === 1'b1) begin
      conductance += 1.0 / (r_out + r_on);
      target_p += o3 / (r_out + r_on);
      target_n += o3d / (r_out + r_on);
    end
    if (sel[1] === 1'b1) begin
      conductance += 1.0 / (r_out + r_on);
      target_p += o4 / (r_out + r_on);
      target_n += o4d / (r_out + r_on);
    end
    if (sel[2] === 1'b1) begin
      conductance += 1.0 / (r_out + r_on);
      target_p += o5 / (r_out + r_on);
      target_n += o5d / (r_out + r_on);
    end
    if (sel[3] === 1'b1) begin
      conductance += 1.0 / (r_out + r_on);
      target_p += o6 / (r_out + r_on);
      target_n += o6d / (r_out + r_on);
    end
    target_p /= conductance;
    target_n /= conductance;
    tau = c_pin / conductance * 1e12;
    -> moved;
  end

  // Charge the pins through a first-order filter, and stop once within FILTER_TOL
  // A new selection wakes the filter at once, because with every pair deselected the
  // tester's 10 Mohm gives a step of microseconds. Each step decays over the time that
  // has passed, towards the target and with the time constant that held over it.
  initial begin
    target_p = 0.0;
    target_n = 0.0;
    tau = 1.0;
    tp_p = 0.0;
    tp_n = 0.0;
    held_p = 0.0;
    held_n = 0.0;
    held_tau = 1.0;
    last = 0.0;
    forever begin
      if (magnitude(tp_p - target_p) <= FILTER_TOL && magnitude(tp_n - target_n) <= FILTER_TOL) begin
        if (tp_p != target_p) tp_p = target_p;
        if (tp_n != target_n) tp_n = target_n;
        @(moved);
      end else begin
        fork
          #(tau / FILTER_STEPS);
          @(moved);
        join_any
        disable fork;
        tp_p = held_p + (tp_p - held_p) * $exp(-($realtime - last) / held_tau);
        tp_n = held_n + (tp_n - held_n) * $exp(-($realtime - last) / held_tau);
      end
      last = $realtime;
      held_p = target_p;
      held_n = target_n;
      held_tau = tau;
    end
  end

endmodule
