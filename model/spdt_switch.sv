// Antenna and test SPDT

`timescale 1ps/1fs

module spdt_switch import azo_model_pkg::*; #(parameter PARAMS = "model/params_tt.txt") (
  input  logic sw_test,
  input  real  ant_a_re, ant_a_im, test_a_re, test_a_im, com_a_re, com_a_im,
  output real  ant_b_re, ant_b_im, test_b_re, test_b_im, com_b_re, com_b_im
);

  localparam int N = 3;
  real test_re [N][N], test_im [N][N];
  real normal_re [N][N], normal_im [N][N];
  real a_re [N], a_im [N];
  real b_re [N], b_im [N];
  real next_re [N], next_im [N];
  real s_re, s_im;

  // Read S in both states, ports in the order ant, test, com
  initial
    for (int i = 0; i < N; i++) begin
      b_re[i] = 0.0;
      b_im[i] = 0.0;
      for (int j = 0; j < N; j++) begin
        test_re[i][j] = param(PARAMS, $sformatf("switch_test_s%0d%0d_re", i + 1, j + 1));
        test_im[i][j] = param(PARAMS, $sformatf("switch_test_s%0d%0d_im", i + 1, j + 1));
        normal_re[i][j] = param(PARAMS, $sformatf("switch_normal_s%0d%0d_re", i + 1, j + 1));
        normal_im[i][j] = param(PARAMS, $sformatf("switch_normal_s%0d%0d_im", i + 1, j + 1));
      end
    end

  assign ant_b_re = b_re[0];
  assign ant_b_im = b_im[0];
  assign test_b_re = b_re[1];
  assign test_b_im = b_im[1];
  assign com_b_re = b_re[2];
  assign com_b_im = b_im[2];

  // b = S a in the present state
  always @(sw_test, ant_a_re, ant_a_im, test_a_re, test_a_im, com_a_re, com_a_im) begin
    #(WAVE_DELAY);
    a_re[0] = ant_a_re;   a_im[0] = ant_a_im;
    a_re[1] = test_a_re;  a_im[1] = test_a_im;
    a_re[2] = com_a_re;   a_im[2] = com_a_im;
    for (int i = 0; i < N; i++) begin
      next_re[i] = 0.0;
      next_im[i] = 0.0;
      for (int j = 0; j < N; j++) begin
        s_re = sw_test ? test_re[i][j] : normal_re[i][j];
        s_im = sw_test ? test_im[i][j] : normal_im[i][j];
        next_re[i] += s_re * a_re[j] - s_im * a_im[j];
        next_im[i] += s_re * a_im[j] + s_im * a_re[j];
      end
    end

    // Pass the waves on only when they have moved
    for (int i = 0; i < N; i++)
      if (magnitude(next_re[i] - b_re[i]) > WAVE_TOL || magnitude(next_im[i] - b_im[i]) > WAVE_TOL) begin
        foreach (b_re[k]) begin
          b_re[k] = next_re[k];
          b_im[k] = next_im[k];
        end
        break;
      end
  end

endmodule
