// Sequencer and model testbench
`timescale 1ps/1ps

// Model parameters
// Icarus cannot bind a parameter to the model's string parameter, so the file is
// given as a macro (iverilog -DAZO_PARAMS=...).
`ifndef AZO_PARAMS
`define AZO_PARAMS "model/params_tt.txt"
`endif

module azo_seq_tb;

    localparam time PERIOD     = 20ns;
    localparam time HOLD       = 1ms;
    localparam time PIN_SAMPLE = 10ns;
    localparam time TIME_LIMIT = 50ms;

    // Pin resolution (V)
    // 20 uV on one pair moves the calibrated gamma by at most 0.004 at tt, and on all
    // four pairs at once by about 0.011, a fifth of the 0.05 that the tester must meet.
    localparam real RESOLUTION = 20e-6;

    // Edges from a test_req edge to the controls, and from the release of rst_n to
    // the first edge at which the synchroniser can take test_req
    localparam int LATENCY       = 3;
    localparam int RESET_LATENCY = 2;

    localparam int OFFSETS = 20;
    localparam int SEED    = 1729;

    typedef enum {IDLE, SETTLING, STEPPING, DWELLING, FINISHED} phase_t;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       test_req = 1'b0;
    logic       ref_mode = 1'b0;
    wire        sw_test, det_en, ready, done, ref_on;
    wire  [3:0] sel;
    wire  [1:0] idx;
    wire  [10:0] outputs = {ref_on, sw_test, det_en, sel, ready, idx, done};

    logic       tone_on = 1'b1;
    logic       lna_at_com = 1'b1;
    real        tone_dbm = -10.0;
    real        load_re = 0.0, load_im = 0.0, rfout_re = 0.0, rfout_im = 0.0;
    real        o3, o3d, o4, o4d, o5, o5d, o6, o6d, tp_p, tp_n;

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

    azo_model #(.PARAMS(`AZO_PARAMS)) model (
        .sw_test    (sw_test),
        .det_en     (det_en),
        .sel        (sel),
        .tone_on    (tone_on),
        .tone_dbm   (tone_dbm),
        .lna_at_com (lna_at_com),
        .load_re    (load_re),
        .load_im    (load_im),
        .rfout_re   (rfout_re),
        .rfout_im   (rfout_im),
        .o3 (o3), .o3d (o3d), .o4 (o4), .o4d (o4d), .o5 (o5), .o5d (o5d), .o6 (o6), .o6d (o6d),
        .tp_p       (tp_p),
        .tp_n       (tp_n)
    );

    int    checks, failures, cases;
    string case_name = "power-up";
    string failed_cases[$];

    task automatic fail(string what);
        failures++;
        $display("FAIL %.3f ns [%s] %s", $realtime / 1000.0, case_name, what);
    endtask

    task automatic check(bit good, string what);
        checks++;
        if (!good) fail(what);
    endtask

    function automatic string phase_name(phase_t phase);
        case (phase)
            IDLE:     return "idle";
            SETTLING: return "settling";
            STEPPING: return "stepping";
            DWELLING: return "dwelling";
            default:  return "finished";
        endcase
    endfunction

    // Phase and pair that the sequence has reached n edges after it took the request
    task automatic phase_at(input int n, output phase_t phase, output int pair);
        int cycle = dut.STEP + dut.DWELL;
        pair = 0;
        if (n < 0) begin
            phase = IDLE;
        end else if (n < dut.SETTLE) begin
            phase = SETTLING;
        end else if (n - dut.SETTLE >= 4 * cycle) begin
            phase = FINISHED;
            pair = 3;
        end else begin
            pair = (n - dut.SETTLE) / cycle;
            if ((n - dut.SETTLE) % cycle < dut.STEP) phase = STEPPING;
            else phase = DWELLING;
        end
    endtask

    function automatic logic [10:0] outputs_in(phase_t phase, int pair, bit reference);
        logic active = phase != IDLE;
        return {active && reference, active && !reference, active, active ? 4'(1 << pair) : 4'b0000,
                phase == DWELLING, 2'(pair), phase == FINISHED};
    endfunction

    function automatic string mode_name(bit reference);
        return reference ? "reference" : "test";
    endfunction

    function automatic int pair_of(logic [3:0] select);
        case (select)
            4'b0001: return 0;
            4'b0010: return 1;
            4'b0100: return 2;
            4'b1000: return 3;
            default: return -1;
        endcase
    endfunction

    // Tester clock
    // The tester stops clk in its low phase while ready is high, once a window, and
    // every output must hold until clk resumes.
    bit  clock_on, hold_on_ready, holding, held;

    initial forever begin
        wait (clock_on);
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
        if (hold_on_ready && ready && !held) begin
            held = 1'b1;
            holding = 1'b1;
            #(HOLD);
            holding = 1'b0;
        end
        if (!ready) held = 1'b0;
    end

    // Expected phase and mode
    // The bench follows test_req, ref_mode and rst_n through the latencies that the
    // tester is told of, takes the mode as the request is taken, and compares every
    // output after every rising edge.
    logic [1:0]  reset_pipe, request_pipe, mode_pipe;
    int          since = -1;
    bit          reference;
    phase_t      phase;
    int          pair;
    bit          injected;
    int          ready_edges, windows, window_pair;
    logic [10:0] last_outputs;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_pipe = 2'b00;
            request_pipe = 2'b00;
            mode_pipe = 2'b00;
            since = -1;
            reference = 1'b0;
        end else begin
            since = request_pipe[1] ? since + 1 : -1;
            if (since == 0) reference = mode_pipe[1];
            request_pipe = reset_pipe[1] ? {request_pipe[0], test_req} : 2'b00;
            mode_pipe = reset_pipe[1] ? {mode_pipe[0], ref_mode} : 2'b00;
            reset_pipe = {reset_pipe[0], 1'b1};
            #1 check_edge();
        end
    end

    task automatic check_edge();
        logic [10:0] expected;
        phase_at(since, phase, pair);
        expected = outputs_in(phase, pair, reference);
        check(outputs === expected,
              $sformatf("edge %0d, %s pair %0d in the %s mode: outputs %b, expected %b (ref_on sw_test det_en sel ready idx done)",
                        since, phase_name(phase), pair + 3, mode_name(reference), outputs, expected));

        // Count the ready window's edges
        if (ready === 1'b1) begin
            if (ready_edges == 0) window_pair = pair_of(sel);
            ready_edges++;
        end else if (ready_edges > 0) begin
            check(ready_edges == dut.DWELL,
                  $sformatf("ready of pair %0d lasted %0d edges, not %0d", window_pair + 3, ready_edges, dut.DWELL));
            windows++;
            ready_edges = 0;
        end

        // Check done against the windows before it
        if (done === 1'b1 && last_outputs[0] !== 1'b1)
            check(windows == 4 && window_pair == 3 && last_outputs[3] === 1'b1,
                  $sformatf("done rose after %0d ready windows, the last of pair %0d, ready %b before it",
                            windows, window_pair + 3, last_outputs[3]));
        last_outputs = outputs;
    endtask

    // Start a sequence's count of windows
    always @(posedge det_en) if (!injected) windows = 0;

    // Count the rises of sw_test
    int sw_test_rises;

    always @(posedge sw_test) sw_test_rises++;

    // Check the controls whenever an output moves
    always @(outputs) begin
        #1;
        if (holding) fail($sformatf("outputs moved to %b while clk was stopped", outputs));
        if (!injected) begin
            check(det_en === (sw_test | ref_on) && !(sw_test === 1'b1 && ref_on === 1'b1),
                  $sformatf("sw_test %b, ref_on %b and det_en %b disagree", sw_test, ref_on, det_en));
            check(sel === 4'b0000 ? det_en === 1'b0 : pair_of(sel) >= 0 && det_en === 1'b1,
                  $sformatf("sel %b with det_en %b", sel, det_en));
            if (ready === 1'b1)
                check(pair_of(sel) >= 0 && idx === 2'(pair_of(sel)),
                      $sformatf("ready with idx %0d and sel %b", idx, sel));
        end
    end

    // Check the order of the pairs
    logic [3:0] last_sel = 4'b0000;

    always @(sel) begin
        #2;
        if (!injected) begin
            if (sel !== 4'b0000 && sel !== last_sel)
                check(last_sel === 4'b0000 ? sel === 4'b0001 : sel === last_sel << 1,
                      $sformatf("sel went from %b to %b", last_sel, sel));
            last_sel = sel;
        end
    end

    // Check the pins through each ready window
    function automatic real pins_now();
        return tp_p - tp_n;
    endfunction

    function automatic real reading_now(int k);
        case (k)
            0: return o3 - o3d;
            1: return o4 - o4d;
            2: return o5 - o5d;
            3: return o6 - o6d;
            default: return 0.0;
        endcase
    endfunction

    always @(posedge ready) begin : pin_window
        real   first, worst, settled, value;
        time   start, worst_at;
        int    k;
        string mode;
        real   samples[$];
        time   times[$];

        #1;
        k = pair_of(sel);
        mode = mode_name(ref_on === 1'b1);
        start = $time;
        samples = {};
        times = {};
        while (ready === 1'b1) begin
            samples.push_back(pins_now());
            times.push_back($time);
            #(PIN_SAMPLE);
        end
        if (k >= 0) begin
            settled = reading_now(k);
            worst = 0.0;
            worst_at = start;
            foreach (samples[n]) begin
                value = samples[n] - settled;
                value = value < 0.0 ? -value : value;
                if (value > worst) begin
                    worst = value;
                    worst_at = times[n];
                end
            end
            first = samples[0] - settled;
            $display("  pair %0d, %s mode: reading %.4f mV, pins %.4f mV at ready's rise, worst %.2f uV off at %0d ns",
                     k + 3, mode, settled * 1e3, samples[0] * 1e3, worst * 1e6, (worst_at - start) / 1000);
            check(worst <= RESOLUTION,
                  $sformatf("pins of pair %0d in the %s mode off the settled reading by %.2f uV at %0d ns into ready (%.2f uV at its rise), more than %.0f uV",
                            k + 3, mode, worst * 1e6, (worst_at - start) / 1000, first * 1e6, RESOLUTION * 1e6));
        end
    end

    // Tester steps
    task automatic begin_case(string name);
        case_name = name;
        cases++;
        $display("case %0d: %s", cases, name);
    endtask

    task automatic end_case(int failures_before);
        if (failures > failures_before) begin
            failed_cases.push_back(case_name);
            $display("case %0d: %s failed (%0d checks)", cases, case_name, failures - failures_before);
        end else begin
            $display("case %0d: %s passed", cases, case_name);
        end
    endtask

    task automatic drive_request(logic level, time offset);
        @(posedge clk);
        #(offset) test_req = level;
    endtask

    task automatic wait_edges(int count);
        repeat (count) @(posedge clk);
        #3;
    endtask

    // Wait for an output to reach a level, at most limit edges; report the edges it took, or -1
    typedef enum {DET_EN, READY, DONE} output_t;

    function automatic logic output_level(output_t name);
        case (name)
            DET_EN:  return det_en;
            READY:   return ready;
            default: return done;
        endcase
    endfunction

    task automatic wait_until(input output_t name, input logic level, input int limit, output int taken);
        taken = 0;
        #3;
        while (output_level(name) !== level && taken < limit) begin
            @(posedge clk);
            #3;
            taken++;
        end
        if (output_level(name) !== level) taken = -1;
    endtask

    function automatic int sequence_edges();
        return dut.SETTLE + 4 * (dut.STEP + dut.DWELL);
    endfunction

    task automatic run_to_done(string what);
        int taken;
        wait_until(DONE, 1'b1, sequence_edges() + LATENCY + RESET_LATENCY + 4, taken);
        check(taken >= 0, $sformatf("%s: done not raised within %0d edges", what,
                                    sequence_edges() + LATENCY + RESET_LATENCY + 4));
        check(windows == 4, $sformatf("%s: %0d ready windows before done, not 4", what, windows));
    endtask

    task automatic release_request(time offset, string what);
        drive_request(1'b0, offset);
        wait_edges(LATENCY);
        check(outputs === '0, $sformatf("%s: outputs %b %0d edges after test_req fell, not all low",
                                        what, outputs, LATENCY));
    endtask

    task automatic check_taken(string what);
        check(sw_test === !ref_mode && det_en === 1'b1 && ref_on === ref_mode && sel === 4'b0001,
              $sformatf("%s: sw_test %b, det_en %b, ref_on %b and sel %b when the request was taken in the %s mode",
                        what, sw_test, det_en, ref_on, sel, mode_name(ref_mode)));
    endtask

    // Raise test_req and check that the mode on ref_mode is taken
    task automatic take_request(time offset, string what);
        int taken;
        drive_request(1'b1, offset);
        wait_until(DET_EN, 1'b1, LATENCY + 2, taken);
        check(taken == LATENCY, $sformatf("%s: controls took %0d edges after test_req rose, not %0d",
                                          what, taken, LATENCY));
        check_taken(what);
    endtask

    // Drop test_req, set ref_mode with it, and raise test_req again exactly 3 periods later
    task automatic next_request(time offset, logic mode, string what);
        int taken;
        drive_request(1'b0, offset);
        ref_mode = mode;
        repeat (3) @(posedge clk);
        #3 check(outputs === '0, $sformatf("%s: outputs %b %0d edges after test_req fell, not all low",
                                           what, outputs, LATENCY));
        #(offset - 3) test_req = 1'b1;
        wait_until(DET_EN, 1'b1, LATENCY + 2, taken);
        check(taken == LATENCY, $sformatf("%s: controls took %0d edges after test_req rose, not %0d",
                                          what, taken, LATENCY));
        check_taken(what);
    endtask

    // Set ref_mode, wait exactly 3 periods and take a request
    task automatic mode_then_request(time offset, logic mode, string what);
        @(posedge clk);
        #(offset) ref_mode = mode;
        repeat (2) @(posedge clk);
        take_request(offset, what);
    endtask

    task automatic wait_for_pair(logic [3:0] select, string what);
        int taken;
        taken = 0;
        while (sel !== select && taken < sequence_edges()) begin
            @(posedge clk);
            #3;
            taken++;
        end
        check(sel === select, $sformatf("%s: sel never reached %b", what, select));
    endtask

    // Cases
    time   offsets[OFFSETS];
    int    failures_before, seed, taken, rises;
    bit    rising;
    string direction;

    initial begin
        #(TIME_LIMIT);
        $display("time limit: the bench did not finish within %0d ns of simulated time", TIME_LIMIT / 1000);
        $fatal(1, "time limit");
    end

    initial begin
        seed = SEED;
        foreach (offsets[n])
            offsets[n] = n * (PERIOD / OFFSETS) + 1 + $urandom(seed) % (PERIOD / OFFSETS - 2);
        $display("sequencer SETTLE %0d, STEP %0d, DWELL %0d; model parameters %s; pin resolution %.0f uV",
                 dut.SETTLE, dut.STEP, dut.DWELL, `AZO_PARAMS, RESOLUTION * 1e6);

        // Reset and start the clock
        #1 rst_n = 1'b0;
        #1 check(outputs === '0, $sformatf("outputs %b with rst_n low and no clock", outputs));
        clock_on = 1'b1;
        wait_edges(3);
        #(7ns) rst_n = 1'b1;
        wait_edges(RESET_LATENCY + 2);

        begin_case("readout with the clock held 1 ms in every ready window");
        failures_before = failures;
        hold_on_ready = 1'b1;
        take_request(7ns, "held readout");
        run_to_done("held readout");
        hold_on_ready = 1'b0;
        wait_edges(3);
        check(outputs === {1'b0, 2'b11, 4'b1000, 1'b0, 2'd3, 1'b1},
              $sformatf("outputs %b after done, not holding pair 6", outputs));
        release_request(13ns, "held readout");
        end_case(failures_before);

        begin_case("readout at DWELL cycles a window");
        failures_before = failures;
        take_request(3ns, "readout");
        run_to_done("readout");
        wait_edges(5);
        release_request(17ns, "readout");
        end_case(failures_before);

        begin_case("abort while pair 5 settles");
        failures_before = failures;
        take_request(11ns, "abort");
        wait_for_pair(4'b0100, "abort");
        wait_edges(2);
        release_request(9ns, "abort");
        wait_edges(dut.STEP + 2);
        check(outputs === '0, $sformatf("abort: outputs %b after the abort, not all low", outputs));
        end_case(failures_before);

        begin_case("abort in the ready window of pair 4");
        failures_before = failures;
        take_request(5ns, "abort in ready");
        wait_until(READY, 1'b1, sequence_edges(), taken);
        wait_until(READY, 1'b0, sequence_edges(), taken);
        wait_until(READY, 1'b1, sequence_edges(), taken);
        check(idx === 2'd1, $sformatf("abort in ready: second window named detector %0d", idx + 3));
        #(5ns) test_req = 1'b0;
        wait_edges(LATENCY);
        check(outputs === '0, $sformatf("abort in ready: outputs %b %0d edges after test_req fell, not all low",
                                        outputs, LATENCY));
        end_case(failures_before);

        begin_case("reset during pair 4");
        failures_before = failures;
        take_request(9ns, "reset");
        wait_for_pair(4'b0010, "reset");
        wait_edges(3);
        #(5ns) rst_n = 1'b0;
        #1 check(outputs === '0, $sformatf("reset: outputs %b at once after rst_n fell, not all low", outputs));
        wait_edges(3);
        check(outputs === '0, $sformatf("reset: outputs %b with rst_n low, not all low", outputs));
        #(4ns) rst_n = 1'b1;
        wait_until(DET_EN, 1'b1, RESET_LATENCY + LATENCY + 2, taken);
        check(taken == RESET_LATENCY + LATENCY,
              $sformatf("reset: the held request was taken %0d edges after rst_n rose, not %0d",
                        taken, RESET_LATENCY + LATENCY));
        run_to_done("reset");
        release_request(1ns, "reset");
        end_case(failures_before);

        begin_case("two requests back to back");
        failures_before = failures;
        take_request(12ns, "first request");
        run_to_done("first request");
        drive_request(1'b0, 6ns);
        drive_request(1'b1, 6ns);
        wait_until(DET_EN, 1'b0, LATENCY + 1, taken);
        check(taken >= 0, "back to back: the outputs never returned to normal mode between the requests");
        wait_until(DET_EN, 1'b1, 2, taken);
        check(taken == 1, $sformatf("back to back: the second request was taken %0d edges after normal mode, not 1",
                                    taken));
        run_to_done("second request");
        release_request(6ns, "second request");
        end_case(failures_before);

        begin_case("split state after a missed capture");
        failures_before = failures;
        take_request(8ns, "split state");
        wait_edges(2);
        #(5ns);
        injected = 1'b1;
        force dut.sw_test = 1'b0;
        force dut.det_en = 1'b0;
        force dut.sel = 4'b0000;
        #1;
        release dut.sw_test;
        release dut.det_en;
        release dut.sel;
        #1 check(outputs[9:4] === '0, "split state: the controls could not be cleared");
        wait_edges(1);
        check(sw_test === 1'b1 && det_en === 1'b1 && sel === 4'b0001,
              $sformatf("split state: sw_test %b, det_en %b and sel %b one edge later, not healed",
                        sw_test, det_en, sel));
        #1 injected = 1'b0;
        run_to_done("split state");
        release_request(14ns, "split state");
        end_case(failures_before);

        foreach (offsets[n]) begin
            begin_case($sformatf("test_req edges %0d ps after clk", offsets[n]));
            failures_before = failures;
            take_request(offsets[n], "offset");
            wait_edges(dut.SETTLE + dut.STEP + dut.DWELL + 1);
            release_request(offsets[(n + 7) % OFFSETS], "offset");
            end_case(failures_before);
        end

        // Reference mode
        // sw_test stays low through every reference sequence while det_en is high, and
        // the bench's expected outputs follow ref_mode through its synchroniser.
        begin_case("reference readout with the clock held 1 ms in every ready window");
        failures_before = failures;
        ref_mode = 1'b1;
        wait_edges(4);
        rises = sw_test_rises;
        hold_on_ready = 1'b1;
        take_request(7ns, "held reference readout");
        run_to_done("held reference readout");
        hold_on_ready = 1'b0;
        wait_edges(3);
        check(outputs === {1'b1, 2'b01, 4'b1000, 1'b0, 2'd3, 1'b1},
              $sformatf("held reference readout: outputs %b after done, not holding pair 6 in the reference mode", outputs));
        check(sw_test_rises == rises,
              $sformatf("held reference readout: sw_test rose %0d times", sw_test_rises - rises));
        release_request(13ns, "held reference readout");
        end_case(failures_before);

        begin_case("abort in the reference mode while pair 5 settles");
        failures_before = failures;
        take_request(11ns, "reference abort");
        wait_for_pair(4'b0100, "reference abort");
        wait_edges(2);
        release_request(9ns, "reference abort");
        wait_edges(dut.STEP + 2);
        check(outputs === '0, $sformatf("reference abort: outputs %b after the abort, not all low", outputs));
        end_case(failures_before);

        begin_case("abort in the reference mode in the ready window of pair 4");
        failures_before = failures;
        take_request(5ns, "reference abort in ready");
        wait_until(READY, 1'b1, sequence_edges(), taken);
        wait_until(READY, 1'b0, sequence_edges(), taken);
        wait_until(READY, 1'b1, sequence_edges(), taken);
        check(idx === 2'd1 && ref_on === 1'b1 && sw_test === 1'b0,
              $sformatf("reference abort in ready: second window named detector %0d with ref_on %b and sw_test %b",
                        idx + 3, ref_on, sw_test));
        #(5ns) test_req = 1'b0;
        wait_edges(LATENCY);
        check(outputs === '0, $sformatf("reference abort in ready: outputs %b %0d edges after test_req fell, not all low",
                                        outputs, LATENCY));
        end_case(failures_before);

        begin_case("split state in the reference mode");
        failures_before = failures;
        take_request(8ns, "reference split state");
        wait_edges(2);
        #(5ns);
        injected = 1'b1;
        force dut.det_en = 1'b0;
        force dut.ref_on = 1'b0;
        force dut.sel = 4'b0000;
        #1;
        release dut.det_en;
        release dut.ref_on;
        release dut.sel;
        #1 check(outputs[10:4] === '0, "reference split state: the controls could not be cleared");
        wait_edges(1);
        check(sw_test === 1'b0 && det_en === 1'b1 && ref_on === 1'b1 && sel === 4'b0001,
              $sformatf("reference split state: sw_test %b, det_en %b, ref_on %b and sel %b one edge later, not healed",
                        sw_test, det_en, ref_on, sel));
        #1 injected = 1'b0;
        run_to_done("reference split state");
        release_request(14ns, "reference split state");
        end_case(failures_before);

        // Mode changes between requests, at the tester's limits
        begin_case("reference then test, test_req low 3 periods with ref_mode falling");
        failures_before = failures;
        take_request(4ns, "reference before test");
        run_to_done("reference before test");
        next_request(10ns, 1'b0, "test after reference");
        run_to_done("test after reference");
        end_case(failures_before);

        begin_case("test then reference, test_req low 3 periods with ref_mode rising");
        failures_before = failures;
        next_request(16ns, 1'b1, "reference after test");
        run_to_done("reference after test");
        release_request(6ns, "reference after test");
        end_case(failures_before);

        // Mode changes during a sequence
        begin_case("ref_mode rising during a test sequence waits for the next request");
        failures_before = failures;
        ref_mode = 1'b0;
        wait_edges(4);
        take_request(6ns, "test with ref_mode rising");
        wait_for_pair(4'b0010, "test with ref_mode rising");
        #(7ns) ref_mode = 1'b1;
        run_to_done("test with ref_mode rising");
        check(sw_test === 1'b1 && ref_on === 1'b0,
              $sformatf("test with ref_mode rising: sw_test %b and ref_on %b at done", sw_test, ref_on));
        release_request(12ns, "test with ref_mode rising");
        take_request(3ns, "next request in the reference mode");
        wait_edges(dut.SETTLE + dut.STEP + dut.DWELL + 1);
        release_request(15ns, "next request in the reference mode");
        end_case(failures_before);

        begin_case("ref_mode falling during a reference sequence waits for the next request");
        failures_before = failures;
        take_request(14ns, "reference with ref_mode falling");
        wait_for_pair(4'b0100, "reference with ref_mode falling");
        #(2ns) ref_mode = 1'b0;
        run_to_done("reference with ref_mode falling");
        check(sw_test === 1'b0 && ref_on === 1'b1,
              $sformatf("reference with ref_mode falling: sw_test %b and ref_on %b at done", sw_test, ref_on));
        release_request(8ns, "reference with ref_mode falling");
        take_request(17ns, "next request in the test mode");
        wait_edges(dut.SETTLE + dut.STEP + dut.DWELL + 1);
        release_request(5ns, "next request in the test mode");
        end_case(failures_before);

        // ref_mode changed exactly 3 periods before test_req rises, there and back
        foreach (offsets[n]) begin
            if (n % 4 != 0) continue;
            rising = n % 8 == 0;
            ref_mode = !rising;
            wait_edges(4);
            direction = rising ? "rising" : "falling";
            begin_case($sformatf("ref_mode %s and back, 3 periods before test_req, edges %0d ps after clk",
                                 direction, offsets[n]));
            failures_before = failures;
            mode_then_request(offsets[n], rising, "mode 3 periods ahead");
            wait_edges(dut.SETTLE + 2);
            release_request(offsets[(n + 3) % OFFSETS], "mode 3 periods ahead");
            mode_then_request(offsets[n], !rising, "mode 3 periods ahead, back");
            wait_edges(dut.SETTLE + 2);
            release_request(offsets[(n + 5) % OFFSETS], "mode 3 periods ahead, back");
            end_case(failures_before);
        end

        // A change one period after test_req rose is still in its own synchroniser when the
        // request is taken, so the earlier mode runs.
        begin_case("ref_mode rising one period after test_req, behind its two flops");
        failures_before = failures;
        ref_mode = 1'b0;
        wait_edges(4);
        drive_request(1'b1, 5ns);
        @(posedge clk);
        #(5ns) ref_mode = 1'b1;
        wait_until(DET_EN, 1'b1, LATENCY + 1, taken);
        check(taken == LATENCY - 1 && sw_test === 1'b1 && ref_on === 1'b0,
              $sformatf("late mode: det_en after %0d edges with sw_test %b and ref_on %b, not the test mode",
                        taken, sw_test, ref_on));
        wait_edges(dut.SETTLE + 2);
        release_request(11ns, "late mode");
        take_request(2ns, "request after the late mode");
        wait_edges(dut.SETTLE + 2);
        release_request(18ns, "request after the late mode");
        end_case(failures_before);

        ref_mode = 1'b1;
        wait_edges(4);
        foreach (offsets[n]) begin
            begin_case($sformatf("test_req edges %0d ps after clk in the reference mode", offsets[n]));
            failures_before = failures;
            take_request(offsets[n], "reference offset");
            wait_edges(dut.SETTLE + dut.STEP + dut.DWELL + 1);
            release_request(offsets[(n + 7) % OFFSETS], "reference offset");
            end_case(failures_before);
        end

        // Summary
        $display("cases = %0d", cases);
        $display("failed cases: %0d", failed_cases.size());
        foreach (failed_cases[n]) $display("  %s", failed_cases[n]);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures > 0) $fatal(1, "the sequencer failed %0d checks", failures);
        $finish;
    end

endmodule
