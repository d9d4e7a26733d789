// cal_fsm self-checking testbench

`timescale 1ns / 1ps

module cal_fsm_tb;

    localparam real PERIOD = 10.0;
    localparam int CYCLE_LIMIT = 12;
    localparam int TRACE_LENGTH = 16;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       resolved = 1'b0;
    logic       code_sel = 1'b0;
    logic [3:0] code = 4'd0;

    wire        cal_req;
    wire        busy;
    wire  [3:0] code_eff;
    wire        cal_done;
    wire        cal_fail;
    wire  [3:0] cal_code;
    wire [13:0] outputs = {cal_req, busy, code_eff, cal_done, cal_fail, cal_code};

    int  threshold = 16;
    bit  scramble = 1'b0;
    bit  reset_seen = 1'b0;
    int  errors = 0;
    int  checks = 0;
    int  trials = 0;
    int  seed = 7;

    realtime code_changed_at = 0.0;
    realtime request_taken_at = -1.0;

    logic [4:0] trace [TRACE_LENGTH];
    logic [4:0] quiet_trace [TRACE_LENGTH];

    cal_fsm dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .resolved (resolved),
        .code_sel (code_sel),
        .code     (code),
        .cal_req  (cal_req),
        .busy     (busy),
        .code_eff (code_eff),
        .cal_done (cal_done),
        .cal_fail (cal_fail),
        .cal_code (cal_code)
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            errors++;
            $display("ERROR at %0.1f ns: %s", $realtime, message);
        end
    endtask

    // Model the macro's dummy read
    // The request is taken on the clock edge, and resolved follows 3 ns later,
    // as the replica amplifier does at its sense-enable.
    always @(posedge clk) begin
        if (rst_n !== 1'b1) begin
            request_taken_at = -1.0;
        end else if (cal_req === 1'b1) begin
            check($realtime - code_changed_at >= PERIOD - 0.001,
                  $sformatf("code_eff changed %0.3f ns before the request was taken",
                            $realtime - code_changed_at));
            trials++;
            request_taken_at = $realtime;
            resolved <= #3 (int'(code_eff) >= threshold);
        end else if (request_taken_at >= 0.0) begin
            check(code_changed_at <= request_taken_at - PERIOD + 0.001,
                  "code_eff changed during the dummy read");
            request_taken_at = -1.0;
        end
    end

    always @(code_eff) code_changed_at = $realtime;

    // Flag unknown outputs
    // A reduction is used because $isunknown of a concatenation reads 1 in
    // this Icarus release.
    always @(negedge clk) begin
        if (reset_seen)
            check((^outputs) !== 1'bx, $sformatf("unknown output %b after reset", outputs));
    end

    // Scramble the user code pins
    always @(negedge clk) begin
        if (scramble && !cal_done)
            {code_sel, code} = 5'($random(seed));
    end

    // Calibrate against one threshold
    task automatic calibrate(input int level, input bit scrambled, output int cycles);
        threshold = level;
        scramble  = 1'b0;
        @(negedge clk);
        rst_n = 1'b0;
        reset_seen = 1'b1;
        resolved = 1'b0;
        #1;
        check(cal_req === 1'b0 && busy === 1'b1 && code_eff === 4'd15 && cal_done === 1'b0
              && cal_fail === 1'b0, "reset values");
        repeat (2) @(negedge clk);
        trials = 0;
        scramble = scrambled;
        rst_n = 1'b1;

        cycles = 0;
        while (cal_done !== 1'b1 && cycles < 2 * CYCLE_LIMIT) begin
            @(posedge clk);
            #1;
            if (cycles < TRACE_LENGTH)
                trace[cycles] = cal_done ? '0 : {cal_req, code_eff};
            cycles++;
            if (cal_done !== 1'b1)
                check(busy === 1'b1, "busy low during calibration");
        end
        scramble = 1'b0;
        for (int index = cycles; index < TRACE_LENGTH; index++)
            trace[index] = '0;
        check(cal_done === 1'b1 && busy === 1'b0, "calibration did not finish");
        check(cycles <= CYCLE_LIMIT, $sformatf("calibration took %0d cycles", cycles));
    endtask

    // Check the result of one threshold
    task automatic expect_result(input int level, input int cycles);
        int expected_code;
        bit expected_fail;
        int expected_trials;

        expected_fail   = (level == 0 || level > 15);
        expected_code   = expected_fail ? 15 : level;
        expected_trials = (level > 15) ? 1 : 5;
        check(cal_fail === expected_fail,
              $sformatf("threshold %0d: cal_fail %b", level, cal_fail));
        check(cal_code === 4'(expected_code),
              $sformatf("threshold %0d: cal_code %0d, expected %0d", level, cal_code, expected_code));
        check(code_eff === (code_sel ? code : 4'(expected_code)),
              $sformatf("threshold %0d: code_eff %0d after calibration", level, code_eff));
        check(trials == expected_trials,
              $sformatf("threshold %0d: %0d trials, expected %0d", level, trials, expected_trials));
        $display("threshold %2d: cal_code %2d cal_fail %0d cycles %2d trials %0d",
                 level, cal_code, cal_fail, cycles, trials);
    endtask

    // Check that the result holds and follows the pins
    task automatic expect_hold(input int expected_code);
        repeat (3) @(negedge clk);
        code_sel = 1'b1;
        for (int value = 0; value < 16; value++) begin
            code = 4'(value);
            #1;
            check(code_eff === 4'(value), $sformatf("code_eff %0d with code %0d", code_eff, value));
        end
        code_sel = 1'b0;
        #1;
        check(code_eff === 4'(expected_code),
              $sformatf("code_eff %0d after code_sel fell, expected %0d", code_eff, expected_code));
        repeat (4) @(negedge clk);
        check(cal_done === 1'b1 && cal_req === 1'b0 && cal_code === 4'(expected_code),
              "result not held");
    endtask

    initial begin
        int cycles;

        rst_n = 1'b0;
        reset_seen = 1'b1;

        // Sweep every threshold, with quiet then scrambled pins
        for (int level = 0; level <= 16; level++) begin
            code_sel = 1'b0;
            code = 4'd0;
            calibrate(level, 1'b0, cycles);
            expect_result(level, cycles);
            for (int index = 0; index < TRACE_LENGTH; index++)
                quiet_trace[index] = trace[index];

            calibrate(level, 1'b1, cycles);
            expect_result(level, cycles);
            for (int index = 0; index < TRACE_LENGTH; index++)
                check(trace[index] === quiet_trace[index],
                      $sformatf("threshold %0d: code pins changed cycle %0d", level, index));

            expect_hold((level == 0 || level > 15) ? 15 : level);
        end

        // Release reset with the pins selecting code 12
        $display("case: reset released with code_sel 1 and code 12");
        code_sel = 1'b1;
        code = 4'd12;
        calibrate(5, 1'b0, cycles);
        expect_result(5, cycles);
        #1;
        check(code_eff === 4'd12, "code_eff does not follow the pins after calibration");
        code = 4'd9;
        #1;
        check(code_eff === 4'd9, "code_eff does not follow a pin change");
        code_sel = 1'b0;
        #1;
        check(code_eff === 4'd5, "code_eff is not the calibrated code after code_sel fell");

        // Fail at code 15, then deselect the pins
        $display("case: failed calibration, then code_sel 0");
        code_sel = 1'b1;
        code = 4'd3;
        calibrate(16, 1'b0, cycles);
        expect_result(16, cycles);
        check(code_eff === 4'd3, "code_eff does not follow the pins after a failure");
        code_sel = 1'b0;
        #1;
        check(code_eff === 4'd15 && cal_fail === 1'b1, "failed calibration does not give code 15");

        // End the search at code 0
        $display("case: search ending at code 0");
        code_sel = 1'b0;
        calibrate(0, 1'b0, cycles);
        expect_result(0, cycles);
        check(cal_fail === 1'b1 && cal_code === 4'd15 && code_eff === 4'd15,
              "search ending at 0 did not fail");

        // Assert reset in the middle of a search
        $display("case: reset during calibration");
        threshold = 9;
        @(negedge clk);
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #2;
        rst_n = 1'b0;
        #0.1;
        check(cal_req === 1'b0 && busy === 1'b1 && code_eff === 4'd15 && cal_done === 1'b0,
              "asynchronous reset did not clear the outputs");
        calibrate(9, 1'b0, cycles);
        expect_result(9, cycles);

        $display("checks = %0d", checks);
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
