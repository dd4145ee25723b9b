`timescale 1ns/1ps

// reset test: every output bit must be known after reset, with the inputs
// other than the clock and reset left unknown
module reset_tb;

    logic        clk = 1'b0, rst_n = 1'bx, osc = 1'bx;
    logic [3:0]  log2_periods = 4'bx;
    logic [20:0] count;
    logic [3:0]  count_log2_periods;
    logic        valid, overflow;
    integer      unknown = 0;

    sabcap_counter dut (.*);

    always #31.25 clk = ~clk;

    initial begin
        #100 rst_n = 1'b0;
        #200;
        for (int bit_index = 0; bit_index < 21; bit_index++)
            if ($isunknown(count[bit_index])) unknown++;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if ($isunknown(count_log2_periods[bit_index])) unknown++;
        if ($isunknown(valid)) unknown++;
        if ($isunknown(overflow)) unknown++;

        // outputs must stay known with osc and k still unknown after release
        rst_n = 1'b1;
        repeat (8) @(posedge clk);
        #1;
        for (int bit_index = 0; bit_index < 21; bit_index++)
            if ($isunknown(count[bit_index])) unknown++;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if ($isunknown(count_log2_periods[bit_index])) unknown++;
        if ($isunknown(valid)) unknown++;
        if ($isunknown(overflow)) unknown++;

        $display("reset_unknown_bits = %0d", unknown);
        $finish;
    end

endmodule
