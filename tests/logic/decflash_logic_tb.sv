// ---------------------------------------------------------------------------
// decflash_logic_tb.sv    calibration logic checked around the model
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module decflash_logic_tb;

    localparam int  CHANNELS     = 9;
    localparam real PERIOD       = 20.0;
    localparam int  CAL_LIMIT    = 45;
    localparam int  SETTLE_EDGES = 12;
    localparam int  DONE_LIMIT   = 64;
    localparam int  WAIT_LIMIT   = 200;
    localparam int  HOLD_EDGES   = 40;
    localparam int  GATE_SLACK   = 2;

    // offsets drawn in microvolts, input-referred for the preamps and at
    // the latch input for the latches
    localparam int  PREAMP_SIGMA = 5500;
    localparam int  LATCH_SIGMA  = 7000;

    // Null probe: the preamp offset of one channel is bisected over this
    // range to this resolution, with a majority of three strobes a point.
    localparam real PROBE_LIMIT      = 0.12;
    localparam real PROBE_RESOLUTION = 20e-6;

    // common offsets of the step sweep, volts
    localparam real SWEEP_LOW  = -0.030;
    localparam real SWEEP_STEP = 0.003;
    localparam int  SWEEP_RUNS = 21;

    real         vin   = 0.0;
    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic [30:0] therm;
    logic        range_lo;
    logic        range_hi;
    logic        cal;
    logic        done;
    logic [44:0] trim;

    decflash_model dut (
        .vin      (vin),
        .clk      (clk),
        .rst_n    (rst_n),
        .therm    (therm),
        .range_lo (range_lo),
        .range_hi (range_hi),
        .cal      (cal),
        .done     (done),
        .trim     (trim)
    );

    always #(PERIOD / 2.0) clk = !clk;

    // -----------------------------------------------------------------------
    // Node latches and the twin
    // -----------------------------------------------------------------------

    // The latch at preamp node i: RANGE_LO, every fourth THERM bit, RANGE_HI.
    logic [8:0] node;

    assign node = {range_hi, therm[27], therm[23], therm[19], therm[15],
                   therm[11], therm[7], therm[3], range_lo};

    // A second copy of the shipped logic on the same clock, reset and node
    // decisions must follow the model's own copy exactly. Its gated clock
    // shows whether the logic's clock stops after DONE.
    logic        twin_cal;
    logic        twin_done;
    logic [44:0] twin_trim;

    decflash_cal twin (
        .clk      (clk),
        .rst_n    (rst_n),
        .decision (node),
        .cal      (twin_cal),
        .trim     (twin_trim),
        .done     (twin_done)
    );

    int gated_edges = 0;

    always @(posedge twin.search_clk)
        gated_edges++;

    // -----------------------------------------------------------------------
    // Case bookkeeping
    // -----------------------------------------------------------------------

    string case_name;
    bit    case_failed;
    int    passed = 0;
    int    failed = 0;
    bit    watching = 1'b0;

    task automatic miss(input string message);
        $display("  %s: %s", case_name, message);
        case_failed = 1'b1;
    endtask

    task automatic begin_case(input string name);
        case_name   = name;
        case_failed = 1'b0;
        $display("CASE %s", name);
    endtask

    task automatic end_case();
        if (case_failed) begin
            $display("MISS %s", case_name);
            failed++;
        end else begin
            $display("PASS %s", case_name);
            passed++;
        end
    endtask

    // Unknown outputs and model against twin, on every falling edge.
    always @(negedge clk)
        if (watching) begin
            // one output at a time: Icarus 13 reported a concatenation of
            // known outputs as unknown after a short reset
            if ($isunknown(cal) || $isunknown(done) || $isunknown(trim) ||
                $isunknown(therm) || $isunknown(range_lo) || $isunknown(range_hi))
                miss($sformatf("unknown output at %.1f ns: cal %b done %b trim %h therm %h range %b%b",
                               $realtime, cal, done, trim, therm, range_lo, range_hi));
            if (trim !== twin_trim || cal !== twin_cal || done !== twin_done)
                miss($sformatf("model's logic and twin differ at %.1f ns", $realtime));
        end

    // Edges counted from reset release.
    int edges = 0;

    always @(posedge clk)
        edges++;

    // -----------------------------------------------------------------------
    // Offsets
    // -----------------------------------------------------------------------

    real preamp_offset [0:8];
    real latch_offset  [0:35];

    task automatic draw_offsets(input int seed_value, input real preamp_scale);
        int seed;
        seed = seed_value;
        for (int i = 0; i < CHANNELS; i++)
            preamp_offset[i] = preamp_scale * $dist_normal(seed, 0, PREAMP_SIGMA) * 1e-6;
        for (int k = 0; k < 36; k++)
            latch_offset[k] = $dist_normal(seed, 0, LATCH_SIGMA) * 1e-6;
    endtask

    task automatic common_offsets(input real volts);
        for (int i = 0; i < CHANNELS; i++)
            preamp_offset[i] = volts;
        for (int k = 0; k < 36; k++)
            latch_offset[k] = 0.0;
    endtask

    task automatic apply_offsets();
        for (int i = 0; i < CHANNELS; i++)
            dut.preamp_offset[i] = preamp_offset[i];
        for (int k = 0; k < 36; k++)
            dut.latch_offset[k] = latch_offset[k];
    endtask

    function automatic int code_of(input logic [44:0] codes, input int channel);
        return int'(codes[5 * channel +: 5]);
    endfunction

    // -----------------------------------------------------------------------
    // Reset and calibration
    // -----------------------------------------------------------------------

    // While rst_n is low, CAL must be high and DONE low, at once.
    task automatic assert_reset();
        rst_n = 1'b0;
        #0.1;
        if (cal !== 1'b1 || done !== 1'b0)
            miss($sformatf("cal %b, done %b with rst_n low", cal, done));
    endtask

    // Releases rst_n delay ns after a rising edge and runs to DONE. CAL
    // must stay high until it falls once, within CAL_LIMIT edges of the
    // release, and DONE must rise SETTLE_EDGES edges later, within
    // DONE_LIMIT. Returns the edge counts, or -1 where an event is missing.
    task automatic release_and_calibrate(input real delay, output int cal_edge,
                                         output int done_edge);
        cal_edge  = -1;
        done_edge = -1;
        @(posedge clk);
        #(delay);
        if (cal !== 1'b1 || done !== 1'b0)
            miss($sformatf("cal %b, done %b before release", cal, done));
        rst_n = 1'b1;
        edges = 0;
        while (edges < WAIT_LIMIT && done !== 1'b1) begin
            @(posedge clk or negedge cal or posedge done or posedge cal);
            #0.01;
            if (cal === 1'b0 && cal_edge < 0)
                cal_edge = edges;
            if (cal === 1'b1 && cal_edge >= 0)
                miss($sformatf("cal rises again at edge %0d", edges));
            if (done === 1'b1 && done_edge < 0)
                done_edge = edges;
            if (done === 1'b1 && cal_edge < 0)
                miss("done rises while cal is high");
        end
        if (cal_edge < 0)
            miss($sformatf("cal still high %0d edges after release", WAIT_LIMIT));
        else if (cal_edge > CAL_LIMIT)
            miss($sformatf("cal falls at edge %0d, after %0d", cal_edge, CAL_LIMIT));
        if (done_edge < 0)
            miss($sformatf("done still low %0d edges after release", WAIT_LIMIT));
        else begin
            if (done_edge > DONE_LIMIT)
                miss($sformatf("done rises at edge %0d, after %0d", done_edge, DONE_LIMIT));
            if (cal_edge >= 0 && done_edge - cal_edge != SETTLE_EDGES)
                miss($sformatf("done rises %0d edges after cal falls, not %0d",
                               done_edge - cal_edge, SETTLE_EDGES));
        end
    endtask

    // After DONE the codes, CAL and DONE hold while the input sweeps every
    // latch both ways, and the logic's clock stops.
    task automatic check_hold();
        logic [44:0] held;
        int          gated_start;
        held = trim;

        // The gate's latch closes in the low phase after DONE rises, so the
        // logic's clock may still pass the edge that follows.
        repeat (GATE_SLACK) @(posedge clk);
        gated_start = gated_edges;
        for (int n = 0; n < HOLD_EDGES; n++) begin
            @(negedge clk);
            vin = (n % 2) ? 0.45 : -0.45;
            if (trim !== held || cal !== 1'b0 || done !== 1'b1) begin
                miss($sformatf("codes or flags move after done, edge %0d", n));
                break;
            end
        end
        if (gated_edges != gated_start)
            miss($sformatf("logic clock runs after done: %0d edges in %0d cycles",
                           gated_edges - gated_start, HOLD_EDGES));
        vin = 0.0;
    endtask

    // -----------------------------------------------------------------------
    // Null probe
    // -----------------------------------------------------------------------

    real step_volts [0:8];

    // With the input at zero, each preamp's offset is moved by its own
    // reference, (i - 4) x 100 mV, so every preamp sees what it saw during
    // calibration, now with the trim's conversion half unit. extra is added
    // to the probed channel.
    task automatic probe_setting(input int channel, input real extra);
        vin = 0.0;
        for (int i = 0; i < CHANNELS; i++)
            dut.preamp_offset[i] = preamp_offset[i] - (i - 4) * 0.1
                                 + ((i == channel) ? extra : 0.0);
    endtask

    task automatic node_high(input int channel, input real extra, output bit high);
        int votes;
        @(negedge clk);
        probe_setting(channel, extra);
        votes = 0;
        repeat (3) begin
            @(negedge clk);
            votes += node[channel];
        end
        high = votes >= 2;
    endtask

    // The extra offset that nulls the channel's node, with its neighbours at
    // their final codes. A higher offset lowers the node, so a node that is
    // high needs a positive extra and its code sits above the null. Returns
    // 0 in found when the null lies beyond the probe's range.
    task automatic probe_null(input int channel, output real extra, output bit found);
        real low, high, middle;
        bit  level;
        low  = -PROBE_LIMIT;
        high = PROBE_LIMIT;
        found = 1'b1;
        node_high(channel, low, level);
        if (!level) begin
            extra = low;
            found = 1'b0;
        end else begin
            node_high(channel, high, level);
            if (level) begin
                extra = high;
                found = 1'b0;
            end else begin
                while (high - low > PROBE_RESOLUTION) begin
                    middle = 0.5 * (low + high);
                    node_high(channel, middle, level);
                    if (level) low = middle;
                    else       high = middle;
                end
                extra = 0.5 * (low + high);
            end
        end
    endtask

    // Each channel's distance in codes from its null as the converter sees
    // it after CAL falls, so the trim's half unit is included. Within reach
    // (a null from -1 to 32) the code must lie within one code of it;
    // beyond, the code must be saturated toward it.
    task automatic check_nulls(input bit print_distance);
        real extra, distance, null_code;
        bit  found;
        int  code;
        logic [44:0] final_codes;
        final_codes = trim;
        for (int i = 0; i < CHANNELS; i++) begin
            probe_null(i, extra, found);
            code = code_of(final_codes, i);
            distance = extra / step_volts[i];
            null_code = code - distance;
            if (print_distance)
                $display("DISTANCE %s %0d %.4f%s", case_name, i, distance,
                         found ? "" : " beyond");
            if (found && null_code >= -1.0 && null_code <= 32.0) begin
                if (distance > 1.0 || distance < -1.0)
                    miss($sformatf("channel %0d at code %0d, %.2f codes from its null",
                                   i, code, distance));
            end else if (null_code < -1.0) begin
                if (code != 0)
                    miss($sformatf("channel %0d at code %0d, null below range", i, code));
            end else if (code != 31)
                miss($sformatf("channel %0d at code %0d, null above range", i, code));
        end
        apply_offsets();
        vin = 0.0;
    endtask

    // -----------------------------------------------------------------------
    // Trim step
    // -----------------------------------------------------------------------

    // Input-referred step of each channel: the slope of its final code over
    // a sweep of a common preamp offset, fitted where the code is not near
    // either end.
    task automatic measure_steps();
        real sum_x [0:8], sum_y [0:8], sum_xx [0:8], sum_xy [0:8];
        int  count [0:8];
        real volts, slope;
        int  cal_edge, done_edge, code;
        for (int i = 0; i < CHANNELS; i++) begin
            sum_x[i] = 0.0; sum_y[i] = 0.0; sum_xx[i] = 0.0; sum_xy[i] = 0.0;
            count[i] = 0;
        end
        begin_case("trim_step_sweep");
        for (int run = 0; run < SWEEP_RUNS; run++) begin
            volts = SWEEP_LOW + run * SWEEP_STEP;
            assert_reset();
            common_offsets(volts);
            apply_offsets();
            release_and_calibrate(5.0, cal_edge, done_edge);
            for (int i = 0; i < CHANNELS; i++) begin
                code = code_of(trim, i);
                if (code >= 2 && code <= 29) begin
                    sum_x[i]  += volts;
                    sum_y[i]  += code;
                    sum_xx[i] += volts * volts;
                    sum_xy[i] += volts * code;
                    count[i]++;
                end
            end
        end
        for (int i = 0; i < CHANNELS; i++) begin
            if (count[i] < 5) begin
                miss($sformatf("channel %0d has %0d codes inside the range", i, count[i]));
                step_volts[i] = 1.0;
            end else begin
                slope = (count[i] * sum_xy[i] - sum_x[i] * sum_y[i])
                      / (count[i] * sum_xx[i] - sum_x[i] * sum_x[i]);
                if (!(slope > 0.0)) begin
                    miss($sformatf("channel %0d code falls as its offset rises", i));
                    step_volts[i] = 1.0;
                end else
                    step_volts[i] = 1.0 / slope;
            end
            $display("STEP %0d %.6e", i, step_volts[i]);
        end
        end_case();
    endtask

    // -----------------------------------------------------------------------
    // Cases
    // -----------------------------------------------------------------------

    int reference_cal_edge = -1;

    // A whole calibration from reset: timing, hold, clock stop and nulls.
    task automatic calibration_case(input string name, input real delay,
                                    input bit print_distance, input bit edge_tolerance);
        int cal_edge, done_edge;
        begin_case(name);
        assert_reset();
        apply_offsets();
        #(PERIOD);
        release_and_calibrate(delay, cal_edge, done_edge);
        if (reference_cal_edge < 0)
            reference_cal_edge = cal_edge;
        else if (cal_edge >= 0 && cal_edge != reference_cal_edge
                 && !(edge_tolerance && (cal_edge - reference_cal_edge == 1 ||
                                         reference_cal_edge - cal_edge == 1)))
            miss($sformatf("cal falls at edge %0d, %0d in the first case",
                           cal_edge, reference_cal_edge));
        if (done_edge >= 0) begin
            check_hold();
            check_nulls(print_distance);
        end
        end_case();
    endtask

    // Reset asserted at_edge edges after release (plus 3 ns) for length ns,
    // then a whole calibration again.
    task automatic restart_case(input string name, input int at_edge, input real length);
        int cal_edge, done_edge;
        begin_case(name);
        assert_reset();
        apply_offsets();
        #(PERIOD);
        @(posedge clk);
        #5.0;
        rst_n = 1'b1;
        edges = 0;
        while (edges < at_edge)
            @(posedge clk);
        #3.0;
        assert_reset();
        #(length - 0.1);
        if (cal !== 1'b1 || done !== 1'b0)
            miss($sformatf("cal %b, done %b at the end of reset", cal, done));
        release_and_calibrate(5.0, cal_edge, done_edge);
        if (done_edge >= 0) begin
            check_hold();
            check_nulls(1'b0);
        end
        end_case();
    endtask

    // -----------------------------------------------------------------------
    // Run
    // -----------------------------------------------------------------------

    int converters = 12;
    bit distance_only;

    initial begin
        if ($value$plusargs("converters=%d", converters)) ;
        distance_only = $test$plusargs("distance_only");

        // The model sets its own values at time 0; the testbench's come
        // after. rst_n starts high so that its first fall is an edge.
        #1.0;
        assert_reset();
        watching = 1'b1;
        measure_steps();

        // fixed-seed converters, over the trim range
        for (int n = 0; n < converters; n++) begin
            draw_offsets(1001 + n, 1.0);
            calibration_case($sformatf("seed_%0d", 1001 + n), 5.0, 1'b1, 1'b0);
        end

        if (!distance_only) begin
            // wider spreads, so some nulls fall beyond the trim range
            for (int n = 0; n < 4; n++) begin
                draw_offsets(2001 + n, 4.0);
                calibration_case($sformatf("wide_%0d", 2001 + n), 5.0, 1'b0, 1'b0);
            end

            // each end of the range and past it, on alternate channels
            for (int i = 0; i < CHANNELS; i++)
                preamp_offset[i] = (i % 2) ? 0.031 : -0.031;
            for (int k = 0; k < 36; k++)
                latch_offset[k] = 0.0;
            calibration_case("range_ends", 5.0, 1'b0, 1'b0);
            for (int i = 0; i < CHANNELS; i++)
                preamp_offset[i] = (i % 2) ? -0.045 : 0.045;
            calibration_case("beyond_range", 5.0, 1'b0, 1'b0);

            // reset released at several phases of the clock
            draw_offsets(3001, 1.0);
            calibration_case("release_after_rise", 0.001, 1'b0, 1'b0);
            calibration_case("release_before_fall", 9.999, 1'b0, 1'b0);
            calibration_case("release_at_fall", 10.0, 1'b0, 1'b1);
            calibration_case("release_after_fall", 10.001, 1'b0, 1'b0);
            calibration_case("release_before_rise", 19.999, 1'b0, 1'b0);
            calibration_case("release_at_rise", 0.0, 1'b0, 1'b1);

            // reset during calibration and during conversion
            draw_offsets(3002, 1.0);
            restart_case("reset_in_sync", 1, 25.0);
            restart_case("reset_in_search", 9, 45.0);
            restart_case("reset_in_finish", 30, 45.0);
            restart_case("reset_in_settling", reference_cal_edge + 4, 45.0);
            restart_case("reset_in_conversion", reference_cal_edge + 40, 45.0);
            restart_case("reset_glitch_in_conversion", reference_cal_edge + 40, 2.0);
        end

        watching = 1'b0;
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
