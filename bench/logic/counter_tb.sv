`timescale 1ns/1ps

// self-checking bench of the counter against a reference model that keeps
// the clock-cycle number of every synchronised edge in 64-bit integers; the
// model sees osc through the same two clocks of delay as the counter, so that
// a change of log2_periods meets an edge on the same clock in both
module counter_tb;

    localparam real CLOCK_NS = 62.5;
    localparam longint COUNT_LIMIT = (64'd1 << 21) - 1;

    logic        clk = 1'b0, rst_n = 1'b0, osc = 1'b0;
    logic [3:0]  log2_periods = 4'd3;
    logic [20:0] count;
    logic [3:0]  count_log2_periods;
    logic        valid, overflow;

    sabcap_counter dut (.*);

    always #(CLOCK_NS / 2) clk = ~clk;

    // stimulus state
    real    period_ns = 2000.0;
    real    jitter_ns = 0.0;
    bit     osc_running = 1'b0;
    int     seed = 7;

    initial begin : oscillator
        forever begin
            wait (osc_running);
            osc = 1'b1;
            #(period_ns / 2 + jitter_ns * ($urandom(seed) % 1000 - 500) / 500.0);
            osc = 1'b0;
            #(period_ns / 2);
        end
    end

    // reference model
    longint cycle = 0;
    bit [3:0] samples;
    int     since_reset = 0;
    int     ref_running = 0, ref_dropped = 0, ref_k = 0, ref_edges = 0;
    longint ref_start = 0;
    longint expected_count[$];
    bit     expected_overflow[$];
    int     expected_k[$];
    int     failures = 0, checked = 0;

    task automatic expect_result(longint value, bit flag);
        if (ref_dropped) begin
            expected_count.push_back(value);
            expected_overflow.push_back(flag);
            expected_k.push_back(ref_k);
        end
        ref_dropped = 1;
    endtask

    // synchronised edge that the counter acts on the given number of clocks
    // from now: 0 at the clock just sampled, 1 and 2 ahead of it
    function automatic bit edge_in(int clocks);
        return since_reset + clocks >= 4 && samples[2 - clocks] && !samples[3 - clocks];
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            since_reset = 0;
            ref_running = 0;
            ref_dropped = 0;
            expected_count.delete();
            expected_overflow.delete();
            expected_k.delete();
        end else begin
            cycle++;
            since_reset++;
            samples = {samples[2:0], osc};
            if (edge_in(0)) begin
                if (ref_running && ref_edges + 1 == (1 << ref_k)) begin
                    expect_result(cycle - ref_start, 1'b0);
                    ref_start = cycle;
                    ref_k     = log2_periods;
                    ref_edges = 0;
                end else if (!ref_running) begin
                    ref_running = 1;
                    ref_start   = cycle;
                    ref_k       = log2_periods;
                    ref_edges   = 0;
                end else begin
                    ref_edges++;
                end
            end else if (ref_running && log2_periods != ref_k) begin
                ref_running = 0;
            end else if (ref_running && cycle - ref_start >= COUNT_LIMIT) begin
                expect_result(COUNT_LIMIT, 1'b1);
                ref_running = 0;
            end
        end
    end

    // checker
    longint want;
    bit     want_overflow;
    int     want_k;

    always @(posedge clk) begin
        if (rst_n && valid) begin
            checked++;
            if (expected_count.size() == 0) begin
                failures++;
                $display("FAIL result %0d with no expected result", count);
            end else begin
                want          = expected_count.pop_front();
                want_overflow = expected_overflow.pop_front();
                want_k        = expected_k.pop_front();
                if (count !== want[20:0] || overflow !== want_overflow
                        || count_log2_periods !== want_k[3:0]) begin
                    failures++;
                    $display("FAIL at %0t: count %0d overflow %0b k %0d, expected %0d %0b %0d",
                             $time, count, overflow, count_log2_periods, want, want_overflow, want_k);
                end
            end
        end
    end

    // the setting is driven at the falling clock edge ahead of the chosen
    // clock, so that the counter samples it without a race
    task automatic change_at_finish(logic [3:0] setting, bit one_clock_early);
        int edges_left;
        forever begin
            @(negedge clk);
            edges_left = (1 << ref_k) - ref_edges - 1;
            if (ref_running && edges_left == 0 && edge_in(1 + one_clock_early)
                    && !(one_clock_early && edge_in(1))) break;
        end
        log2_periods = setting;
    endtask

    task automatic wait_results(int results);
        repeat (results) @(posedge clk iff valid);
        @(negedge clk);
    endtask

    initial begin
        // reset released with osc high
        osc_running = 1'b1;
        #(period_ns / 4);
        #(10 * CLOCK_NS) rst_n = 1'b1;
        wait_results(20);

        // jittered and off-grid period
        period_ns = 2000.3;
        jitter_ns = 30.0;
        wait_results(20);

        // new setting just after a result
        @(negedge clk);
        log2_periods = 4'd5;
        @(negedge clk);
        log2_periods = 4'd2;
        wait_results(10);

        // new setting on the clock of a finishing edge, and one clock before it
        change_at_finish(4'd3, 0);
        wait_results(3);
        change_at_finish(4'd1, 0);
        wait_results(3);
        change_at_finish(4'd2, 1);
        wait_results(3);

        // 2^15 periods at 370 kHz fit in 21 bits
        period_ns = 1.0e9 / 370.0e3;
        jitter_ns = 0.0;
        log2_periods = 4'd15;
        wait_results(2);

        // 2^15 periods at 240 kHz overflow
        period_ns = 1.0e9 / 240.0e3;
        wait_results(2);

        // reset during a conversion
        log2_periods = 4'd4;
        period_ns = 1999.7;
        #(5000.0);
        rst_n = 1'b0;
        #(3 * CLOCK_NS) rst_n = 1'b1;
        wait_results(5);
        @(posedge clk);

        if (expected_count.size() > 0) begin
            failures++;
            $display("FAIL %0d expected results never came", expected_count.size());
        end
        if (checked < 68) begin
            failures++;
            $display("FAIL only %0d results checked", checked);
        end
        $display("results checked = %0d", checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
