// Indigo-Strobe real-number model

`timescale 1ns / 1ps

module sram16x16_model #(
    parameter string PARAMETERS = "model_parameters.txt",
    parameter real   REPLICA_SHIFT_MV = 0.0
) (
    input  logic        clk,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [15:0] dout,
    input  logic        rst_n,
    input  logic [3:0]  code,
    input  logic        code_sel,
    output logic        cal_done,
    output logic        cal_fail,
    output logic [3:0]  cal_code
);

    // Block figures, in ns, mV and mV/ns
    real clk_to_wordline_ns;
    real pulse_ns [16];
    real wordline_off_to_sae_ns;
    real bitline_slew_mv_per_ns;
    real replica_slew_mv_per_ns;
    real reference_gap_mv;
    real offset_sigma_mv;
    real offset_multiple;
    real replica_offset_mv;
    real decision_ns;
    real decision_tau_ns;
    real decision_reference_mv;
    real replica_decision_ns;
    real output_ns;

    // Figures of the last read, for benches
    real last_pulse_ns;
    real last_bitline_mv;
    real last_replica_mv;
    real last_access_ns;
    bit  last_read_good;
    int  reads;

    logic [15:0] memory [16];
    logic        resolved;
    logic        cal_req;
    logic        busy;
    logic [3:0]  code_eff;

    cal_fsm fsm (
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

    // Read one figure of the parameter file
    // A missing, repeated or unreadable figure stops the run, because a
    // model with a default in its place would still calibrate.
    function automatic real figure(input string name);
        int    file;
        int    count;
        int    found;
        real   value;
        real   result;
        string word;
        string line;
        string rest;

        file = $fopen(PARAMETERS, "r");
        if (file == 0)
            $fatal(1, "model: cannot open %s", PARAMETERS);
        found = 0;
        result = 0.0;
        while ($fgets(line, file) > 0) begin
            count = $sscanf(line, "%s %f %s", word, value, rest);
            if (count >= 1 && word == name) begin
                if (count != 2 || value != value)
                    $fatal(1, "model: %s is not one number in %s: %s", name, PARAMETERS, line);
                found++;
                result = value;
            end
        end
        $fclose(file);
        if (found != 1)
            $fatal(1, "model: %s appears %0d times in %s", name, found, PARAMETERS);
        return result;
    endfunction

    // Load the block figures
    initial begin
        clk_to_wordline_ns     = figure("clk_to_wordline_ns");
        for (int index = 0; index < 16; index++)
            pulse_ns[index]    = figure($sformatf("pulse_ns_%0d", index));
        wordline_off_to_sae_ns = figure("wordline_off_to_sae_ns");
        bitline_slew_mv_per_ns = figure("bitline_slew_mv_per_ns");
        replica_slew_mv_per_ns = figure("replica_slew_mv_per_ns");
        reference_gap_mv       = figure("reference_gap_mv");
        offset_sigma_mv        = figure("offset_sigma_mv");
        offset_multiple        = figure("offset_multiple");
        replica_offset_mv      = figure("replica_offset_mv") + REPLICA_SHIFT_MV;
        decision_ns            = figure("decision_ns");
        decision_tau_ns        = figure("decision_tau_ns");
        decision_reference_mv  = figure("decision_reference_mv");
        replica_decision_ns    = figure("replica_decision_ns");
        output_ns              = figure("output_ns");
        reads = 0;
    end

    // Decide a latch: regeneration time grows as the log of the input's shortfall
    function automatic real latch_ns(input real differential_mv);
        return decision_ns + decision_tau_ns * $ln(decision_reference_mv / differential_mv);
    endfunction

    // Access requests, as the timing block's flops take them
    // Calibration owns ce and blocks we while busy.
    logic access_read;
    logic access_write;
    assign access_read  = busy ? cal_req : (ce && !we);
    assign access_write = !busy && ce && we;

    // Write: the word is taken when its wordline rises
    // Write timing is not modelled, because the write bench holds it on
    // transistors.
    always @(posedge clk) begin
        if (rst_n !== 1'b0 && access_write === 1'b1)
            memory[addr] <= #(clk_to_wordline_ns) din;
    end

    // Read: differential is slew times pulse, access is the sum of the delays
    // Every figure is taken at the clock edge, and the results land later
    // through delayed nonblocking assignments. A read resolves when its
    // differential reaches offset_multiple offset sigmas, and the replica
    // when rblb less rbl exceeds its own offset.
    real sense_ns;

    always @(posedge clk) begin
        if (access_read === 1'b1) begin
            last_pulse_ns   = pulse_ns[code_eff];
            last_bitline_mv = bitline_slew_mv_per_ns * last_pulse_ns;
            last_replica_mv = replica_slew_mv_per_ns * last_pulse_ns - reference_gap_mv;
            sense_ns        = clk_to_wordline_ns + last_pulse_ns + wordline_off_to_sae_ns;
            last_read_good  = last_bitline_mv >= offset_multiple * offset_sigma_mv;
            last_access_ns  = sense_ns + latch_ns(last_read_good ? last_bitline_mv : decision_reference_mv) + output_ns;
            reads++;

            resolved <= #(sense_ns + replica_decision_ns) (last_replica_mv > replica_offset_mv);
            dout     <= #(last_access_ns) (last_read_good ? memory[addr] : 16'bx);
        end
    end

    // Power up the replica latch unknown, as the transistors do
    initial resolved = 1'bx;

endmodule
