// ---------------------------------------------------------------------------
// decflash_model_tb.sv    stimulus and conversion record for the model
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

module decflash_model_tb;

    localparam real PERIOD     = 20e-9;
    localparam real FIRST_EDGE = 10e-9;
    localparam real INPUT_STEP = 125e-12;
    localparam int  SETTLE     = 4;
    localparam int  LEAD       = 2;
    localparam real PI         = 3.14159265358979323846;

    real         vin;
    logic        clk;
    logic        rst_n;
    logic [30:0] therm;
    logic        range_lo, range_hi, cal, done;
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

    // -----------------------------------------------------------------------
    // Stimulus settings
    // -----------------------------------------------------------------------

    // +kind=sine with +frequency, +amplitude and +samples, or +kind=ramp with
    // +cycles, +low and +high. Before the stimulus starts the input sits at
    // zero (sine) or at low (ramp). The stimulus starts SETTLE edges after
    // DONE, and its time origin, conversion 0, lies LEAD edges later. A sine
    // is already running there, so that the preamps' lag has settled by the
    // first conversion, as it has on the transistor benches' sines.
    string  kind, record_path, trim_path;
    real    frequency, amplitude, low, high;
    integer samples, cycles, conversions, record;

    initial begin
        if (!$value$plusargs("kind=%s", kind))
            $fatal(1, "tb: no +kind");
        if (!$value$plusargs("record=%s", record_path))
            $fatal(1, "tb: no +record");
        if (!$value$plusargs("trim=%s", trim_path))
            $fatal(1, "tb: no +trim");
        if (kind == "sine") begin
            if (!$value$plusargs("frequency=%f", frequency) ||
                !$value$plusargs("amplitude=%f", amplitude) ||
                !$value$plusargs("samples=%d", samples))
                $fatal(1, "tb: a sine needs +frequency, +amplitude and +samples");
            conversions = samples;
        end else if (kind == "ramp") begin
            if (!$value$plusargs("cycles=%d", cycles) ||
                !$value$plusargs("low=%f", low) ||
                !$value$plusargs("high=%f", high))
                $fatal(1, "tb: a ramp needs +cycles, +low and +high");
            conversions = cycles;
        end else
            $fatal(1, "tb: unknown stimulus %s", kind);
        record = $fopen(record_path, "w");
        if (record == 0)
            $fatal(1, "tb: cannot open %s", record_path);
    end

    // -----------------------------------------------------------------------
    // Clock and reset
    // -----------------------------------------------------------------------

    initial begin
        clk = 1'b0;
        #(FIRST_EDGE * 1e12);
        forever begin
            clk = 1'b1;
            #(PERIOD * 0.5e12);
            clk = 1'b0;
            #(PERIOD * 0.5e12);
        end
    end

    initial begin
        rst_n = 1'b0;
        #(2.0 * PERIOD * 1e12);
        rst_n = 1'b1;
    end

    // -----------------------------------------------------------------------
    // Input
    // -----------------------------------------------------------------------

    real start_time;
    bit  running, started;

    function automatic real stimulus(real now);
        real elapsed;
        if (!running)
            return (kind == "ramp") ? low : 0.0;
        elapsed = now - start_time;
        if (kind == "sine")
            return amplitude * $sin(2.0 * PI * frequency * elapsed);
        if (elapsed <= 0.0)
            return low;
        if (elapsed >= cycles * PERIOD)
            return high;
        return low + (high - low) * elapsed / (cycles * PERIOD);
    endfunction

    // The input is updated 1 ps before each of the model's steps, which
    // fall half a step off the clock edges, and 1 ps before each clock edge,
    // where the record takes it. The model reads it nowhere else, so it is
    // never more than 1 ps old.
    initial begin
        running = 0;
        started = 0;
        vin = 0.0;
        #(INPUT_STEP * 1e12 - 1);
        forever begin
            vin = stimulus($realtime * 1e-12);
            #(INPUT_STEP * 1e12);
        end
    end

    // -----------------------------------------------------------------------
    // Record
    // -----------------------------------------------------------------------

    // Index 0 is the rising edge at the stimulus' time origin, so the
    // conversions of calibration carry negative indices. Each line is taken at the
    // falling edge, when the calibration logic also reads the latches, and
    // holds the input at the rising edge that fired them.
    integer index, after_done;
    real    sampled;
    string  waiting [$];
    string  line;

    initial begin
        index = 0;
        after_done = 0;
    end

    always @(posedge clk) begin
        if (!started && done) begin
            after_done++;
            if (after_done == SETTLE + 1) begin
                running = 1;
                start_time = $realtime * 1e-12 + LEAD * PERIOD;
                vin = stimulus($realtime * 1e-12);
            end
            if (after_done == SETTLE + 1 + LEAD) begin
                started = 1;
                vin = stimulus($realtime * 1e-12);
                for (int n = 0; n < waiting.size(); n++)
                    $fwrite(record, "%0d %s", n - waiting.size(), waiting[n]);
            end
        end
        sampled = vin;
    end

    always @(negedge clk) if (rst_n) begin
        line = $sformatf("%.9e %b", sampled, range_lo);
        for (int t = 0; t < 31; t++)
            line = {line, $sformatf(" %b", therm[t])};
        line = {line, $sformatf(" %b %b %b\n", range_hi, cal, done)};
        if (!started)
            waiting.push_back(line);
        else begin
            $fwrite(record, "%0d %s", index, line);
            index++;
            if (index >= conversions) begin
                $fclose(record);
                write_trim();
                $finish;
            end
        end
    end

    task automatic write_trim();
        integer file;
        file = $fopen(trim_path, "w");
        for (int i = 0; i < 9; i++)
            $fwrite(file, "%0d %0d\n", i, trim[5 * i +: 5]);
        $fclose(file);
    endtask

    // calibration must end within 200 cycles
    initial begin
        #(200.0 * PERIOD * 1e12);
        if (!started)
            $fatal(1, "tb: DONE never rose");
    end

endmodule
