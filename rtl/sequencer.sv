// ---------------------------------------------------------------------------
// sequencer.sv      column access sequencer on both clock edges
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        req,
    input  logic        we,
    input  logic [3:0]  row,
    output logic        eq,
    output logic        trim,
    output logic        sense,
    output logic        set,
    output logic        lat_en,
    output logic        csl,
    output logic        iopre,
    output logic        wen,
    output logic [15:0] wl_en,
    output logic        ready
);

`include "phases.svh"

    localparam int LAST_TICK = ACCESS_HALF_TICKS / 2 - 1;

    // ------------------------------------------------------------------
    // control vector
    // ------------------------------------------------------------------
    localparam int READY  = 0;
    localparam int WL     = 1;
    localparam int WEN    = 17;
    localparam int IOPRE  = 18;
    localparam int CSL    = 19;
    localparam int LAT_EN = 20;
    localparam int SET    = 21;
    localparam int SENSE  = 22;
    localparam int TRIM   = 23;
    localparam int EQ     = 24;
    localparam int WIDTH  = 25;

    localparam logic [WIDTH-1:0] IDLE = (WIDTH'(1) << EQ) | (WIDTH'(1) << IOPRE) | (WIDTH'(1) << READY);

    function automatic logic in_phase(input int half, input int rise, input int fall);
        return half >= rise && half < fall;
    endfunction

    // Control levels during half tick `half` of an access, or idle levels.
    function automatic logic [WIDTH-1:0] controls(input logic busy, input int half,
                                                  input logic write, input logic [3:0] address);
        logic [WIDTH-1:0] levels;
        levels = IDLE;
        if (busy) begin
            levels[EQ]            = write ? in_phase(half, EQ_WRITE_RISE, EQ_WRITE_FALL)
                                          : in_phase(half, EQ_RISE, EQ_FALL);
            // A write does not sense. It holds the pair cross-coupled, so the
            // pair draws no bias and its inputs stay driven while the bitlines
            // swing, and trims in its last half tick, so that no pair input
            // starts the next access a rail away from its bitline.
            levels[TRIM]          = write ? in_phase(half, TRIM_WRITE_RISE, TRIM_WRITE_FALL)
                                          : in_phase(half, TRIM_RISE, TRIM_FALL);
            levels[SENSE]         = write ? in_phase(half, SENSE_WRITE_RISE, SENSE_WRITE_FALL)
                                          : in_phase(half, SENSE_RISE, SENSE_FALL);
            // A write has no set phase and opens CSL before the latch, so the
            // latch is set by the new data and the bitlines swing once.
            levels[SET]           = !write && in_phase(half, SET_RISE, SET_FALL);
            levels[LAT_EN]        = in_phase(half, LAT_EN_RISE, LAT_EN_FALL);
            levels[CSL]           = write ? in_phase(half, CSL_WRITE_RISE, CSL_WRITE_FALL)
                                          : in_phase(half, CSL_RISE, CSL_FALL);
            levels[IOPRE]         = !in_phase(half, IOPRE_FALL, IOPRE_RISE);
            levels[WEN]           = write && in_phase(half, WEN_RISE, WEN_FALL);
            levels[WL +: 16]      = in_phase(half, WL_RISE, WL_FALL) ? 16'h0001 << address : 16'h0000;
            levels[READY]         = half >= 2 * LAST_TICK;
        end
        return levels;
    endfunction

    // ------------------------------------------------------------------
    // reset release
    // ------------------------------------------------------------------
    // Asserted asynchronously, released on a rising edge through two stages.
    logic [1:0] reset_sync;
    logic       run;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign run = reset_sync[1];

    // ------------------------------------------------------------------
    // access state, rising edge
    // ------------------------------------------------------------------
    logic       busy_q, busy_d;
    logic [2:0] tick_q, tick_d;
    logic       write_q, write_d;
    logic [3:0] address_q, address_d;
    logic       start;

    assign start = run && req && (!busy_q || tick_q == 3'(LAST_TICK));

    always_comb begin
        busy_d    = busy_q;
        tick_d    = tick_q;
        write_d   = write_q;
        address_d = address_q;
        if (start) begin
            busy_d    = 1'b1;
            tick_d    = 3'd0;
            write_d   = we;
            address_d = row;
        end else if (busy_q) begin
            busy_d = tick_q != 3'(LAST_TICK);
            tick_d = tick_q + 3'd1;
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            busy_q    <= 1'b0;
            tick_q    <= 3'd0;
            write_q   <= 1'b0;
            address_q <= 4'd0;
        end else begin
            busy_q    <= busy_d;
            tick_q    <= tick_d;
            write_q   <= write_d;
            address_q <= address_d;
        end

    // ------------------------------------------------------------------
    // dual-edge output registers
    // ------------------------------------------------------------------
    // Each output is the XOR of a rising-edge and a falling-edge register.
    // Only one of the two changes at a clock edge, so the XOR cannot glitch.
    // The odd half tick's levels are decoded a full period ahead and held in
    // odd_q, so that the half-period paths into either bank are one XOR.
    logic [WIDTH-1:0] rising_q, falling_q, odd_q, even_half, odd_half, levels;

    assign even_half = controls(busy_d, 2 * int'(tick_d), write_d, address_d);
    assign odd_half  = controls(busy_d, 2 * int'(tick_d) + 1, write_d, address_d);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            rising_q <= IDLE;
            odd_q    <= IDLE;
        end else begin
            rising_q <= even_half ^ falling_q;
            odd_q    <= odd_half;
        end

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) falling_q <= '0;
        else        falling_q <= odd_q ^ rising_q;

    assign levels = rising_q ^ falling_q;

    assign eq     = levels[EQ];
    assign trim   = levels[TRIM];
    assign sense  = levels[SENSE];
    assign set    = levels[SET];
    assign lat_en = levels[LAT_EN];
    assign csl    = levels[CSL];
    assign iopre  = levels[IOPRE];
    assign wen    = levels[WEN];
    assign wl_en  = levels[WL +: 16];
    assign ready  = levels[READY];

endmodule
