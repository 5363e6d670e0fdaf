// ---------------------------------------------------------------------------
// expected_levels.svh      sequencer output levels from the phase table
// ---------------------------------------------------------------------------
// Included inside a testbench module after phases.svh and its schedule
// (ACCESSES, start_half, write_of, row_of).

    typedef struct packed {
        logic        eq, trim, sense, set, lat_en, csl, iopre, wen, ready;
        logic [15:0] wl_en;
    } levels_t;

    function automatic logic high(input int h, input int rise, input int fall);
        return h >= rise && h < fall;
    endfunction

    function automatic levels_t expected(input int half);
        levels_t e;
        int      h;
        e       = '0;
        e.eq    = 1'b1;
        e.iopre = 1'b1;
        e.ready = 1'b1;
        for (int k = 0; k < ACCESSES; k++) begin
            h = half - start_half[k];
            if (h >= 0 && h < ACCESS_HALF_TICKS) begin
                e.eq     = write_of[k] ? high(h, EQ_WRITE_RISE, EQ_WRITE_FALL)
                                       : high(h, EQ_RISE, EQ_FALL);
                e.trim   = write_of[k] ? high(h, TRIM_WRITE_RISE, TRIM_WRITE_FALL)
                                       : high(h, TRIM_RISE, TRIM_FALL);
                e.sense  = write_of[k] ? high(h, SENSE_WRITE_RISE, SENSE_WRITE_FALL)
                                       : high(h, SENSE_RISE, SENSE_FALL);
                e.set    = !write_of[k] && high(h, SET_RISE, SET_FALL);
                e.lat_en = high(h, LAT_EN_RISE, LAT_EN_FALL);
                e.csl    = write_of[k] ? high(h, CSL_WRITE_RISE, CSL_WRITE_FALL)
                                       : high(h, CSL_RISE, CSL_FALL);
                e.iopre  = !high(h, IOPRE_FALL, IOPRE_RISE);
                e.wen    = write_of[k] && high(h, WEN_RISE, WEN_FALL);
                e.wl_en  = high(h, WL_RISE, WL_FALL) ? 16'h0001 << row_of[k] : 16'h0000;
                e.ready  = h >= ACCESS_HALF_TICKS - 2;
            end
        end
        return e;
    endfunction
