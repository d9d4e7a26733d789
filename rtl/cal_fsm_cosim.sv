// cal_fsm wrapper for d_cosim

module cal_fsm_cosim (
    input  logic [7:0]  d_in,
    output logic [11:0] d_out
);

    // Map the vectors onto the FSM
    // Every register starts at 0 in the compiled model, and d_cosim passes no
    // event for an input that starts low, so the FSM is reset only by a clk
    // rising edge while rst_n is low or by a falling rst_n. Decks must clock
    // it during reset.
    cal_fsm fsm (
        .clk      (d_in[7]),
        .rst_n    (d_in[6]),
        .resolved (d_in[5]),
        .code_sel (d_in[4]),
        .code     (d_in[3:0]),
        .cal_req  (d_out[11]),
        .busy     (d_out[10]),
        .code_eff (d_out[9:6]),
        .cal_done (d_out[5]),
        .cal_fail (d_out[4]),
        .cal_code (d_out[3:0])
    );

endmodule
