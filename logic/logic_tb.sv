// Calibration logic bench

`timescale 1ns / 1ps

// Each corner runs in its own folder, which holds that corner's figures
// under this name. Icarus cannot pass a string parameter on to an
// instance, so the name is a macro.
`define PARAMETER_FILE "model_parameters.txt"

module logic_tb;

    localparam real PERIOD = 10.0;
    localparam int  SETTLE_LIMIT = 64;
    localparam int  NONE = 16;
    localparam int  TRIAL_LIMIT = 32;

    // Macro pins
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        ce = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  addr = '0;
    logic [15:0] din = '0;
    logic [3:0]  code = '0;
    logic        code_sel = 1'b0;
    wire  [15:0] dout;
    wire         cal_done;
    wire         cal_fail;
    wire  [3:0]  cal_code;

    sram16x16_model #(.PARAMETERS(`PARAMETER_FILE)) dut (
        .clk(clk), .ce(ce), .we(we), .addr(addr), .din(din), .dout(dout),
        .rst_n(rst_n), .code(code), .code_sel(code_sel),
        .cal_done(cal_done), .cal_fail(cal_fail), .cal_code(cal_code)
    );

    // Replicas that never resolve and that always resolve
    logic        shifted_rst_n = 1'b0;
    logic        shifted_ce = 1'b0;
    wire         never_done;
    wire         never_fail;
    wire  [3:0]  never_code;
    wire         always_done;
    wire         always_fail;
    wire  [3:0]  always_code;

    sram16x16_model #(.PARAMETERS(`PARAMETER_FILE), .REPLICA_SHIFT_MV(1000.0)) never (
        .clk(clk), .ce(shifted_ce), .we(1'b0), .addr(4'd0), .din(16'd0), .dout(),
        .rst_n(shifted_rst_n), .code(4'd0), .code_sel(1'b0),
        .cal_done(never_done), .cal_fail(never_fail), .cal_code(never_code)
    );

    sram16x16_model #(.PARAMETERS(`PARAMETER_FILE), .REPLICA_SHIFT_MV(-1000.0)) always_resolving (
        .clk(clk), .ce(shifted_ce), .we(1'b0), .addr(4'd0), .din(16'd0), .dout(),
        .rst_n(shifted_rst_n), .code(4'd0), .code_sel(1'b0),
        .cal_done(always_done), .cal_fail(always_fail), .cal_code(always_code)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Stop a run that hangs
    initial begin
        #(PERIOD * 50000);
        $fatal(1, "logic bench: no end after 50000 cycles");
    end

    // Replica figures, read from the parameter file apart from the model
    real pulse_ns [16];
    real replica_slew_mv_per_ns;
    real reference_gap_mv;
    real replica_offset_mv;

    function automatic real figure(input string name);
        int    file;
        int    count;
        int    found;
        real   value;
        real   result;
        string word;
        string line;

        file = $fopen(`PARAMETER_FILE, "r");
        if (file == 0)
            $fatal(1, "logic bench: cannot open %s", `PARAMETER_FILE);
        found = 0;
        result = 0.0;
        while ($fgets(line, file) > 0) begin
            count = $sscanf(line, "%s %f", word, value);
            if (count >= 1 && word == name) begin
                if (count != 2)
                    $fatal(1, "logic bench: %s has no number in %s", name, `PARAMETER_FILE);
                found++;
                result = value;
            end
        end
        $fclose(file);
        if (found != 1)
            $fatal(1, "logic bench: %s appears %0d times in %s", name, found, `PARAMETER_FILE);
        return result;
    endfunction

    // Replica margin at one code, in mV above the given offset
    function automatic real margin_mv(input int index, input real offset_mv);
        return replica_slew_mv_per_ns * pulse_ns[index] - reference_gap_mv - offset_mv;
    endfunction

    // Smallest code whose replica margin is positive, NONE if no code resolves
    function automatic int smallest_resolving(input real offset_mv);
        for (int index = 0; index < 16; index++)
            if (margin_mv(index, offset_mv) > 0.0)
                return index;
        return NONE;
    endfunction

    // Case bookkeeping
    int    failures = 0;
    string case_name;
    bit    case_failed;

    task automatic begin_case(input string name);
        case_name = name;
        case_failed = 1'b0;
    endtask

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            case_failed = 1'b1;
            $display("  %s: %s (at %0.1f ns)", case_name, message, $realtime);
        end
    endtask

    task automatic end_case();
        if (case_failed) begin
            failures++;
            $display("case %s: FAIL", case_name);
        end else begin
            $display("case %s: pass", case_name);
        end
    endtask

    // Record the code of every dummy read
    // The model takes a request at the rising edge after cal_req rises, so
    // the code is sampled at the falling edge before it.
    logic [3:0] trials [TRIAL_LIMIT];
    int         trial_count = 0;

    always @(negedge clk) begin
        if (rst_n === 1'b1 && dut.cal_req === 1'b1 && trial_count < TRIAL_LIMIT) begin
            trials[trial_count] = dut.code_eff;
            trial_count++;
        end
    end

    // Pulse reset with a rising edge while it is low
    task automatic reset_macro();
        @(negedge clk);
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        @(negedge clk);
        trial_count = 0;
        rst_n = 1'b1;
    endtask

    // Count rising edges from reset release to cal_done
    task automatic await_calibration(output int cycles);
        cycles = 0;
        while (cal_done !== 1'b1 && cycles < 2 * SETTLE_LIMIT) begin
            @(posedge clk);
            #1;
            cycles++;
            if (cal_done !== 1'b1)
                check(dut.busy === 1'b1, "busy low before cal_done");
        end
        @(negedge clk);
    endtask

    // Check the outcome of one calibration against the smallest resolving code
    task automatic check_outcome(input int smallest, input int cycles, input string label);
        bit expected_fail;
        int expected_code;

        expected_fail = (smallest == 0 || smallest == NONE);
        expected_code = expected_fail ? 15 : smallest;
        check(cal_done === 1'b1, $sformatf("%s: cal_done %b after %0d cycles", label, cal_done, cycles));
        check(cycles <= SETTLE_LIMIT, $sformatf("%s: settled after %0d cycles, limit %0d", label, cycles, SETTLE_LIMIT));
        check(dut.busy === 1'b0, $sformatf("%s: busy %b after cal_done", label, dut.busy));
        check(cal_fail === expected_fail, $sformatf("%s: cal_fail %b, expected %0d", label, cal_fail, expected_fail));
        check(cal_code === 4'(expected_code),
              $sformatf("%s: cal_code %0d, expected %0d (smallest resolving %0d)", label, cal_code, expected_code, smallest));
        check(trial_count >= 1 && trials[0] === 4'd15,
              $sformatf("%s: first dummy read at code %0d, expected 15", label, trials[0]));
    endtask

    // Run one access and wait until just before the next rising edge
    task automatic access(input bit write, input logic [3:0] word, input logic [15:0] data);
        ce = 1'b1;
        we = write;
        addr = word;
        din = data;
        @(posedge clk);
        #1;
        ce = 1'b0;
        we = 1'b0;
        #(PERIOD - 1.5);
    endtask

    // Word pattern, unlike at every address
    function automatic logic [15:0] pattern(input int word, input bit inverse);
        logic [15:0] value;
        value = (word % 2 == 0) ? 16'h5555 : 16'haaaa;
        value = value ^ {4{4'(word)}};
        return inverse ? ~value : value;
    endfunction

    int         cycles;
    int         smallest;
    int         calibrated_code;
    bit         calibrated_fail;
    logic [3:0] reference_trials [TRIAL_LIMIT];
    int         reference_count;
    bit         same;
    bit         monotonic;
    real        saved_offset;
    real        offset;
    string      kind;

    string corner = "unnamed";

    initial begin
        // Read the replica figures
        void'($value$plusargs("corner=%s", corner));
        for (int index = 0; index < 16; index++)
            pulse_ns[index] = figure($sformatf("pulse_ns_%0d", index));
        replica_slew_mv_per_ns = figure("replica_slew_mv_per_ns");
        reference_gap_mv       = figure("reference_gap_mv");
        replica_offset_mv      = figure("replica_offset_mv");
        smallest = smallest_resolving(replica_offset_mv);
        $display("corner %s: smallest resolving code %0d", corner, smallest);

        // Calibrate at the corner's figures
        begin_case("calibration");
        monotonic = 1'b1;
        for (int index = 1; index < 16; index++)
            monotonic &= pulse_ns[index] > pulse_ns[index - 1];
        check(monotonic, "pulse_ns does not rise with the code, so no search can find the smallest code");
        reset_macro();
        await_calibration(cycles);
        check_outcome(smallest, cycles, "calibration");
        check(dut.code_eff === cal_code, $sformatf("code_eff %0d, cal_code %0d", dut.code_eff, cal_code));
        calibrated_code = cal_code;
        calibrated_fail = cal_fail;
        reference_count = trial_count;
        for (int index = 0; index < TRIAL_LIMIT; index++)
            reference_trials[index] = trials[index];
        $display("corner %s: cal_code %0d cal_fail %0d after %0d cycles, %0d dummy reads",
                 corner, cal_code, cal_fail, cycles, trial_count);
        end_case();

        // Scramble the code pins with code_sel high during calibration
        begin_case("code_sel_during_calibration");
        code_sel = 1'b1;
        code = 4'd9;
        reset_macro();
        fork
            await_calibration(cycles);
            while (cal_done !== 1'b1) begin
                @(negedge clk);
                code = code + 4'd7;
            end
        join
        #1;
        check_outcome(smallest, cycles, "code_sel high");
        same = (trial_count == reference_count);
        for (int index = 0; index < reference_count; index++)
            same &= (trials[index] === reference_trials[index]);
        check(same, "dummy reads took other codes than with code_sel low");
        check(dut.code_eff === code, $sformatf("code_eff %0d with code_sel high, code pins %0d", dut.code_eff, code));
        code_sel = 1'b0;
        end_case();

        // Select the pin code after calibration and read at it
        begin_case("code_sel_after_calibration");
        for (int pin_code = 0; pin_code < 16; pin_code++) begin
            code = 4'(pin_code);
            code_sel = 1'b1;
            #1;
            check(dut.code_eff === 4'(pin_code), $sformatf("code_eff %0d with pin code %0d", dut.code_eff, pin_code));
            access(1'b0, 4'd0, 16'd0);
            check(dut.last_pulse_ns == pulse_ns[pin_code],
                  $sformatf("read at pin code %0d took a %0.4f ns pulse", pin_code, dut.last_pulse_ns));
            check(cal_code === 4'(calibrated_code), $sformatf("cal_code moved to %0d with code_sel high", cal_code));
        end
        code_sel = 1'b0;
        #1;
        check(dut.code_eff === 4'(calibrated_code), $sformatf("code_eff %0d after code_sel fell", dut.code_eff));
        access(1'b0, 4'd0, 16'd0);
        check(dut.last_pulse_ns == pulse_ns[calibrated_code], "read after code_sel fell did not take the calibrated code");
        end_case();

        // Write every word, then read it back, in both polarities
        begin_case("write_read");
        for (int inverse = 0; inverse < 2; inverse++) begin
            for (int word = 0; word < 16; word++)
                access(1'b1, 4'(word), pattern(word, inverse));
            for (int step = 0; step < 16; step++) begin
                access(1'b0, 4'((step * 7 + 3) % 16), 16'd0);
                check(dout === pattern((step * 7 + 3) % 16, inverse),
                      $sformatf("word %0d read %h, wrote %h", (step * 7 + 3) % 16, dout,
                                pattern((step * 7 + 3) % 16, inverse)));
            end
            repeat (2) @(negedge clk);
            check(dout === pattern((15 * 7 + 3) % 16, inverse), "dout moved without a read");
        end
        end_case();

        // Interrupt calibration after each of its cycles
        begin_case("reset_mid_calibration");
        for (int stop = 1; stop <= 10; stop++) begin
            reset_macro();
            repeat (stop) @(posedge clk);
            #2;
            check(cal_done === 1'b0, $sformatf("calibration done after %0d cycles", stop));
            rst_n = 1'b0;
            #1;
            check(cal_done === 1'b0 && cal_fail === 1'b0 && cal_code === 4'd15 && dut.busy === 1'b1
                  && dut.code_eff === 4'd15 && dut.cal_req === 1'b0,
                  $sformatf("outputs not at reset values with rst_n low after %0d cycles", stop));
            @(posedge clk);
            @(negedge clk);
            trial_count = 0;
            rst_n = 1'b1;
            await_calibration(cycles);
            check_outcome(smallest, cycles, $sformatf("rerun after %0d cycles", stop));
            check(cal_code === 4'(calibrated_code) && cal_fail === calibrated_fail,
                  $sformatf("rerun after %0d cycles gave code %0d, first run %0d", stop, cal_code, calibrated_code));
        end
        end_case();

        // Reset in the middle of a read and of a write
        begin_case("reset_mid_access");
        for (int write = 0; write < 2; write++) begin
            if (write)
                kind = "write";
            else
                kind = "read";
            ce = 1'b1;
            we = write;
            addr = 4'd6;
            din = 16'hc3a5;
            @(posedge clk);
            #1.5;
            rst_n = 1'b0;
            ce = 1'b0;
            we = 1'b0;
            #1;
            check(cal_done === 1'b0 && dut.busy === 1'b1 && cal_code === 4'd15,
                  $sformatf("outputs not at reset values after reset in a %s", kind));
            @(posedge clk);
            @(negedge clk);
            trial_count = 0;
            rst_n = 1'b1;
            await_calibration(cycles);
            check_outcome(smallest, cycles, $sformatf("rerun after a %s", kind));
            check(cal_code === 4'(calibrated_code) && cal_fail === calibrated_fail,
                  $sformatf("rerun after reset in a %s gave code %0d, first run %0d", kind, cal_code, calibrated_code));
        end
        access(1'b1, 4'd6, 16'h3c5a);
        access(1'b1, 4'd7, 16'h0ff0);
        access(1'b0, 4'd6, 16'd0);
        check(dout === 16'h3c5a, $sformatf("word 6 read %h after the reruns, wrote 3c5a", dout));
        end_case();

        // Ignore writes while calibration runs
        begin_case("access_during_calibration");
        for (int word = 0; word < 16; word++)
            access(1'b1, 4'(word), pattern(word, 1'b0));
        reset_macro();
        fork
            await_calibration(cycles);
            while (cal_done !== 1'b1) begin
                ce = 1'b1;
                we = 1'b1;
                addr = addr + 4'd5;
                din = ~pattern(addr, 1'b0);
                @(negedge clk);
            end
        join
        ce = 1'b0;
        we = 1'b0;
        check_outcome(smallest, cycles, "with writes held on the pins");
        for (int word = 0; word < 16; word++) begin
            access(1'b0, 4'(word), 16'd0);
            check(dout === pattern(word, 1'b0), $sformatf("word %0d read %h after calibration, wrote %h",
                                                          word, dout, pattern(word, 1'b0)));
        end
        end_case();

        // Calibrate the replicas that resolve at no code and at every code
        @(negedge clk);
        shifted_rst_n = 1'b0;
        repeat (2) @(posedge clk);
        @(negedge clk);
        shifted_rst_n = 1'b1;
        repeat (SETTLE_LIMIT) @(posedge clk);
        @(negedge clk);
        shifted_ce = 1'b1;
        @(posedge clk);
        #1;
        shifted_ce = 1'b0;
        @(negedge clk);

        begin_case("no_resolving_code");
        check(margin_mv(15, never.replica_offset_mv) < 0.0, "code 15 still resolves with the shift");
        check(never_done === 1'b1 && never_fail === 1'b1 && never_code === 4'd15 && never.code_eff === 4'd15,
              $sformatf("cal_done %b cal_fail %b cal_code %0d code_eff %0d",
                        never_done, never_fail, never_code, never.code_eff));
        check(never.last_pulse_ns == pulse_ns[15], "read after calibration did not take code 15");
        end_case();

        begin_case("search_ends_at_0");
        check(margin_mv(0, always_resolving.replica_offset_mv) > 0.0, "code 0 does not resolve with the shift");
        check(always_done === 1'b1 && always_fail === 1'b1 && always_code === 4'd15
              && always_resolving.code_eff === 4'd15,
              $sformatf("cal_done %b cal_fail %b cal_code %0d code_eff %0d",
                        always_done, always_fail, always_code, always_resolving.code_eff));
        check(always_resolving.last_pulse_ns == pulse_ns[15], "read after calibration did not take code 15");
        end_case();

        // Move the replica offset so that each code in turn is the smallest to resolve
        // The offset is set between the margins of the code and the one below,
        // through the model's own variable, since the shift parameter is fixed
        // at elaboration.
        begin_case("search_every_threshold");
        saved_offset = dut.replica_offset_mv;
        for (int target = 0; target <= NONE; target++) begin
            if (target == 0)
                offset = replica_offset_mv + margin_mv(0, replica_offset_mv) - 1.0;
            else if (target == NONE)
                offset = replica_offset_mv + margin_mv(15, replica_offset_mv) + 1.0;
            else
                offset = replica_offset_mv
                         + 0.5 * (margin_mv(target - 1, replica_offset_mv) + margin_mv(target, replica_offset_mv));
            dut.replica_offset_mv = offset;
            check(smallest_resolving(offset) == target,
                  $sformatf("offset %0.3f mV gives smallest code %0d, meant %0d", offset, smallest_resolving(offset), target));
            reset_macro();
            await_calibration(cycles);
            check_outcome(target, cycles, $sformatf("smallest resolving %0d", target));
        end
        dut.replica_offset_mv = saved_offset;
        end_case();

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
