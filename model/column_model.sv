// ---------------------------------------------------------------------------
// column_model.sv      real-number model of the column
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

module column_model (
    input  logic        eq,
    input  logic        trim,
    input  logic        sense,
    input  logic        set,
    input  logic        lat_en,
    input  logic        csl,
    input  logic        iopre,
    input  logic        wen,
    input  logic [15:0] wl_en,
    input  logic        din,
    output real         io,
    output real         iob,
    output logic        wl_half,
    output logic        sense_half,
    output logic        pair_resolved
);

    // eq, trim, set and lat_en act through the parameters taken from block
    // runs (residual, offset, resolve time), so none of their edges is an
    // event here.

    localparam int  ROWS        = 16;
    localparam real PS_PER_NS   = 1.0e3;
    localparam real US_PER_PS   = 1.0e-6;
    localparam real MIN_MARGIN  = 1.0e-6;
    localparam real IO_SPLIT    = 0.8;

    // ------------------------------------------------------------------
    // parameters
    // ------------------------------------------------------------------
    real    vdd, vblp;
    real    transfer_ratio, wl_coupling_v, eq_residual_v;
    real    level_one, level_zero;
    real    droop_one_v_per_us, droop_zero_v_per_us;
    real    offset_mean_v, offset_sigma_v;
    real    wl_delay_ns, sense_delay_ns, csl_delay_ns;
    real    resolve_base_ns, resolve_slope_ns;
    real    io_base_ns, io_slope_ns;
    integer seed;
    bit     no_mismatch;
    bit     io_law;

    localparam int PARAMETERS = 19;

    string names [PARAMETERS] = '{
        "vdd", "vblp", "transfer_ratio", "wl_coupling_v", "eq_residual_v",
        "level_one", "level_zero", "droop_one_v_per_us", "droop_zero_v_per_us",
        "offset_mean_v", "offset_sigma_v", "wl_delay_ns", "sense_delay_ns",
        "csl_delay_ns", "resolve_base_ns", "resolve_slope_ns", "io_base_ns",
        "io_slope_ns", "seed"
    };
    real values [PARAMETERS];
    bit  given  [PARAMETERS];

    function automatic int index_of(input string name);
        for (int i = 0; i < PARAMETERS; i++)
            if (names[i] == name) return i;
        return -1;
    endfunction

    function automatic real value_of(input string name);
        int i;
        i = index_of(name);
        if (!given[i]) $fatal(1, "column_model: parameter %s missing", name);
        return values[i];
    endfunction

    function automatic real delay_of(input string name);
        real value;
        value = value_of(name);
        if (value < 0.0) $fatal(1, "column_model: %s is negative (%g)", name, value);
        return value;
    endfunction

    // One "name value" pair a line; # starts a comment.
    task automatic read_parameters(input string path);
        int    file, count, i, line_number;
        string line, name, text, rest;
        real   value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "column_model: cannot open %s", path);

        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            for (int k = 0; k < line.len(); k++)
                if (line[k] == "#") begin
                    if (k == 0) line = "";
                    else        line = line.substr(0, k - 1);
                    break;
                end

            count = $sscanf(line, "%s %s %s", name, text, rest);
            if (count <= 0) continue;
            if (count != 2)
                $fatal(1, "column_model: %s:%0d is not one name and one value", path, line_number);

            i = index_of(name);
            if (i < 0) $fatal(1, "column_model: %s:%0d unknown parameter %s", path, line_number, name);
            if (given[i]) $fatal(1, "column_model: %s:%0d %s given twice", path, line_number, name);
            if ($sscanf(text, "%f%s", value, rest) != 1 || value != value)
                $fatal(1, "column_model: %s:%0d %s has no readable value (%s)", path, line_number, name, text);

            values[i] = value;
            given[i]  = 1'b1;
        end
        $fclose(file);
    endtask

    // ------------------------------------------------------------------
    // cells
    // ------------------------------------------------------------------
    // Cells power up discharged, as stored zeros restored at time 0.
    real level          [ROWS];
    real restored_at_ps [ROWS];

    task preset(input int row, input real volts);
        level[row]          = volts;
        restored_at_ps[row] = $realtime;
    endtask

    // A held 1 droops down and a held 0 creeps up, both towards vblp.
    function automatic real held_level(input int row, input real now_ps);
        real age_us, volts;
        age_us = (now_ps - restored_at_ps[row]) * US_PER_PS;
        if (level[row] > vblp) begin
            volts = level[row] - droop_one_v_per_us * age_us;
            return volts < vblp ? vblp : volts;
        end
        volts = level[row] + droop_zero_v_per_us * age_us;
        return volts > vblp ? vblp : volts;
    endfunction

    // ------------------------------------------------------------------
    // equations
    // ------------------------------------------------------------------
    function automatic real split(input real v_cell, input real residual);
        return transfer_ratio * (v_cell - vblp) + wl_coupling_v + residual;
    endfunction

    function automatic real margin(input real split_v, input real offset_v);
        real difference;
        difference = split_v > offset_v ? split_v - offset_v : offset_v - split_v;
        return difference < MIN_MARGIN ? MIN_MARGIN : difference;
    endfunction

    // t_res = resolve_base_ns + resolve_slope_ns * ln(1 V / |split - offset|)
    function automatic real resolve_time_ns(input real split_v, input real offset_v);
        return resolve_base_ns + resolve_slope_ns * $ln(1.0 / margin(split_v, offset_v));
    endfunction

    // t_io = io_base_ns + io_slope_ns * ln(1 V / |split - offset|)
    function automatic real io_time_ns(input real split_v, input real offset_v);
        return io_base_ns + io_slope_ns * $ln(1.0 / margin(split_v, offset_v));
    endfunction

    // ------------------------------------------------------------------
    // start-up
    // ------------------------------------------------------------------
    integer offset_mean_uv, offset_sigma_uv;

    initial begin
        string path;
        real   seed_value;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "column_model: no +model_params=PATH given");
        read_parameters(path);

        vdd                 = value_of("vdd");
        vblp                = value_of("vblp");
        transfer_ratio      = value_of("transfer_ratio");
        wl_coupling_v       = value_of("wl_coupling_v");
        eq_residual_v       = value_of("eq_residual_v");
        level_one           = value_of("level_one");
        level_zero          = value_of("level_zero");
        droop_one_v_per_us  = value_of("droop_one_v_per_us");
        droop_zero_v_per_us = value_of("droop_zero_v_per_us");
        offset_mean_v       = value_of("offset_mean_v");
        offset_sigma_v      = value_of("offset_sigma_v");
        wl_delay_ns         = delay_of("wl_delay_ns");
        sense_delay_ns      = delay_of("sense_delay_ns");
        csl_delay_ns        = delay_of("csl_delay_ns");
        resolve_base_ns     = value_of("resolve_base_ns");
        resolve_slope_ns    = value_of("resolve_slope_ns");
        // +no_io_law characterises the pair alone: the I/O lines then
        // never split, and the file need not give their time law.
        io_law              = !$test$plusargs("no_io_law");
        io_base_ns          = io_law ? value_of("io_base_ns") : 0.0;
        io_slope_ns         = io_law ? value_of("io_slope_ns") : 0.0;
        seed_value          = value_of("seed");

        seed = $rtoi(seed_value);
        if (seed != seed_value) $fatal(1, "column_model: seed %g is not an integer", seed_value);
        if (vdd <= 0.0) $fatal(1, "column_model: vdd must be positive");
        if (offset_sigma_v < 0.0) $fatal(1, "column_model: offset_sigma_v is negative");

        offset_mean_uv  = $rtoi(offset_mean_v * 1.0e6 + (offset_mean_v < 0.0 ? -0.5 : 0.5));
        offset_sigma_uv = $rtoi(offset_sigma_v * 1.0e6 + 0.5);
        no_mismatch     = $test$plusargs("no_mismatch");

        io  = vdd;
        iob = vdd;
    end

    // ------------------------------------------------------------------
    // access state
    // ------------------------------------------------------------------
    // An access is a write when wen is high at any time while its wordline is
    // enabled. wen rises two half ticks after wl_en, and with csl in the same
    // step, so it is caught by its own edge rather than sampled at csl.
    int   row;
    bit   wordline_on;
    bit   write_access;
    bit   write_taken;
    logic write_data;
    bit   signal_ready;
    int   previous_bit;
    real  offset_v;
    real  split_v;
    logic decision;
    int   sense_events;
    int   csl_events;
    logic csl_line;

    initial begin
        wordline_on  = 1'b0;
        signal_ready = 1'b0;
        previous_bit = 0;
        sense_events = 0;
        csl_events   = 0;
        foreach (level[i]) begin
            level[i]          = 0.0;
            restored_at_ps[i] = 0.0;
        end
    end

    function automatic int row_of(input logic [15:0] enables);
        for (int i = 0; i < ROWS; i++)
            if (enables[i]) return i;
        return -1;
    endfunction

    // ------------------------------------------------------------------
    // wordline
    // ------------------------------------------------------------------
    always @(wl_en) wl_half <= #(wl_delay_ns * PS_PER_NS) wl_en != 16'h0000;

    always @(wl_en) begin
        if (!wordline_on && wl_en != 16'h0000) begin
            if ($onehot(wl_en)) begin
                wordline_on  = 1'b1;
                row          = row_of(wl_en);
                write_access = wen === 1'b1;
                write_taken  = 1'b0;
                offset_v     = no_mismatch ? offset_mean_v
                                           : 1.0e-6 * $dist_normal(seed, offset_mean_uv, offset_sigma_uv);
            end else
                $display("column_model: wl_en %b is not one-hot at %0t ps, no access", wl_en, $time);
        end else if (wordline_on && wl_en == 16'h0000) begin
            restore();
            wordline_on  = 1'b0;
            signal_ready = 1'b0;
        end
    end

    // charge sharing
    // residual = +eq_residual_v after a 1 was left on the bitlines, - after a 0
    always @(posedge wl_half)
        if (wordline_on) begin
            split_v      = split(held_level(row, $realtime), previous_bit * eq_residual_v);
            decision     = split_v > offset_v;
            signal_ready = 1'b1;
        end

    // The latch restores the cell to the decision, so a misread is destructive.
    task automatic restore();
        bit stored;
        stored = (write_access && write_taken ? write_data : decision) === 1'b1;
        level[row]          = stored ? level_one * vdd : level_zero * vdd;
        restored_at_ps[row] = $realtime;
        previous_bit        = stored ? 1 : -1;
    endtask

    // ------------------------------------------------------------------
    // write
    // ------------------------------------------------------------------
    always @(posedge wen)
        if (wordline_on) write_access = 1'b1;

    always @(csl or wen or din)
        if (csl === 1'b1 && wen === 1'b1) begin
            write_data  = din;
            write_taken = 1'b1;
        end

    // ------------------------------------------------------------------
    // sense pair
    // ------------------------------------------------------------------
    // A pair cross-coupled before the wordline rises (a write) holds the
    // state it has and counts as resolved at once.
    always @(sense) sense_half <= #(sense_delay_ns * PS_PER_NS) sense;

    always @(sense_half) begin
        sense_events++;
        if (sense_half === 1'b1) begin
            if (signal_ready)
                fork
                    resolve_pair(sense_events, resolve_time_ns(split_v, offset_v) * PS_PER_NS);
                join_none
            else
                pair_resolved = 1'b1;
        end else
            pair_resolved = 1'b0;
    end

    task automatic resolve_pair(input int sense_event, input real delay_ps);
        #(delay_ps);
        if (sense_event == sense_events) pair_resolved = 1'b1;
    endtask

    // ------------------------------------------------------------------
    // I/O lines
    // ------------------------------------------------------------------
    always @(csl) csl_line <= #(csl_delay_ns * PS_PER_NS) csl;

    always @(csl_line) begin
        csl_events++;
        if (csl_line === 1'b1 && signal_ready && !write_access && io_law)
            fork
                read_out(csl_events, io_time_ns(split_v, offset_v) * PS_PER_NS);
            join_none
    end

    // The losing line falls only while the CSL line is still up and no write
    // has begun, since the transfer gates are off otherwise.
    task automatic read_out(input int csl_event, input real delay_ps);
        #(delay_ps);
        if (csl_event == csl_events && !write_access && iopre === 1'b0) begin
            if (decision === 1'b1) iob = (1.0 - IO_SPLIT) * vdd;
            else                   io  = (1.0 - IO_SPLIT) * vdd;
        end
    endtask

    // precharge and write pull-downs
    always @(iopre or wen or din)
        if (iopre === 1'b1) begin
            io  = vdd;
            iob = vdd;
        end else if (wen === 1'b1) begin
            if (din === 1'b1) iob = 0.0;
            else              io  = 0.0;
        end

endmodule
