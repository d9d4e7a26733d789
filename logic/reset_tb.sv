// Reset test

`timescale 1ns / 1ps

`define PARAMETER_FILE "model_parameters.txt"

module reset_tb;

    localparam real PERIOD = 10.0;
    localparam int  SETTLE_LIMIT = 64;
    localparam logic [15:0] WORD = 16'ha5c3;

    // Inputs are driven from time 0 and rst_n is low at power-up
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

    always #(PERIOD / 2) clk = ~clk;

    // Checked outputs
    // The FSM's outputs (cal_req, busy, code_eff, cal_done, cal_fail,
    // cal_code) and the macro's calibration pins (cal_done, cal_fail,
    // cal_code, the same nets) are checked 1 ns after every clock edge from
    // the first rising edge with rst_n low. dout carries array data, which is
    // unknown until a written word is read, so it is checked from the rising
    // edge after the first read of a word written since reset, and it is
    // held from then on, through later resets too.
    localparam int OUTPUTS = 7;
    string names [OUTPUTS] = '{"cal_req", "busy", "code_eff", "cal_done", "cal_fail", "cal_code", "dout"};
    bit    seen [OUTPUTS];
    bit    armed = 1'b0;
    bit    dout_armed = 1'b0;
    int    unknown_outputs = 0;
    int    checks = 0;

    function automatic bit unknown(input logic [15:0] value);
        return (^value) === 1'bx;
    endfunction

    task automatic flag(input int index, input logic [15:0] value, input bit is_unknown);
        if (is_unknown && !seen[index]) begin
            seen[index] = 1'b1;
            unknown_outputs++;
            $display("unknown output %s = %b at %0.1f ns", names[index], value, $realtime);
        end
    endtask

    always @(clk) begin
        #1;
        if (armed) begin
            checks++;
            flag(0, 16'(dut.cal_req), unknown(16'(dut.cal_req)));
            flag(1, 16'(dut.busy), unknown(16'(dut.busy)));
            flag(2, 16'(dut.code_eff), unknown(16'(dut.code_eff)));
            flag(3, 16'(cal_done), unknown(16'(cal_done)));
            flag(4, 16'(cal_fail), unknown(16'(cal_fail)));
            flag(5, 16'(cal_code), unknown(16'(cal_code)));
            if (dout_armed)
                flag(6, dout, unknown(dout));
        end
    end

    // Stop a run that hangs
    initial begin
        #(PERIOD * 10000);
        $fatal(1, "reset test: no end after 10000 cycles");
    end

    task automatic await_calibration();
        int cycles;
        cycles = 0;
        while (cal_done !== 1'b1 && cycles < SETTLE_LIMIT) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        $display("reset test: cal_done %b cal_fail %b cal_code %0d after %0d cycles", cal_done, cal_fail, cal_code, cycles);
        @(negedge clk);
    endtask

    task automatic access(input bit write, input logic [3:0] word, input logic [15:0] data);
        ce = 1'b1;
        we = write;
        addr = word;
        din = data;
        @(posedge clk);
        #1;
        ce = 1'b0;
        we = 1'b0;
        @(negedge clk);
    endtask

    initial begin
        // Power up in reset and give it a rising edge
        @(posedge clk);
        armed = 1'b1;
        $display("reset test: rst_n low at the first rising edge, %0.1f ns", $realtime);
        @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;

        // Calibrate, then write and read one word
        await_calibration();
        access(1'b1, 4'd3, WORD);
        access(1'b0, 4'd3, 16'd0);
        @(posedge clk);
        dout_armed = 1'b1;
        @(negedge clk);

        // Reset again in the middle of a read, with an edge while low
        ce = 1'b1;
        addr = 4'd3;
        @(posedge clk);
        #2;
        rst_n = 1'b0;
        ce = 1'b0;
        @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        await_calibration();
        repeat (4) @(negedge clk);

        $display("reset test: %0d checks", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
