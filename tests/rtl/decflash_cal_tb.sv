// ---------------------------------------------------------------------------
// decflash_cal_tb.sv    self-checking testbench for decflash_cal
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module decflash_cal_tb;

    localparam int  CHANNELS     = 9;
    localparam int  START_CODE   = 16;
    localparam int  CAL_EDGE     = 45;    // 2 + 3 + 4 * 10 steps
    localparam int  CAL_LIMIT    = 45;
    localparam int  SETTLE_EDGES = 12;
    localparam int  DONE_LIMIT   = 64;
    localparam int  WATCH_EDGES  = 70;
    localparam int  HOLD_EDGES   = 40;
    localparam int  SWEEP_POINTS = 133;   // -1 to 32 codes in quarter codes
    localparam int  FLIP_POINTS  = 25;    // 13 to 19 codes in quarter codes
    localparam int  DRAWS        = 100;
    localparam real OWN_WEIGHT   = 0.69;
    localparam real RING_WEIGHT  = 0.13;
    localparam real SIGMA_CODES  = 5.5 / 1.99;
    localparam real PERIOD       = 20.0;
    localparam real LEAD         = 0.5;
    localparam real RESOLVE      = 3.0;

    logic        clk      = 1'b0;
    logic        rst_n    = 1'b1;
    logic [8:0]  decision = '0;
    logic        cal;
    logic [44:0] trim;
    logic        done;

    decflash_cal dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .decision (decision),
        .cal      (cal),
        .trim     (trim),
        .done     (done)
    );

    always #(PERIOD / 2) clk = !clk;

    // -----------------------------------------------------------------------
    // Preamp and latch model
    // -----------------------------------------------------------------------

    real null_code [CHANNELS];
    bit  flip_first;
    bit  vote_errors;
    bit  scramble;
    bit  late_latch;
    int  edges;
    int  seed = 1234;

    bit  coupled;

    function automatic int channel_code(input int channel);
        channel_code = trim[5*channel +: 5];
    endfunction

    // Signed weight of a ring neighbour's preamp at a node. Preamp 8 meets
    // preamp 0 crossed through the end link, so across it the sign turns.
    function automatic real ring_weight(input int channel, input int neighbour);
        if ((channel == 0 && neighbour == CHANNELS - 1) ||
            (channel == CHANNELS - 1 && neighbour == 0))
            ring_weight = -RING_WEIGHT;
        else
            ring_weight = RING_WEIGHT;
    endfunction

    // Pull of both neighbours at a node, in codes of its own preamp
    function automatic real neighbour_pull(input int channel);
        int  left;
        int  right;
        left  = (channel + CHANNELS - 1) % CHANNELS;
        right = (channel + 1) % CHANNELS;
        neighbour_pull =
            (ring_weight(channel, left) * (channel_code(left) - null_code[left]) +
             ring_weight(channel, right) * (channel_code(right) - null_code[right])) /
            OWN_WEIGHT;
    endfunction

    // With coupled set, a node's null moves with its neighbours' codes.
    function automatic real node_null(input int channel);
        node_null = null_code[channel];
        if (coupled)
            node_null = node_null - neighbour_pull(channel);
    endfunction

    function automatic bit preamp_positive(input int channel, input int code);
        real difference;
        difference = code - node_null(channel);
        if (difference > 0.0)      preamp_positive = 1'b1;
        else if (difference < 0.0) preamp_positive = 1'b0;
        else                       preamp_positive = channel[0];
    endfunction

    always @(negedge rst_n) edges = 0;

    // Edge number n counts rising edges after rst_n rises. Step 0 counts
    // the strobes at edges 2 to 4 on the reset codes. The trial code of step
    // j (1 to 10) is registered at edge 1 + 4*j and its latch results are
    // counted from the strobes at the three edges after it; channels outside
    // the finishing group ignore theirs. A strobe that coincides with a code
    // change, or the uncounted one at edge 1, is modelled as resolving the
    // wrong way, and vote_errors inverts one counted strobe per step, so a
    // window that is one edge early or late loses the majority.
    always @(posedge clk) begin
        int slot;
        int step;
        bit result;
        if (rst_n) edges = edges + 1;
        slot = (edges - 1) % 4;
        step = (edges - 1) / 4;
        for (int channel = 0; channel < CHANNELS; channel++) begin
            result = preamp_positive(channel, trim[5*channel +: 5]);
            if (scramble)
                result = $random(seed);
            else if (edges >= 1 && done !== 1'b1) begin
                if (slot == 0)
                    result = !result;
                else if (flip_first && step == 0)
                    result = !result;
                else if (vote_errors && slot == step % 3 + 1)
                    result = !result;
            end
            if (late_latch)
                decision[channel] <= #(RESOLVE) result;
            else
                decision[channel] <= result;
        end
    end

    // With late_latch set, the latch clock leads the logic clock by LEAD and
    // a latch near its null takes RESOLVE to settle, so the decisions are
    // unknown across every rising edge of the logic clock.
    always @(negedge clk)
        if (late_latch) begin
            #(PERIOD / 2 - LEAD);
            decision = 'x;
        end

    // -----------------------------------------------------------------------
    // Case accounting
    // -----------------------------------------------------------------------

    int passed = 0;
    int failed = 0;
    bit print_all;

    initial print_all = $test$plusargs("list_cases");

    task automatic judge(input string name, input bit ok, input string detail);
        if (print_all) $display("CASE %s", name);
        if (ok) passed++;
        else begin
            failed++;
            $display("MISS %s %s", name, detail);
        end
    endtask

    function automatic string null_name(input real value);
        null_name = $sformatf("%0.2f", value);
    endfunction

    function automatic bit reset_values_ok();
        reset_values_ok = (trim === {CHANNELS{5'(START_CODE)}}) &&
                          (cal === 1'b1) && (done === 1'b0);
    endfunction

    // -----------------------------------------------------------------------
    // One calibration run
    // -----------------------------------------------------------------------

    int cal_edge;
    int done_edge;
    bit cal_ok;
    bit settle_ok;
    bit hold_ok;
    bit clock_ok;

    task automatic pulse_reset();
        @(posedge clk);
        #3 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #7 rst_n = 1'b1;
    endtask

    // Watches from reset release to done, checking that the codes hold from
    // the fall of cal. After done it scrambles the decisions and checks that
    // codes, cal and done hold and that the search clock has stopped.
    task automatic watch_calibration();
        logic [44:0] result;
        cal_edge  = -1;
        done_edge = -1;
        cal_ok    = 1'b1;
        settle_ok = 1'b1;
        hold_ok   = 1'b1;
        clock_ok  = 1'b1;
        for (int count = 0; count < WATCH_EDGES && done_edge < 0; count++) begin
            @(negedge clk);
            if (cal_edge < 0) begin
                if (cal === 1'b0) begin
                    cal_edge = edges;
                    result   = trim;
                end else if (cal !== 1'b1)
                    cal_ok = 1'b0;
                if (done !== 1'b0 && !(cal === 1'b0 && done === 1'b1))
                    cal_ok = 1'b0;
            end
            if (cal_edge >= 0) begin
                if (cal !== 1'b0 || trim !== result)
                    settle_ok = 1'b0;
                if (done === 1'b1)
                    done_edge = edges;
                else if (done !== 1'b0)
                    settle_ok = 1'b0;
            end
        end
        if (done_edge < 0) return;

        result   = trim;
        scramble = 1'b1;
        for (int count = 0; count < HOLD_EDGES; count++) begin
            @(negedge clk);
            if (trim !== result || done !== 1'b1 || cal !== 1'b0)
                hold_ok = 1'b0;
            if (count > 0 && dut.search_clk !== 1'b0)
                clock_ok = 1'b0;
            @(posedge clk);
            #1 if (dut.search_clk !== 1'b0)
                clock_ok = 1'b0;
        end
        scramble = 1'b0;
    endtask

    task automatic judge_run(input string tag);
        judge({tag, "_cal_edge"}, cal_edge == CAL_EDGE && cal_edge <= CAL_LIMIT,
              $sformatf("cal fell at edge %0d, due at %0d, limit %0d",
                        cal_edge, CAL_EDGE, CAL_LIMIT));
        judge({tag, "_done_edge"},
              done_edge == cal_edge + SETTLE_EDGES && done_edge <= DONE_LIMIT,
              $sformatf("done at edge %0d, cal fell at edge %0d", done_edge, cal_edge));
        judge({tag, "_cal"}, cal_ok, "cal not high through the search, or done early");
        judge({tag, "_settle"}, settle_ok, "codes or cal moved, or done unknown, before done");
        judge({tag, "_hold"}, hold_ok, "codes, cal or done moved after done");
        judge({tag, "_clock_stopped"}, clock_ok, "search clock still running after done");
    endtask

    bit [31:0] codes_seen;

    task automatic judge_channels(input string tag, input bit count_codes);
        int  result;
        real target;
        for (int channel = 0; channel < CHANNELS; channel++) begin
            result = trim[5*channel +: 5];
            target = null_code[channel];
            if (target < 0.0)  target = 0.0;
            if (target > 31.0) target = 31.0;
            if (count_codes) codes_seen[result] = 1'b1;
            judge($sformatf("%s_ch%0d_null_%s", tag, channel, null_name(null_code[channel])),
                  result >= target - 1.0 && result <= target + 1.0,
                  $sformatf("code %0d", result));
        end
    endtask

    // Each channel against the null that its neighbours' final codes set
    task automatic judge_coupled(input string tag);
        int  result;
        real target;
        for (int channel = 0; channel < CHANNELS; channel++) begin
            result = channel_code(channel);
            target = node_null(channel);
            if (target < 0.0)  target = 0.0;
            if (target > 31.0) target = 31.0;
            judge($sformatf("%s_ch%0d", tag, channel),
                  result >= target - 1.0 && result <= target + 1.0,
                  $sformatf("code %0d, null %0.2f with the final neighbours, %0.2f alone",
                            result, node_null(channel), null_code[channel]));
        end
    endtask

    // Spreads the points over runs so that every run holds nine different
    // nulls and every channel sees nulls across the range. Slots past the
    // last point wrap to the first points.
    task automatic sweep(input string tag, input real lowest, input int points,
                         input bit flip, input bit votes, input bit count_codes,
                         input bit late = 1'b0);
        int  runs;
        int  point;
        runs        = (points + CHANNELS - 1) / CHANNELS;
        flip_first  = flip;
        vote_errors = votes;
        late_latch  = late;
        for (int run = 0; run < runs; run++) begin
            for (int slot = 0; slot < CHANNELS; slot++) begin
                point = (run + runs * slot) % points;
                null_code[(slot + run) % CHANNELS] = lowest + 0.25 * point;
            end
            pulse_reset();
            watch_calibration();
            judge_run($sformatf("%s_run%0d", tag, run));
            judge_channels($sformatf("%s_run%0d", tag, run), count_codes);
            if (run == 0)
                $display("NOTE %s_run0 done at edge %0d after reset release", tag, done_edge);
        end
        flip_first  = 1'b0;
        vote_errors = 1'b0;
        late_latch  = 1'b0;
    endtask

    // -----------------------------------------------------------------------
    // Cases
    // -----------------------------------------------------------------------

    int first_done_edge;

    initial begin
        flip_first  = 1'b0;
        vote_errors = 1'b0;
        scramble    = 1'b0;
        late_latch  = 1'b0;
        coupled     = 1'b0;
        codes_seen  = '0;
        for (int channel = 0; channel < CHANNELS; channel++)
            null_code[channel] = 15.5;

        // Reset values, before any clock edge
        #1 rst_n = 1'b0;
        #1 judge("reset_values", reset_values_ok(),
                 $sformatf("trim %h cal %b done %b", trim, cal, done));

        // Plain sweep
        sweep("plain", -1.0, SWEEP_POINTS, 1'b0, 1'b0, 1'b1);
        judge("plain_code_coverage", &codes_seen,
              $sformatf("codes never a result (bit per code) %b", ~codes_seen));

        // First decision inverted, nulls within three codes of the start
        sweep("flip", START_CODE - 3.0, FLIP_POINTS, 1'b1, 1'b0, 1'b0);

        // One counted strobe per step inverted
        sweep("vote", -1.0, SWEEP_POINTS, 1'b0, 1'b1, 1'b0);

        // Decisions unknown across the rising edge of the logic clock
        sweep("late", -1.0, SWEEP_POINTS, 1'b0, 1'b0, 1'b0, 1'b1);

        // Reset in the middle of a search
        for (int channel = 0; channel < CHANNELS; channel++)
            null_code[channel] = 2.75 + 3.25 * channel;
        pulse_reset();
        watch_calibration();
        first_done_edge = done_edge;
        for (int channel = 0; channel < CHANNELS; channel++)
            null_code[channel] = 28.5 - 3.5 * channel;
        pulse_reset();
        repeat (13) @(posedge clk);
        #5 rst_n = 1'b0;
        #1 judge("restart_async", reset_values_ok(),
                 $sformatf("trim %h cal %b done %b 1 ns after rst_n fell", trim, cal, done));
        repeat (2) @(posedge clk);
        #7 rst_n = 1'b1;
        watch_calibration();
        judge_run("restart");
        judge("restart_schedule", done_edge == first_done_edge,
              $sformatf("done at edge %0d, %0d without the restart", done_edge, first_done_edge));
        judge_channels("restart", 1'b0);

        // Reset while converting, with the search clock stopped
        for (int channel = 0; channel < CHANNELS; channel++)
            null_code[channel] = 4.25 + 2.5 * channel;
        repeat (7) @(posedge clk);
        #5 rst_n = 1'b0;
        #1 judge("restart_converting_async", reset_values_ok(),
                 $sformatf("trim %h cal %b done %b 1 ns after rst_n fell", trim, cal, done));
        repeat (2) @(posedge clk);
        #7 rst_n = 1'b1;
        watch_calibration();
        judge_run("restart_converting");
        judge("restart_converting_schedule", done_edge == first_done_edge,
              $sformatf("done at edge %0d, %0d from a plain reset", done_edge, first_done_edge));
        judge_channels("restart_converting", 1'b0);

        // Coupled ring, nine preamp offsets a draw at 5.5 mV sigma
        coupled = 1'b1;
        for (int draw = 0; draw < DRAWS; draw++) begin
            for (int channel = 0; channel < CHANNELS; channel++)
                null_code[channel] = 15.5 + SIGMA_CODES * $dist_normal(seed, 0, 10000) / 10000.0;
            pulse_reset();
            watch_calibration();
            if (draw == 0)
                judge_run("coupled_draw0");
            else if (done_edge != first_done_edge)
                judge($sformatf("coupled_draw%0d_done_edge", draw), 1'b0,
                      $sformatf("done at edge %0d", done_edge));
            judge_coupled($sformatf("coupled_draw%0d", draw));
        end
        coupled = 1'b0;

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
