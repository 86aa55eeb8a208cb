// Reflectometer LNA, real-number model of the test path

`timescale 1ps/1fs

module azo_model #(parameter string PARAMS = "model/params_tt.txt") (
  input  logic       sw_test,
  input  logic       det_en,
  input  logic [3:0] sel,
  input  logic       tone_on,
  input  real        tone_dbm,
  input  logic       lna_at_com,
  input  real        load_re,
  input  real        load_im,
  input  real        rfout_re,
  input  real        rfout_im,
  output real        o3, o3d, o4, o4d, o5, o5d, o6, o6d,
  output real        tp_p, tp_n
);

  real zero;
  real tone_re;
  real dut_fwd_re, dut_fwd_im, dut_rev_re, dut_rev_im;
  real ant_rev_re, ant_rev_im;
  real com_fwd_re, com_fwd_im, com_rev_re, com_rev_im;
  real lna_in_re, lna_in_im, lna_ref_re, lna_ref_im;
  real rfout_fwd_re, rfout_fwd_im, rfout_rev_re, rfout_rev_im;
  real tone_ref_re, tone_ref_im;
  real det_re [3:6], det_im [3:6], six_re [3:6], six_im [3:6];

  initial zero = 0.0;

  // Tone from a matched source, so its wave does not depend on the six-port's match
  assign tone_re = tone_on === 1'b1 ? 10.0 ** (tone_dbm / 20.0) : 0.0;

  // The blocks take PARAMS untyped, because Icarus 13 cannot bind a string-typed
  // parameter to an override from another parameter.

  // Six-port; dut faces the switch's test port and p3 to p6 the detectors
  sixport #(.PARAMS(PARAMS)) xsixport (
    .tone_a_re(tone_re), .tone_a_im(zero), .dut_a_re(dut_rev_re), .dut_a_im(dut_rev_im),
    .p3_a_re(det_re[3]), .p3_a_im(det_im[3]), .p4_a_re(det_re[4]), .p4_a_im(det_im[4]),
    .p5_a_re(det_re[5]), .p5_a_im(det_im[5]), .p6_a_re(det_re[6]), .p6_a_im(det_im[6]),
    .tone_b_re(tone_ref_re), .tone_b_im(tone_ref_im), .dut_b_re(dut_fwd_re), .dut_b_im(dut_fwd_im),
    .p3_b_re(six_re[3]), .p3_b_im(six_im[3]), .p4_b_re(six_re[4]), .p4_b_im(six_im[4]),
    .p5_b_re(six_re[5]), .p5_b_im(six_im[5]), .p6_b_re(six_re[6]), .p6_b_im(six_im[6])
  );

  // Switch; the antenna port sees 50 ohm
  spdt_switch #(.PARAMS(PARAMS)) xswitch (
    .sw_test(sw_test),
    .ant_a_re(zero), .ant_a_im(zero), .test_a_re(dut_fwd_re), .test_a_im(dut_fwd_im),
    .com_a_re(com_rev_re), .com_a_im(com_rev_im),
    .ant_b_re(ant_rev_re), .ant_b_im(ant_rev_im), .test_b_re(dut_rev_re), .test_b_im(dut_rev_im),
    .com_b_re(com_fwd_re), .com_b_im(com_fwd_im)
  );

  // Join com to the LNA, or terminate it in the bench load
  assign com_rev_re = lna_at_com === 1'b1 ? lna_ref_re : load_re * com_fwd_re - load_im * com_fwd_im;
  assign com_rev_im = lna_at_com === 1'b1 ? lna_ref_im : load_re * com_fwd_im + load_im * com_fwd_re;
  assign lna_in_re = lna_at_com === 1'b1 ? com_fwd_re : 0.0;
  assign lna_in_im = lna_at_com === 1'b1 ? com_fwd_im : 0.0;

  // LNA, with RFOUT terminated in rfout_re + j rfout_im
  lna #(.PARAMS(PARAMS)) xlna (
    .in_a_re(lna_in_re), .in_a_im(lna_in_im), .out_a_re(rfout_rev_re), .out_a_im(rfout_rev_im),
    .in_b_re(lna_ref_re), .in_b_im(lna_ref_im), .out_b_re(rfout_fwd_re), .out_b_im(rfout_fwd_im)
  );

  assign rfout_rev_re = rfout_re * rfout_fwd_re - rfout_im * rfout_fwd_im;
  assign rfout_rev_im = rfout_re * rfout_fwd_im + rfout_im * rfout_fwd_re;

  // Detector pairs on p3 to p6
  detector #(.PARAMS(PARAMS), .PAIR(3)) xdet3 (
    .det_en(det_en), .in_a_re(six_re[3]), .in_a_im(six_im[3]), .in_b_re(det_re[3]), .in_b_im(det_im[3]),
    .o(o3), .od(o3d));
  detector #(.PARAMS(PARAMS), .PAIR(4)) xdet4 (
    .det_en(det_en), .in_a_re(six_re[4]), .in_a_im(six_im[4]), .in_b_re(det_re[4]), .in_b_im(det_im[4]),
    .o(o4), .od(o4d));
  detector #(.PARAMS(PARAMS), .PAIR(5)) xdet5 (
    .det_en(det_en), .in_a_re(six_re[5]), .in_a_im(six_im[5]), .in_b_re(det_re[5]), .in_b_im(det_im[5]),
    .o(o5), .od(o5d));
  detector #(.PARAMS(PARAMS), .PAIR(6)) xdet6 (
    .det_en(det_en), .in_a_re(six_re[6]), .in_a_im(six_im[6]), .in_b_re(det_re[6]), .in_b_im(det_im[6]),
    .o(o6), .od(o6d));

  // Mux onto the test pins
  test_mux #(.PARAMS(PARAMS)) xmux (
    .sel(sel), .o3(o3), .o3d(o3d), .o4(o4), .o4d(o4d), .o5(o5), .o5d(o5d), .o6(o6), .o6d(o6d),
    .tp_p(tp_p), .tp_n(tp_n));

endmodule
