// ---------------------------------------------------------------------------
// sequencer_bench_tb.sv      self-checking sequencer bench on the column model
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

module sequencer_bench_tb;

`include "phases.svh"

    localparam int  HALF_PS    = 1250;
    localparam int  RELEASE_PS = 7300;
    localparam int  LAST_HALF  = 440;
    localparam int  ACCESSES   = 21;
    localparam int  STRAYS     = 5;
    localparam int  PRESETS    = 4;
    localparam real IO_SPLIT   = 0.8;

    // ------------------------------------------------------------------
    // access schedule
    // ------------------------------------------------------------------
    // Start half ticks are rising edges. Accesses 2 to 5, 6 to 9 and 10 to
    // 20 run back to back with req held. Stray requests come while the
    // sequencer is busy, the one at half tick 34 in the last tick of an
    // access, and must be ignored.
    int         start_half [ACCESSES] = '{ 20,  44,  68,  84, 100, 116, 150, 166, 182, 198,
                                          230, 246, 262, 278, 294, 310, 326, 342, 358, 374, 390};
    logic       write_of   [ACCESSES] = '{  1,   1,   0,   0,   1,   0,   0,   0,   1,   0,
                                            0,   1,   1,   0,   0,   1,   1,   0,   0,   1,   0};
    logic [3:0] row_of     [ACCESSES] = '{  5,  10,   5,  10,   5,   5,   3,   9,  10,  10,
                                            6,  12,   6,  12,   6,  15,   0,  15,   0,   0,   0};
    logic       data_of    [ACCESSES] = '{  1,   0,   0,   0,   0,   0,   0,   0,   1,   0,
                                            0,   1,   0,   0,   0,   1,   1,   0,   0,   0,   0};
    int         stray_half [STRAYS]   = '{ 24,  34,  56, 240, 400};

    // rows holding data before the first access
    logic [3:0] preset_row  [PRESETS] = '{3, 9, 6, 12};
    logic       preset_data [PRESETS] = '{1, 0, 1, 0};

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

    sequencer dut (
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

    always #(HALF_PS) clk = ~clk;

    int checks   = 0;
    int failures = 0;

    // ------------------------------------------------------------------
    // expected levels and data
    // ------------------------------------------------------------------
    // levels_t, high() and expected(half) from the schedule above
`include "expected_levels.svh"

    // Data each read must return: the last write to its row, else its preset.
    logic [15:0] known;
    logic [15:0] memory;
    logic        read_data [ACCESSES];

    initial begin
        known = '0;
        for (int p = 0; p < PRESETS; p++) begin
            memory[preset_row[p]] = preset_data[p];
            known[preset_row[p]]  = 1'b1;
        end
        for (int k = 0; k < ACCESSES; k++)
            if (write_of[k]) begin
                memory[row_of[k]] = data_of[k];
                known[row_of[k]]  = 1'b1;
            end else begin
                if (!known[row_of[k]]) $fatal(1, "schedule reads row %0d before it holds data", row_of[k]);
                read_data[k] = memory[row_of[k]];
            end
    end

    // ------------------------------------------------------------------
    // checks
    // ------------------------------------------------------------------
    task automatic check(input bit ok, input string what, input int half);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL  half tick %0d  %s", half, what);
        end
    endtask

    task automatic compare(input int half, input string name, input string when,
                           input logic [15:0] got, input logic [15:0] want);
        check(got === want, $sformatf("%s is %0h %s, table gives %0h", name, got, when, want), half);
    endtask

    // Every output must equal the table just after the edge that opens a
    // half tick and just before the edge that closes it, so each edge falls
    // on its own clock edge.
    task automatic check_levels(input int half, input string when);
        levels_t want;
        want = expected(half);
        check(!(set === 1'b1 && csl === 1'b1), {"SET and CSL high together ", when}, half);
        check(!(trim === 1'b1 && sense === 1'b1), {"TRIM and SENSE high together ", when}, half);
        compare(half, "eq",     when, eq,     want.eq);
        compare(half, "trim",   when, trim,   want.trim);
        compare(half, "sense",  when, sense,  want.sense);
        compare(half, "set",    when, set,    want.set);
        compare(half, "lat_en", when, lat_en, want.lat_en);
        compare(half, "csl",    when, csl,    want.csl);
        compare(half, "iopre",  when, iopre,  want.iopre);
        compare(half, "wen",    when, wen,    want.wen);
        compare(half, "ready",  when, ready,  want.ready);
        compare(half, "wl_en",  when, wl_en,  want.wl_en);
    endtask

    // Reads are judged on the I/O lines just before CSL closes.
    task automatic check_read(input int half);
        for (int k = 0; k < ACCESSES; k++)
            if (!write_of[k] && half == start_half[k] + CSL_FALL - 1) begin
                check(io - iob >= IO_SPLIT * model.vdd * (1.0 - 1.0e-9)
                      || iob - io >= IO_SPLIT * model.vdd * (1.0 - 1.0e-9),
                      $sformatf("read of row %0d, I/O lines not split (io %.3f V, iob %.3f V)",
                                row_of[k], io, iob), half);
                check((io > iob) == read_data[k],
                      $sformatf("read of row %0d returns %0d, last written %0d",
                                row_of[k], io > iob, read_data[k]), half);
            end
    endtask

    // outputs move on clock edges alone
    always @(eq or trim or sense or set or lat_en or csl or iopre or wen or wl_en or ready)
        if ($time % HALF_PS != 0)
            check(1'b0, $sformatf("output changed at %0t ps, between clock edges", $time),
                  $time / HALF_PS - 1);

    // ------------------------------------------------------------------
    // stimulus
    // ------------------------------------------------------------------
    // Inputs change on falling edges, half a clock before they are sampled.
    // we, row and din carry junk whenever no access is due, so a late
    // capture shows.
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
                din <= write_of[k] ? data_of[k] : $urandom_range(1, 0);
            end
        for (int k = 0; k < STRAYS; k++)
            if (stray_half[k] == next_half) req <= 1'b1;
    end

    // ------------------------------------------------------------------
    // sampling
    // ------------------------------------------------------------------
    // Half tick n opens at clock edge n + 1 (the first edge is at 1250 ps).
    initial #(RELEASE_PS) rst_n = 1'b1;

    initial begin
        rst_n = 1'b0;

        #1;
        for (int p = 0; p < PRESETS; p++)
            model.preset(preset_row[p], (preset_data[p] ? model.level_one : model.level_zero) * model.vdd);

        #(HALF_PS - 1);
        for (int half = 0; half <= LAST_HALF; half++) begin
            #1;
            check_levels(half, "after its opening edge");
            #(HALF_PS - 2);
            check_levels(half, "before its closing edge");
            check_read(half);
            #1;
        end

        $display("%0d checks, %0d failed", checks, failures);
        $display("bench_failures = %0d", failures);
        if (failures != 0) $display("sequencer bench failed");
        $finish;
    end

endmodule
