// Sequencer wrapper for d_cosim
`timescale 1ps/1ps

// The ngspice Icarus bridge orders separate ports by its own rules, so every
// signal goes through one input and one output vector. The first d_cosim pin
// of a vector is its most significant bit.
module azo_seq_cosim (
    input  logic [3:0]  digital_in,
    output logic [10:0] digital_out
);

    logic       sw_test, det_en, ready, done, ref_on;
    logic [3:0] sel;
    logic [1:0] idx;

    // Unpack clk, rst_n, test_req, ref_mode
    azo_seq sequencer (
        .clk      (digital_in[3]),
        .rst_n    (digital_in[2]),
        .test_req (digital_in[1]),
        .ref_mode (digital_in[0]),
        .sw_test  (sw_test),
        .det_en   (det_en),
        .sel      (sel),
        .ready    (ready),
        .idx      (idx),
        .done     (done),
        .ref_on   (ref_on)
    );

    // Pack sw_test, det_en, sel3 to sel6, ready, idx, done, ref_on
    assign digital_out = {sw_test, det_en, sel[0], sel[1], sel[2], sel[3], ready, idx, done, ref_on};

endmodule
