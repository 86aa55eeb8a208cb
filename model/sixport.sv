// Six-port reflectometer

`timescale 1ps/1fs

module sixport import azo_model_pkg::*; #(parameter PARAMS = "model/params_tt.txt") (
  input  real tone_a_re, tone_a_im, dut_a_re, dut_a_im,
  input  real p3_a_re, p3_a_im, p4_a_re, p4_a_im, p5_a_re, p5_a_im, p6_a_re, p6_a_im,
  output real tone_b_re, tone_b_im, dut_b_re, dut_b_im,
  output real p3_b_re, p3_b_im, p4_b_re, p4_b_im, p5_b_re, p5_b_im, p6_b_re, p6_b_im
);

  localparam int N = 6;
  real s_re [N][N], s_im [N][N];
  real a_re [N], a_im [N];
  real b_re [N], b_im [N];
  real next_re [N], next_im [N];

  // Read S at 24.125 GHz, ports in the order tone, dut, p3, p4, p5, p6
  initial
    for (int i = 0; i < N; i++) begin
      b_re[i] = 0.0;
      b_im[i] = 0.0;
      for (int j = 0; j < N; j++) begin
        s_re[i][j] = param(PARAMS, $sformatf("sixport_s%0d%0d_re", i + 1, j + 1));
        s_im[i][j] = param(PARAMS, $sformatf("sixport_s%0d%0d_im", i + 1, j + 1));
      end
    end

  assign tone_b_re = b_re[0];
  assign tone_b_im = b_im[0];
  assign dut_b_re = b_re[1];
  assign dut_b_im = b_im[1];
  assign p3_b_re = b_re[2];
  assign p3_b_im = b_im[2];
  assign p4_b_re = b_re[3];
  assign p4_b_im = b_im[3];
  assign p5_b_re = b_re[4];
  assign p5_b_im = b_im[4];
  assign p6_b_re = b_re[5];
  assign p6_b_im = b_im[5];

  // b = S a
  always @(tone_a_re, tone_a_im, dut_a_re, dut_a_im, p3_a_re, p3_a_im, p4_a_re, p4_a_im,
           p5_a_re, p5_a_im, p6_a_re, p6_a_im) begin
    #(WAVE_DELAY);
    a_re[0] = tone_a_re;  a_im[0] = tone_a_im;
    a_re[1] = dut_a_re;   a_im[1] = dut_a_im;
    a_re[2] = p3_a_re;    a_im[2] = p3_a_im;
    a_re[3] = p4_a_re;    a_im[3] = p4_a_im;
    a_re[4] = p5_a_re;    a_im[4] = p5_a_im;
    a_re[5] = p6_a_re;    a_im[5] = p6_a_im;
    for (int i = 0; i < N; i++) begin
      next_re[i] = 0.0;
      next_im[i] = 0.0;
      for (int j = 0; j < N; j++) begin
        next_re[i] += s_re[i][j] * a_re[j] - s_im[i][j] * a_im[j];
        next_im[i] += s_re[i][j] * a_im[j] + s_im[i][j] * a_re[j];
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
