// Sense-enable calibration FSM

module cal_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       resolved,
    input  logic       code_sel,
    input  logic [3:0] code,
    output logic       cal_req,
    output logic       busy,
    output logic [3:0] code_eff,
    output logic       cal_done,
    output logic       cal_fail,
    output logic [3:0] cal_code
);

    localparam logic [3:0] CODE_MAX = 4'd15;
    localparam logic [2:0] SEARCH_TRIALS = 3'd4;

    typedef enum logic [1:0] {
        START,
        REQUEST,
        SAMPLE,
        FINISHED
    } state_t;

    state_t     state;
    logic [2:0] trial;
    logic [3:0] trial_code;
    logic [3:0] low;
    logic [3:0] high;
    logic [3:0] next_low;
    logic [3:0] next_high;
    logic [3:0] next_mid;

    // Narrow the search window
    // Trial 0 runs code 15 with the window already at 0..15, so a resolve
    // leaves the window whole and the same update serves every trial.
    always_comb begin
        if (resolved) begin
            next_low  = low;
            next_high = trial_code;
        end else begin
            next_low  = trial_code + 4'd1;
            next_high = high;
        end
        next_mid = 4'(({1'b0, next_low} + {1'b0, next_high}) >> 1);
    end

    // Step through the trials
    // rst_n must be released away from the rising clk edge, because the
    // first edge after release already starts the code 15 trial.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= START;
            trial      <= '0;
            trial_code <= CODE_MAX;
            low        <= '0;
            high       <= CODE_MAX;
            cal_req    <= 1'b0;
            cal_done   <= 1'b0;
            cal_fail   <= 1'b0;
            cal_code   <= CODE_MAX;
        end else begin
            case (state)
                START: begin
                    cal_req <= 1'b1;
                    state   <= REQUEST;
                end

                REQUEST: begin
                    cal_req <= 1'b0;
                    state   <= SAMPLE;
                end

                SAMPLE: begin
                    low  <= next_low;
                    high <= next_high;
                    if (trial == '0 && !resolved) begin
                        cal_done <= 1'b1;
                        cal_fail <= 1'b1;
                        cal_code <= CODE_MAX;
                        state    <= FINISHED;
                    end else if (trial == SEARCH_TRIALS) begin
                        cal_done <= 1'b1;
                        cal_fail <= (next_high == '0);
                        cal_code <= (next_high == '0) ? CODE_MAX : next_high;
                        state    <= FINISHED;
                    end else begin
                        trial      <= trial + 3'd1;
                        trial_code <= next_mid;
                        cal_req    <= 1'b1;
                        state      <= REQUEST;
                    end
                end

                default: state <= FINISHED;
            endcase
        end
    end

    // Select the delay code
    always_comb begin
        if (!cal_done)
            code_eff = trial_code;
        else if (code_sel)
            code_eff = code;
        else
            code_eff = cal_code;
    end

    assign busy = !cal_done;

endmodule
