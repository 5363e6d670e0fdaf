// ---------------------------------------------------------------------------
// sequencer_reset_tb.sv      reset, phase and overlap test of the sequencer
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

module sequencer_reset_tb;

`include "phases.svh"

    localparam int HALF_PS     = 1250;
    localparam int RELEASE_PS  = 7300;
    localparam int LAST_HALF   = 170;
    localparam int ACCESSES    = 6;
    localparam int STRAYS      = 3;

    // ------------------------------------------------------------------
    // access schedule
    // ------------------------------------------------------------------
    // Start half ticks are rising edges. The third to fifth access run back
    // to back with req held, and the stray requests fall while the
    // sequencer is busy, so they must be ignored.
    int         start_half [ACCESSES] = '{20, 44, 68, 84, 100, 136};
    logic       write_of   [ACCESSES] = '{1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1};
    logic [3:0] row_of     [ACCESSES] = '{4'd5, 4'd10, 4'd3, 4'd12, 4'd15, 4'd0};
    int         stray_half [STRAYS]   = '{24, 72, 110};

    // ------------------------------------------------------------------
    // device under test
    // ------------------------------------------------------------------
    logic        clk = 1'b0;
    logic        rst_n;
    logic        req = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  row = 4'd0;
    logic        eq, trim, sense, set, lat_en, csl, iopre, wen, ready;
    logic [15:0] wl_en;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .req(req), .we(we), .row(row),
        .eq(eq), .trim(trim), .sense(sense), .set(set), .lat_en(lat_en), .csl(csl),
        .iopre(iopre), .wen(wen), .wl_en(wl_en), .ready(ready)
    );

    always #(HALF_PS) clk = ~clk;

    int passed = 0;
    int failed = 0;
    int reset_unknown_outputs = 0;

    // ------------------------------------------------------------------
    // expected levels
    // ------------------------------------------------------------------
    // levels_t, high() and expected(half) from the schedule above
`include "expected_levels.svh"

    // ------------------------------------------------------------------
    // checks
    // ------------------------------------------------------------------
    task automatic check(input bit ok, input string what, input int half);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL  half tick %0d  %s", half, what);
        end
    endtask

    task automatic compare(input int half, input string name, input logic [15:0] got,
                           input logic [15:0] want);
        check(got === want, $sformatf("%s is %h, table gives %h", name, got, want), half);
    endtask

    function automatic int unknown_bits();
        logic [24:0] all;
        int          count;
        all = {eq, trim, sense, set, lat_en, csl, iopre, wen, ready, wl_en};
        count = 0;
        foreach (all[i]) if ($isunknown(all[i])) count++;
        return count;
    endfunction

    // ------------------------------------------------------------------
    // stimulus
    // ------------------------------------------------------------------
    // Inputs change on falling edges, half a clock before they are sampled.
    // we and row carry junk whenever no access is due, so a late capture shows.
    always @(negedge clk) begin
        int next_half;
        next_half = $time / HALF_PS;
        req <= 1'b0;
        we  <= $urandom_range(1, 0);
        row <= $urandom_range(15, 0);
        for (int k = 0; k < ACCESSES; k++)
            if (start_half[k] == next_half) begin
                req <= 1'b1;
                we  <= write_of[k];
                row <= row_of[k];
            end
        for (int k = 0; k < STRAYS; k++)
            if (stray_half[k] == next_half) req <= 1'b1;
    end

    // ------------------------------------------------------------------
    // sampling
    // ------------------------------------------------------------------
    // Half tick n starts at clock edge n + 1 (the first edge is at 1250 ps)
    // and is sampled in its middle.
    initial begin
        int      half;
        levels_t want;

        // Power up unknown and assert reset before the first clock edge, so
        // the asynchronous path alone must set the outputs.
        #(HALF_PS / 4) rst_n = 1'b0;
        #(HALF_PS / 4);
        check(unknown_bits() == 0, "output unknown during reset", -1);
        check({eq, iopre, ready, trim, sense, set, lat_en, csl, wen, wl_en} === {3'b111, 22'd0},
              "reset levels wrong", -1);

        #(RELEASE_PS - HALF_PS / 2);
        rst_n = 1'b1;
        @(posedge clk);
        #(HALF_PS / 2);
        reset_unknown_outputs = unknown_bits();
        check(reset_unknown_outputs == 0, "output unknown after reset release", -1);

        for (half = $time / HALF_PS - 1; half <= LAST_HALF; half++) begin
            check(unknown_bits() == 0, "output unknown", half);
            check(!(set && csl), "SET and CSL high together", half);
            check(!(trim && sense), "TRIM and SENSE high together", half);
            check(wl_en == 16'h0000 || $onehot(wl_en), "wl_en not one-hot", half);

            want = expected(half);
            compare(half, "eq",     eq,     want.eq);
            compare(half, "trim",   trim,   want.trim);
            compare(half, "sense",  sense,  want.sense);
            compare(half, "set",    set,    want.set);
            compare(half, "lat_en", lat_en, want.lat_en);
            compare(half, "csl",    csl,    want.csl);
            compare(half, "iopre",  iopre,  want.iopre);
            compare(half, "wen",    wen,    want.wen);
            compare(half, "ready",  ready,  want.ready);
            compare(half, "wl_en",  wl_en,  want.wl_en);
            #(HALF_PS);
        end

        $display("%0d passed, %0d failed", passed, failed);
        $display("reset_unknown_outputs = %0d", reset_unknown_outputs);
        // the figures carry the verdict, so a failure still ends normally
        if (failed != 0) $display("sequencer reset test failed");
        $finish;
    end

endmodule
