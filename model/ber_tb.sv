// ---------------------------------------------------------------------------
// ber_tb.sv      long random access pattern on the column model
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

module ber_tb;

`include "phases.svh"

    localparam int  HALF_PS  = 1250;
    localparam int  ROWS     = 16;
    localparam real IO_SPLIT = 0.8;

    // ------------------------------------------------------------------
    // sequencer and column
    // ------------------------------------------------------------------
    logic        clk = 1'b0;
    logic        rst_n;
    logic        req = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  row = 4'd0;
    logic        din = 1'b0;
    logic        eq, trim, sense, set, lat_en, csl, iopre, wen, ready;
    logic [15:0] wl_en;
    real         io, iob;
    logic        wl_half, sense_half, pair_resolved;

    sequencer control (
        .clk(clk), .rst_n(rst_n), .req(req), .we(we), .row(row),
        .eq(eq), .trim(trim), .sense(sense), .set(set), .lat_en(lat_en), .csl(csl),
        .iopre(iopre), .wen(wen), .wl_en(wl_en), .ready(ready)
    );

    column_model model (
        .eq(eq), .trim(trim), .sense(sense), .set(set), .lat_en(lat_en), .csl(csl),
        .iopre(iopre), .wen(wen), .wl_en(wl_en), .din(din),
        .io(io), .iob(iob), .wl_half(wl_half), .sense_half(sense_half),
        .pair_resolved(pair_resolved)
    );

    // ------------------------------------------------------------------
    // options
    // ------------------------------------------------------------------
    int     accesses   = 1000000;
    int     hold_every = 100;
    real    hold_us    = 10.0;
    integer seed       = 1;

    // ------------------------------------------------------------------
    // reference and counts
    // ------------------------------------------------------------------
    logic [ROWS-1:0] stored;
    logic            access_write;
    logic [3:0]      access_row;
    logic            access_data;

    int  reads          = 0;
    int  writes         = 0;
    int  holds          = 0;
    int  bit_errors     = 0;
    real worst_margin_v = 1.0e9;
    real worst_split_v  = 1.0e9;

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // A read whose I/O lines have not split by CSL fall returns no bit and
    // counts as an error. After an error the reference takes the decision
    // that the latch restored into the cell.
    // The reset edge of csl comes before any access and is skipped.
    always @(negedge csl)
        if (!$isunknown(access_write)) begin
            if (access_write) begin
                stored[access_row] = access_data;
                writes++;
            end else
                check_read();
        end

    task automatic check_read();
        logic read_bit;
        real  margin_v, split_v;

        reads++;
        read_bit = io > iob;
        margin_v = magnitude(model.split_v - model.offset_v);
        split_v  = magnitude(model.split_v);
        if (margin_v < worst_margin_v) worst_margin_v = margin_v;
        if (split_v < worst_split_v)   worst_split_v  = split_v;

        if (read_bit !== stored[access_row]
            || magnitude(io - iob) < IO_SPLIT * model.vdd * (1.0 - 1.0e-9)) begin
            bit_errors++;
            stored[access_row] = model.decision;
        end
    endtask

    // ------------------------------------------------------------------
    // clock and requests
    // ------------------------------------------------------------------
    // One process drives the clock and the requests, so the clock can stop
    // for a hold without an event in it. Requests change while the clock is low.
    task automatic cycle();
        #(HALF_PS) clk = 1'b1;
        #(HALF_PS) clk = 1'b0;
    endtask

    task automatic choose_next();
        req = 1'b1;
        we  = $random(seed);
        row = $random(seed);
    endtask

    initial begin
        bit hold_next;

        void'($value$plusargs("accesses=%d", accesses));
        void'($value$plusargs("hold_every=%d", hold_every));
        void'($value$plusargs("hold_us=%f", hold_us));
        void'($value$plusargs("seed=%d", seed));
        if (accesses < 1 || hold_every < 1 || hold_us < 0.0)
            $fatal(1, "ber_tb: bad +accesses, +hold_every or +hold_us");

        // reset, then random data at the restore levels
        rst_n = 1'b0;
        #1;
        for (int r = 0; r < ROWS; r++) begin
            stored[r] = $random(seed);
            model.preset(r, (stored[r] ? model.level_one : model.level_zero) * model.vdd);
        end
        repeat (3) cycle();
        rst_n = 1'b1;
        repeat (3) cycle();

        choose_next();
        for (int k = 0; k < accesses; k++) begin

            // start edge
            #(HALF_PS) clk = 1'b1;
            access_write = we;
            access_row   = row;
            access_data  = $random(seed);
            din          = access_data;
            #(HALF_PS) clk = 1'b0;

            // next request, or none before a hold and after the last access
            hold_next = (k + 1) % hold_every == 0 && k + 1 < accesses;
            if (hold_next || k + 1 == accesses) req = 1'b0;
            else                                choose_next();
            repeat (ACCESS_HALF_TICKS / 2 - 1) cycle();

            // the access ends, the sequencer idles and the clock stops
            if (hold_next) begin
                cycle();
                #(hold_us * 1.0e6);
                holds++;
                choose_next();
            end
        end
        repeat (2) cycle();

        $display("accesses = %0d", reads + writes);
        $display("reads = %0d", reads);
        $display("writes = %0d", writes);
        $display("holds = %0d", holds);
        $display("bit_errors = %0d", bit_errors);
        $display("worst_margin_mv = %.3f", worst_margin_v * 1.0e3);
        $display("worst_split_mv = %.3f", worst_split_v * 1.0e3);
        $finish;
    end

endmodule
