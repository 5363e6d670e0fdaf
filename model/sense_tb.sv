// ---------------------------------------------------------------------------
// sense_tb.sv      model sense and resolve times, stored 1 and 0
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

module sense_tb;

`include "phases.svh"

    localparam int  HALF_PS   = 1250;
    localparam int  ACCESS_PS = ACCESS_HALF_TICKS * HALF_PS;
    localparam int  START_PS  = 11250;
    localparam int  ACCESSES  = 2;

    // The deck's sources have 50 ps edges, so each input crosses 50 % of VDD
    // 25 ps after the time that the deck gives.
    localparam int  CROSS_PS  = 25;
    localparam real IO_SPLIT  = 0.8;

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
    // stimulus
    // ------------------------------------------------------------------
    // Reads of row 0 then row 1, back to back with req held.
    initial begin
        #(HALF_PS + CROSS_PS);
        forever #(HALF_PS) clk = ~clk;
    end

    // With +no_io_law the model has no I/O time law, so only the pair's
    // resolve times are measured.
    bit resolve_only;

    initial begin
        resolve_only = $test$plusargs("no_io_law");
        if (!$test$plusargs("no_mismatch"))
            $fatal(1, "sense_tb: the sense times are defined without mismatch, give +no_mismatch");
        rst_n = 1'b0;

        // cells at the 90 % restore floor, once the model has its parameters
        #1;
        model.preset(0, 0.9 * model.vdd);
        model.preset(1, 0.1 * model.vdd);

        at(6000 + CROSS_PS);                      rst_n = 1'b1;
        at(START_PS - HALF_PS + CROSS_PS);        req   = 1'b1;
        at(START_PS + ACCESS_PS / 2 + CROSS_PS);  row   = 4'd1;
    end

    task automatic at(input int time_ps);
        #(time_ps - $time);
    endtask

    // ------------------------------------------------------------------
    // events of each access
    // ------------------------------------------------------------------
    real  wl_at      [ACCESSES] = '{-1.0, -1.0};
    real  io_at      [ACCESSES] = '{-1.0, -1.0};
    real  sense_at   [ACCESSES] = '{-1.0, -1.0};
    real  resolve_at [ACCESSES] = '{-1.0, -1.0};
    logic read_bit   [ACCESSES] = '{1'bx, 1'bx};

    function automatic int access_now();
        real since;
        since = $realtime - (START_PS + CROSS_PS);
        if (since < 0.0 || since >= ACCESSES * ACCESS_PS) return -1;
        return $rtoi(since / ACCESS_PS);
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    always @(posedge wl_half) begin
        int k;
        k = access_now();
        if (k >= 0 && wl_at[k] < 0.0) wl_at[k] = $realtime;
    end

    // The losing line steps to 20 % of VDD, so the split reaches 80 % to
    // within rounding.
    always @(io or iob) begin
        int k;
        k = access_now();
        if (k >= 0 && wl_at[k] >= 0.0 && io_at[k] < 0.0
            && magnitude(io - iob) >= IO_SPLIT * model.vdd * (1.0 - 1.0e-9))
            io_at[k] = $realtime;
    end

    always @(posedge sense_half) begin
        int k;
        k = access_now();
        if (k >= 0 && sense_at[k] < 0.0) sense_at[k] = $realtime;
    end

    always @(posedge pair_resolved) begin
        int k;
        k = access_now();
        if (k >= 0 && sense_at[k] >= 0.0 && resolve_at[k] < 0.0) resolve_at[k] = $realtime;
    end

    always @(negedge csl) begin
        int k;
        k = access_now();
        // without I/O lines the bit is the pair's decision
        if (k >= 0) read_bit[k] = resolve_only ? model.decision : io > iob;
    end

    // ------------------------------------------------------------------
    // results
    // ------------------------------------------------------------------
    initial begin
        #(START_PS + CROSS_PS + ACCESSES * ACCESS_PS + 1000);
        for (int k = 0; k < ACCESSES; k++) begin
            if (wl_at[k] < 0.0)      $fatal(1, "sense_tb: access %0d, no wordline rise", k);
            if (io_at[k] < 0.0 && !resolve_only) $fatal(1, "sense_tb: access %0d, no I/O split", k);
            if (sense_at[k] < 0.0)   $fatal(1, "sense_tb: access %0d, no sense rise", k);
            if (resolve_at[k] < 0.0) $fatal(1, "sense_tb: access %0d, pair not resolved", k);
            if ($isunknown(read_bit[k])) $fatal(1, "sense_tb: access %0d, no CSL fall", k);
        end
        if (!resolve_only)
            for (int k = 0; k < ACCESSES; k++)
                $display("sense_time_ns = %.3f", (io_at[k] - wl_at[k]) / 1000.0);
        for (int k = 0; k < ACCESSES; k++)
            $display("resolve_ns = %.3f", (resolve_at[k] - sense_at[k]) / 1000.0);
        for (int k = 0; k < ACCESSES; k++)
            $display("read_bit = %0d", read_bit[k]);
        $finish;
    end

endmodule
