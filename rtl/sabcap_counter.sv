// reciprocal period counter for the sabcap oscillator
module sabcap_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        osc,
    input  logic [3:0]  log2_periods,
    output logic [20:0] count,
    output logic [3:0]  count_log2_periods,
    output logic        valid,
    output logic        overflow
);

    localparam logic [20:0] COUNT_MAX = '1;

    logic        osc_meta, osc_sync, osc_prev;
    logic [2:0]  arm;
    logic        armed, running, drop_next;
    logic [3:0]  periods_log2;
    logic [15:0] periods;
    logic [20:0] ticks;
    logic        rising, last_period, k_changed;

    // synchroniser and edge detector
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            osc_meta <= 1'b0;
            osc_sync <= 1'b0;
        end else begin
            osc_meta <= osc;
            osc_sync <= osc_meta;
        end
    end

    // edges count only once the history holds a synchronised sample of osc,
    // so a high osc at reset release is not taken as a rising edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            osc_prev <= 1'b0;
            arm      <= 3'b000;
        end else begin
            osc_prev <= osc_sync;
            arm      <= {arm[1:0], 1'b1};
        end
    end

    assign armed       = arm[2];
    assign rising      = armed && osc_sync && !osc_prev;
    assign last_period = (periods + 16'd1) == (16'd1 << periods_log2);
    assign k_changed   = log2_periods != periods_log2;

    // conversion
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running            <= 1'b0;
            drop_next          <= 1'b1;
            periods_log2       <= 4'd0;
            periods            <= 16'd0;
            ticks              <= 21'd0;
            count              <= 21'd0;
            count_log2_periods <= 4'd0;
            valid              <= 1'b0;
            overflow           <= 1'b0;
        end else begin
            valid <= 1'b0;

            if (rising && running && last_period) begin
                // result, and the same edge starts the next conversion
                count              <= ticks;
                count_log2_periods <= periods_log2;
                overflow           <= 1'b0;
                valid              <= !drop_next;
                drop_next          <= 1'b0;
                periods_log2       <= log2_periods;
                periods            <= 16'd0;
                ticks              <= 21'd1;
            end else if (rising && !running) begin
                running            <= 1'b1;
                periods_log2       <= log2_periods;
                periods            <= 16'd0;
                ticks              <= 21'd1;
            end else if (running && k_changed) begin
                // a new setting abandons the conversion under way, so that
                // no result is ever counted over a mix of two settings
                running <= 1'b0;
            end else if (running && ticks == COUNT_MAX) begin
                // a stalled or too slow oscillator still gives a result
                count              <= COUNT_MAX;
                count_log2_periods <= periods_log2;
                overflow           <= 1'b1;
                valid              <= !drop_next;
                drop_next          <= 1'b0;
                running            <= 1'b0;
            end else if (running) begin
                ticks <= ticks + 21'd1;
                if (rising) periods <= periods + 16'd1;
            end
        end
    end

endmodule
