// Model bench: calibrate, then read at the calibrated code and at every code

`timescale 1ns / 1ps

// The model reads model_parameters.txt in the folder that vvp runs in. Icarus
// 13 cannot pass one string parameter on to another (it takes a literal or a
// defparam), so the name is not a parameter here.
module sram16x16_model_tb;

    localparam real PERIOD_NS = 10.0;
    localparam int  CALIBRATION_LIMIT = 64;
    localparam logic [3:0]  WORD = 4'd0;
    localparam logic [15:0] DATA = 16'haaaa;

    logic        clk = 1'b0;
    logic        ce = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  addr = WORD;
    logic [15:0] din = '0;
    logic        rst_n = 1'b0;
    logic [3:0]  code = '0;
    logic        code_sel = 1'b0;
    wire  [15:0] dout;
    wire         cal_done;
    wire         cal_fail;
    wire  [3:0]  cal_code;

    sram16x16_model dut (
        .clk      (clk),
        .ce       (ce),
        .we       (we),
        .addr     (addr),
        .din      (din),
        .dout     (dout),
        .rst_n    (rst_n),
        .code     (code),
        .code_sel (code_sel),
        .cal_done (cal_done),
        .cal_fail (cal_fail),
        .cal_code (cal_code)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // One access, its inputs set half a period before the edge that takes them
    task automatic access(input logic write, input logic [15:0] data);
        @(negedge clk);
        ce  = 1'b1;
        we  = write;
        din = write ? data : '0;
        @(posedge clk);
        @(negedge clk);
        ce = 1'b0;
        we = 1'b0;
    endtask

    // Time a read that changes every output: clk edge to dout
    // An unresolved read after another leaves dout unknown, with no event to
    // time, so the model's own access figure is taken and checked against
    // the pins whenever the data arrives.
    task automatic timed_read(input logic [15:0] data, output real access_ns, output bit good);
        real edge_ns;
        real pin_ns;

        @(negedge clk);
        ce = 1'b1;
        we = 1'b0;
        @(posedge clk);
        edge_ns = $realtime;
        fork : wait_dout
            @(dout);
            #(PERIOD_NS);
        join_any
        disable wait_dout;
        pin_ns = $realtime - edge_ns;
        access_ns = dut.last_access_ns;
        good = (dout === data);
        if (good && (pin_ns - access_ns > 0.001 || access_ns - pin_ns > 0.001))
            $fatal(1, "model bench: dout arrived %0.4f ns after the edge, the model gives %0.4f ns", pin_ns, access_ns);
        @(negedge clk);
        ce = 1'b0;
    endtask

    // Write the inverse, read it, write the word and time its read
    task automatic measure(input string name);
        real access_ns;
        bit  good;

        access(1'b1, ~DATA);
        access(1'b0, '0);
        if (dout !== ~DATA && dut.last_read_good)
            $fatal(1, "model bench: the read of the inverse word gave %h", dout);
        access(1'b1, DATA);
        timed_read(DATA, access_ns, good);
        $display("access_%s_ns = %0.6f", name, access_ns);
        $display("bitline_%s_mv = %0.6f", name, dut.last_bitline_mv);
        $display("replica_%s_mv = %0.6f", name, dut.last_replica_mv);
        $display("resolves_%s = %0d", name, good);
    endtask

    int cycles;

    initial begin
        // Reset over one rising edge, released on a falling edge
        rst_n = 1'b0;
        @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;

        // Calibrate
        cycles = 0;
        while (cal_done !== 1'b1) begin
            @(posedge clk);
            #(PERIOD_NS / 4);
            cycles++;
            if (cycles > CALIBRATION_LIMIT)
                $fatal(1, "model bench: no cal_done within %0d cycles", CALIBRATION_LIMIT);
        end
        if (^{cal_fail, cal_code} === 1'bx)
            $fatal(1, "model bench: unknown calibration result");
        $display("cal_cycles = %0d", cycles);
        $display("cal_fail = %0d", cal_fail);
        $display("cal_code = %0d", cal_code);

        // Read at the calibrated code, then at each code forced through the pins
        measure("calibrated");
        if ($test$plusargs("calibrated_only"))
            $finish;
        code_sel = 1'b1;
        for (int index = 0; index < 16; index++) begin
            code = index[3:0];
            measure($sformatf("code%0d", index));
        end
        $display("reads = %0d", dut.reads);
        $finish;
    end

endmodule
