// Sequencer reset test
`timescale 1ps/1ps

module azo_seq_reset_tb;

    localparam time PERIOD = 20ns;
    localparam int  BITS   = 11;

    // The tester drives nothing until it asserts rst_n, and test_req and ref_mode stay
    // unknown until after the release, to show that reset alone makes every output known.
    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       test_req = 1'bx;
    logic       ref_mode = 1'bx;
    wire        sw_test, det_en, ready, done, ref_on;
    wire  [3:0] sel;
    wire  [1:0] idx;
    wire  [BITS-1:0] outputs = {sw_test, det_en, sel, ready, idx, done, ref_on};

    azo_seq dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .test_req (test_req),
        .ref_mode (ref_mode),
        .sw_test  (sw_test),
        .det_en   (det_en),
        .sel      (sel),
        .ready    (ready),
        .idx      (idx),
        .done     (done),
        .ref_on   (ref_on)
    );

    string names[BITS] = '{"sw_test", "det_en", "sel[3]", "sel[2]", "sel[1]", "sel[0]", "ready", "idx[1]",
                           "idx[0]", "done", "ref_on"};
    bit    unknown[BITS];
    bit    armed, clock_on;
    int    checks;
    string step = "power-up";

    // Flag every output bit that is ever x or z once reset has been asserted
    task automatic sample(string when);
        checks++;
        for (int n = 0; n < BITS; n++) begin
            logic value = outputs[BITS - 1 - n];
            if (value !== 1'b0 && value !== 1'b1 && !unknown[n]) begin
                unknown[n] = 1'b1;
                $display("UNKNOWN %.3f ns [%s] %s is %b %s", $realtime / 1000.0, step, names[n], value, when);
            end
        end
    endtask

    always @(outputs) if (armed) #1 sample("after a change");

    always @(posedge clk) if (armed) #1 sample("after a rising edge");

    initial forever begin
        wait (clock_on);
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
    end

    task automatic wait_edges(int count);
        repeat (count) @(posedge clk);
        #(PERIOD / 4);
    endtask

    initial begin
        int count;

        // Assert reset with no clock
        #(5ns) rst_n = 1'b0;
        armed = 1'b1;
        #1 sample("with rst_n low and no clock");

        // Run the clock in reset, then release it
        step = "clock in reset";
        clk = 1'b0;
        clock_on = 1'b1;
        wait_edges(3);
        step = "release";
        rst_n = 1'b1;
        #(3ns) test_req = 1'b0;
        ref_mode = 1'b0;
        wait_edges(4);

        // Run a whole sequence in each mode
        for (int reference = 0; reference < 2; reference++) begin
            step = reference ? "reference sequence" : "test sequence";
            ref_mode = reference[0];
            wait_edges(3);
            test_req = 1'b1;
            count = 0;
            while (done !== 1'b1 && count < 200) begin
                wait_edges(1);
                count++;
            end
            $display("%s: done after %0d edges with ref_on %b", step, count, ref_on);
            wait_edges(2);
            test_req = 1'b0;
            wait_edges(4);
        end

        // Assert reset mid-sequence with the clock stopped, in the reference mode
        step = "reset with clk stopped";
        test_req = 1'b1;
        wait_edges(20);
        clock_on = 1'b0;
        #(PERIOD);
        rst_n = 1'b0;
        #(PERIOD) sample("in reset with clk stopped");
        rst_n = 1'b1;
        clock_on = 1'b1;
        wait_edges(10);
        test_req = 1'b0;
        wait_edges(4);

        // Summary
        count = 0;
        foreach (unknown[n]) count += unknown[n];
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", count);
        if (count > 0) $fatal(1, "%0d outputs were unknown after reset", count);
        $finish;
    end

endmodule
