// 24 GHz LNA at its test-mode bias

`timescale 1ps/1fs

module lna import azo_model_pkg::*; #(parameter PARAMS = "model/params_tt.txt") (
  input  real in_a_re, in_a_im, out_a_re, out_a_im,
  output real in_b_re, in_b_im, out_b_re, out_b_im
);

  localparam int N = 2;
  real s_re [N][N], s_im [N][N];
  real a_re [N], a_im [N];
  real b_re [N], b_im [N];
  real next_re [N], next_im [N];

  // Read S at 24.125 GHz, port 1 at com and port 2 at RFOUT
  initial
    for (int i = 0; i < N; i++) begin
      b_re[i] = 0.0;
      b_im[i] = 0.0;
      for (int j = 0; j < N; j++) begin
        s_re[i][j] = param(PARAMS, $sformatf("lna_s%0d%0d_re", i + 1, j + 1));
        s_im[i][j] = param(PARAMS, $sformatf("lna_s%0d%0d_im", i + 1, j + 1));
      end
    end

  assign in_b_re = b_re[0];
  assign in_b_im = b_im[0];
  assign out_b_re = b_re[1];
  assign out_b_im = b_im[1];

  // b = S a
  always @(in_a_re, in_a_im, out_a_re, out_a_im) begin
    #(WAVE_DELAY);
    a_re[0] = in_a_re;   a_im[0] = in_a_im;
    a_re[1] = out_a_re;  a_im[1] = out_a_im;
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
