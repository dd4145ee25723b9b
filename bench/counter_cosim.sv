// d_cosim wrapper of the counter: one input vector and one output vector,
// because vlnggen does not keep the order of separate ports
module counter_cosim (
    input  logic [6:0]  digital_in,
    output logic [22:0] digital_out
);

    logic [20:0] count;
    logic [3:0]  count_log2_periods;
    logic        valid, overflow;

    sabcap_counter counter (
        .clk                (digital_in[0]),
        .rst_n              (digital_in[1]),
        .osc                (digital_in[2]),
        .log2_periods       (digital_in[6:3]),
        .count              (count),
        .count_log2_periods (count_log2_periods),
        .valid              (valid),
        .overflow           (overflow)
    );

    // the chain holds log2_periods at 3, so the k of each result stays inside
    // the wrapper and the logic bench checks it
    assign digital_out = {overflow, valid, count};

endmodule
