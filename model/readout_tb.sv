// Readout of the model on the bench loads

`timescale 1ps/1fs

module readout_tb;

  string states, readings, step, enable, state;
  real wait_ns, step_ns, step_dbm, enable_ns;
  integer in, out, fd, count;
  string line, name, tone;
  real re, im, dbm;
  realtime rose;

  logic sw_test, det_en, tone_on, lna_at_com;
  logic [3:0] sel;
  real tone_dbm, load_re, load_im, rfout_re, rfout_im;
  real o3, o3d, o4, o4d, o5, o5d, o6, o6d, tp_p, tp_n;

  // The parameter file comes in as a macro, because Icarus 13 takes a string-typed
  // parameter override only as a literal
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model/params_tt.txt"
`endif

  azo_model #(.PARAMS(`MODEL_PARAMS)) dut (
    .sw_test(sw_test), .det_en(det_en), .sel(sel), .tone_on(tone_on), .tone_dbm(tone_dbm),
    .lna_at_com(lna_at_com), .load_re(load_re), .load_im(load_im), .rfout_re(rfout_re), .rfout_im(rfout_im),
    .o3(o3), .o3d(o3d), .o4(o4), .o4d(o4d), .o5(o5), .o5d(o5d), .o6(o6), .o6d(o6d), .tp_p(tp_p), .tp_n(tp_n)
  );

  initial begin
    if (!$value$plusargs("states=%s", states) || !$value$plusargs("readings=%s", readings)
        || !$value$plusargs("step=%s", step) || !$value$plusargs("wait_ns=%f", wait_ns)
        || !$value$plusargs("step_ns=%f", step_ns) || !$value$plusargs("step_dbm=%f", step_dbm)
        || !$value$plusargs("enable=%s", enable) || !$value$plusargs("enable_ns=%f", enable_ns))
      $fatal(1, "readout_tb needs +states, +readings, +step, +wait_ns, +step_ns, +step_dbm, +enable and +enable_ns");

    // Detectors off, mux deselected, the tone on into a matched load at com
    sw_test = 1;
    det_en = 0;
    sel = 4'b0000;
    tone_on = 1;
    tone_dbm = step_dbm;
    lna_at_com = 0;
    load_re = 0.0;
    load_im = 0.0;
    rfout_re = 0.0;
    rfout_im = 0.0;
    if ($value$plusargs("rfout_re=%f", rfout_re) != $value$plusargs("rfout_im=%f", rfout_im))
      $fatal(1, "readout_tb: give both +rfout_re and +rfout_im, or neither");

    // Raise det_en in the test and the reference state, and record the pairs every 100 ps
    for (int k = 0; k < 2; k++) begin
      state = k == 0 ? "test" : "reference";
      sw_test = k == 0;
      det_en = 0;
      #(wait_ns * 1e3);
      fd = $fopen($sformatf("%s_%s.txt", enable, state), "w");
      if (fd == 0) $fatal(1, "readout_tb: cannot write %s_%s.txt", enable, state);
      det_en = 1;
      rose = $realtime;
      repeat (int'(enable_ns * 10.0) + 1) begin
        $fwrite(fd, "%.6e %.12g %.12g %.12g %.12g\n", ($realtime - rose) * 1e-12, o3 - o3d, o4 - o4d, o5 - o5d, o6 - o6d);
        #100;
      end
      $fclose(fd);
    end

    // Test state, detectors on, tone off
    sw_test = 1;
    tone_on = 0;

    // Read each state after it has settled; a state named lna puts the LNA at com
    in = $fopen(states, "r");
    out = $fopen(readings, "w");
    if (in == 0 || out == 0) $fatal(1, "readout_tb: cannot open %s or %s", states, readings);
    while ($fgets(line, in)) begin
      count = $sscanf(line, "%s %s %f %f", name, tone, re, im);
      if (count != 4) $fatal(1, "%s: unparsed line: %s", states, line);
      tone_on = tone != "off";
      if (tone != "off" && $sscanf(tone, "%f", tone_dbm) != 1) $fatal(1, "%s: unparsed tone: %s", states, tone);
      lna_at_com = name == "lna";
      load_re = re;
      load_im = im;
      #(wait_ns * 1e3);
      if (tone == "off") tone = "";
      $fwrite(out, "row %s,%s,%.12g,%.12g,%.12g,%.12g\n", name, tone, o3 - o3d, o4 - o4d, o5 - o5d, o6 - o6d);
    end
    $fclose(in);
    $fclose(out);

    // Step the tone into a matched load and record the pairs every 10 ps
    lna_at_com = 0;
    load_re = 0.0;
    load_im = 0.0;
    tone_on = 0;
    #(wait_ns * 1e3);
    fd = $fopen(step, "w");
    tone_dbm = step_dbm;
    tone_on = 1;
    repeat (int'(step_ns * 100.0) + 1) begin
      $fwrite(fd, "%.6e %.12g %.12g %.12g %.12g\n", $realtime * 1e-12, o3 - o3d, o4 - o4d, o5 - o5d, o6 - o6d);
      #10;
    end
    $fclose(fd);
    $finish;
  end

endmodule
