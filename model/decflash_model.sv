// ---------------------------------------------------------------------------
// decflash_model.sv    real-number model of the converter
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

module decflash_model (
    input  real         vin,
    input  logic        clk,
    input  logic        rst_n,
    output logic [30:0] therm,
    output logic        range_lo,
    output logic        range_hi,
    output logic        cal,
    output logic        done,
    output logic [44:0] trim
);

    localparam int  PREAMPS  = 9;
    localparam int  LATCHES  = 36;
    localparam int  NODES    = 41;
    localparam int  STRINGS  = 10;
    localparam real STEP     = 250e-12;
    localparam real ONE_VOLT = 1.0;

    // -----------------------------------------------------------------------
    // Parameters, nominal design values
    // -----------------------------------------------------------------------

    // Ladder taps T0..T8 in volts. Preamp i reads T(i) against T(8-i).
    real tap_voltage [0:8];

    // Preamp i gives, open circuit,
    //   x = preamp_saturation tanh(preamp_gain u / preamp_saturation) + trim
    //   u = vin - (T(i) - T(8-i)) - preamp_offset
    // and sees the string through preamp_resistance (differential). During
    // CAL its gates sit on its own taps, so u = -preamp_offset. Each trim bit
    // adds +trim_step when set and -trim_step when clear, and the half unit
    // adds -trim_half during CAL and +trim_half after it (output volts).
    real preamp_gain       [0:8];
    real preamp_saturation [0:8];
    real preamp_offset     [0:8];
    real preamp_resistance [0:8];
    real preamp_tau        [0:8];
    real trim_step         [0:44];
    real trim_half         [0:8];

    // String segments per side, strings 0..8 from node i toward node i+1
    // (string 8 toward the link), string 9 the link string; link_resistance
    // is the segment between the two.
    real segment_resistance [0:39];
    real link_resistance;

    // Latch k = 4i + j sits on tap j of string i (j = 0 is node i). A latch
    // decides 1 when its input latch_aperture after the rising edge exceeds
    // latch_offset plus a draw of tap_noise, and resolves
    //   latch_delay + latch_regeneration ln(1 V / |overdrive|)
    // after the rising edge. tap_delay[j] is the lag of tap j behind the
    // network's instant value. tap_noise is the rms noise of the preamps,
    // their loads and the string at the latch's tap; the StrongARM's own
    // noise is not in it and not in the model.
    real latch_offset       [0:35];
    real tap_noise          [0:35];
    real latch_aperture     [0:35];
    real latch_delay;
    real latch_regeneration;
    real tap_delay          [0:3];

    integer seed;

    // Nominal values are the design's: ideal taps, gain 5, both 62 uA tails
    // into 7.1 kOhm loads, the 0.81 uA trim unit, the string and link as
    // drawn. The design sets no latch timing or tap noise, so those and the tap
    // delays are the model bench's figures at ss, 85 C, first sample.
    initial begin
        for (int k = 0; k <= 8; k++)
            tap_voltage[k] = 0.7 + 0.05 * k;
        for (int i = 0; i < PREAMPS; i++) begin
            preamp_gain[i]       = 5.0;
            preamp_saturation[i] = 0.88;
            preamp_offset[i]     = 0.0;
            preamp_resistance[i] = 14.2e3;
            preamp_tau[i]        = 0.8e-9;
            trim_half[i]         = 2.88e-3;
            for (int b = 0; b < 5; b++)
                trim_step[5 * i + b] = 5.75e-3 * (1 << b);
        end
        for (int s = 0; s < STRINGS; s++) begin
            segment_resistance[4 * s + 0] = 6.57e3;
            segment_resistance[4 * s + 1] = 6.24e3;
            segment_resistance[4 * s + 2] = 6.24e3;
            segment_resistance[4 * s + 3] = 6.57e3;
        end
        link_resistance = 4.0e3;
        for (int k = 0; k < LATCHES; k++) begin
            latch_offset[k] = 0.0;
            tap_noise[k]      = 1.1e-3;
            latch_aperture[k] = 0.21e-9;
        end
        latch_delay        = 0.88e-9;
        latch_regeneration = 31e-12;
        tap_delay[0]       = 0.0;
        tap_delay[1]       = 0.15e-9;
        tap_delay[2]       = 0.19e-9;
        tap_delay[3]       = 0.15e-9;
        seed = 1;
        void'($value$plusargs("seed=%d", seed));
        read_parameters();
        solve_network();
    end

    // -----------------------------------------------------------------------
    // Parameter file
    // -----------------------------------------------------------------------

    // One 'name index value' a line, SI units. An unknown name, an index out
    // of range or a line that does not parse stops the run.
    task automatic read_parameters();
        string path;
        logic [8*32-1:0] name;
        integer file, index, count, line;
        real value;
        if (!$value$plusargs("params=%s", path))
            return;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: cannot open %s", path);
        line = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %d %f\n", name, index, value);
            line++;
            if (count == -1)
                break;
            if (count != 3)
                $fatal(1, "model: %s line %0d does not parse", path, line);
            set_parameter(name, index, value);
        end
        $fclose(file);
    endtask

    task automatic set_parameter(logic [8*32-1:0] name, integer index, real value);
        integer limit;
        case (name)
            "tap_voltage":        limit = 9;
            "preamp_gain",
            "preamp_saturation",
            "preamp_offset",
            "preamp_resistance",
            "preamp_tau",
            "trim_half":          limit = 9;
            "trim_step":          limit = 45;
            "segment_resistance": limit = 40;
            "latch_offset",
            "tap_noise",
            "latch_aperture":     limit = 36;
            "tap_delay":          limit = 4;
            "link_resistance",
            "latch_delay",
            "latch_regeneration": limit = 1;
            default: $fatal(1, "model: unknown parameter %0s", name);
        endcase
        if (index < 0 || index >= limit)
            $fatal(1, "model: %0s index %0d out of range", name, index);
        case (name)
            "tap_voltage":        tap_voltage[index]        = value;
            "preamp_gain":        preamp_gain[index]        = value;
            "preamp_saturation":  preamp_saturation[index]  = value;
            "preamp_offset":      preamp_offset[index]      = value;
            "preamp_resistance":  preamp_resistance[index]  = value;
            "preamp_tau":         preamp_tau[index]         = value;
            "trim_half":          trim_half[index]          = value;
            "trim_step":          trim_step[index]          = value;
            "segment_resistance": segment_resistance[index] = value;
            "link_resistance":    link_resistance           = value;
            "latch_offset":       latch_offset[index]       = value;
            "tap_noise":        tap_noise[index]        = value;
            "latch_aperture":     latch_aperture[index]     = value;
            "latch_delay":        latch_delay               = value;
            "latch_regeneration": latch_regeneration        = value;
            "tap_delay":          tap_delay[index]          = value;
        endcase
    endtask

    // -----------------------------------------------------------------------
    // String network
    // -----------------------------------------------------------------------

    // Differential half circuit: nodes 0..8 are the preamp outputs, 9..35 the
    // taps (9 + 3i + j - 1), 36 the end of string 8, 37 the start of the link
    // string and 38..40 its taps. A resistor R on each side appears as 2R
    // differentially. The link string ends on node 0 crossed, which enters
    // the matrix as a conductance to -V(0). weight[k][i] is latch k's share
    // of preamp i's open-circuit output.
    real weight [0:35][0:8];

    function automatic int tap_node(int string_index, int tap);
        if (tap == 0)
            return string_index;
        if (string_index < PREAMPS)
            return 9 + 3 * string_index + tap - 1;
        return 38 + tap - 1;
    endfunction

    task automatic solve_network();
        real matrix [0:NODES-1][0:NODES+PREAMPS-1];
        int  ends [0:4];
        real g, pivot, factor;
        int  best;

        for (int r = 0; r < NODES; r++)
            for (int c = 0; c < NODES + PREAMPS; c++)
                matrix[r][c] = 0.0;

        // preamps as Norton sources
        for (int i = 0; i < PREAMPS; i++) begin
            g = 1.0 / preamp_resistance[i];
            matrix[i][i] += g;
            matrix[i][NODES + i] = g;
        end

        // strings
        for (int s = 0; s < STRINGS; s++) begin
            ends[0] = (s < PREAMPS) ? s : 37;
            ends[1] = tap_node(s, 1);
            ends[2] = tap_node(s, 2);
            ends[3] = tap_node(s, 3);
            ends[4] = (s < PREAMPS - 1) ? s + 1 : (s == PREAMPS - 1) ? 36 : 0;
            for (int j = 0; j < 4; j++) begin
                g = 1.0 / (2.0 * segment_resistance[4 * s + j]);
                if (s == STRINGS - 1 && j == 3) begin
                    matrix[ends[j]][ends[j]] += g;
                    matrix[ends[j]][0]       += g;
                    matrix[0][0]             += g;
                    matrix[0][ends[j]]       += g;
                end else begin
                    matrix[ends[j]][ends[j]]     += g;
                    matrix[ends[j+1]][ends[j+1]] += g;
                    matrix[ends[j]][ends[j+1]]   -= g;
                    matrix[ends[j+1]][ends[j]]   -= g;
                end
            end
        end

        // link segment
        g = 1.0 / (2.0 * link_resistance);
        matrix[36][36] += g;
        matrix[37][37] += g;
        matrix[36][37] -= g;
        matrix[37][36] -= g;

        // Gauss-Jordan with partial pivoting
        for (int c = 0; c < NODES; c++) begin
            best = c;
            for (int r = c + 1; r < NODES; r++)
                if ($abs(matrix[r][c]) > $abs(matrix[best][c]))
                    best = r;
            if ($abs(matrix[best][c]) < 1e-15)
                $fatal(1, "model: string network is singular");
            if (best != c)
                for (int k = 0; k < NODES + PREAMPS; k++) begin
                    pivot = matrix[c][k];
                    matrix[c][k] = matrix[best][k];
                    matrix[best][k] = pivot;
                end
            pivot = matrix[c][c];
            for (int k = 0; k < NODES + PREAMPS; k++)
                matrix[c][k] /= pivot;
            for (int r = 0; r < NODES; r++)
                if (r != c && matrix[r][c] != 0.0) begin
                    factor = matrix[r][c];
                    for (int k = 0; k < NODES + PREAMPS; k++)
                        matrix[r][k] -= factor * matrix[c][k];
                end
        end

        for (int k = 0; k < LATCHES; k++)
            for (int i = 0; i < PREAMPS; i++)
                weight[k][i] = matrix[tap_node(k / 4, k % 4)][NODES + i];
    endtask

    // -----------------------------------------------------------------------
    // Calibration logic, as shipped
    // -----------------------------------------------------------------------

    logic [8:0]  decision;
    logic [35:0] q;

    for (genvar i = 0; i < PREAMPS; i++) begin : node_latch
        assign decision[i] = q[4 * i];
    end

    decflash_cal calibration (
        .clk      (clk),
        .rst_n    (rst_n),
        .decision (decision),
        .cal      (cal),
        .trim     (trim),
        .done     (done)
    );

    // -----------------------------------------------------------------------
    // Preamps
    // -----------------------------------------------------------------------

    // drive: open-circuit output; settled: the same after the pole, both as
    // of the last step
    real drive   [0:8];
    real settled [0:8];
    real next    [0:8];
    real step_time;

    // a whole step of follow(), per preamp
    real decay   [0:8];
    real lag     [0:8];

    function automatic real trim_output(int i, logic [4:0] code, logic in_cal);
        real sum;
        sum = in_cal ? -trim_half[i] : trim_half[i];
        for (int b = 0; b < 5; b++)
            sum += code[b] ? trim_step[5 * i + b] : -trim_step[5 * i + b];
        return sum;
    endfunction

    // trim and CAL change on clock edges only
    real trim_now [0:8];

    always @(trim or cal)
        for (int i = 0; i < PREAMPS; i++)
            trim_now[i] = trim_output(i, trim[5 * i +: 5], cal);

    function automatic real preamp_drive(int i, real input_volts);
        real reference, u;
        reference = tap_voltage[i] - tap_voltage[8 - i];
        u = (cal ? reference : input_volts) - reference - preamp_offset[i];
        return preamp_saturation[i] * $tanh(preamp_gain[i] * u / preamp_saturation[i])
             + trim_now[i];
    endfunction

    // Pole output elapsed seconds into a step that starts at state, with the
    // drive taken as a straight line from start_drive to end_drive over the
    // step. The pole is solved exactly for that line, so the step adds no
    // lag of its own.
    function automatic real follow(real state, real start_drive, real end_drive,
                                   real elapsed, real tau);
        real rate;
        rate = (end_drive - start_drive) / STEP;
        return start_drive + rate * (elapsed - tau)
             + (state - start_drive + rate * tau) * $exp(-elapsed / tau);
    endfunction

    // -----------------------------------------------------------------------
    // Latches
    // -----------------------------------------------------------------------

    // Each latch decides on its input latch_aperture after the rising edge,
    // its effective sampling instant, which the model works out at the first
    // step after that instant from the drive at both ends of the step. Its
    // Q changes latch_delay plus regeneration after the edge, or at that
    // step if that is later. A tap lags by tap_delay, taken from the slope
    // of the first-order outputs. A latch that would resolve after the clock
    // falls is reset by precharge first, and its SR latch keeps the previous
    // decision. The tap noise is the estimate from .noise on the slices,
    // because ngspice has no periodic noise analysis and its devices are
    // silent in transient; the latch's own noise is left out.
    real   latch_input [0:35];
    real   strobe_time [0:35];
    bit    pending     [0:35];
    real   first_strobe;
    real   rise_time, high_time;

    initial begin
        q = '0;
        high_time = 10e-9;
        rise_time = 0.0;
        first_strobe = 1.0;
        for (int k = 0; k < LATCHES; k++)
            pending[k] = 0;
    end

    always @(negedge clk)
        if (rise_time > 0.0)
            high_time = $realtime * 1e-12 - rise_time;

    always @(posedge clk) begin
        rise_time = $realtime * 1e-12;
        for (int k = 0; k < LATCHES; k++) begin
            if (latch_aperture[k] < 0.0 || latch_aperture[k] >= high_time)
                $fatal(1, "model: latch %0d aperture %g s outside the clock's high phase",
                       k, latch_aperture[k]);
            strobe_time[k] = rise_time + latch_aperture[k];
            pending[k]     = 1;
            if (k == 0 || strobe_time[k] < first_strobe)
                first_strobe = strobe_time[k];
        end
    end

    // Steps fall half a step off the clock edges. The testbench updates the
    // input 1 ps before each step and each edge, so neither reads it stale.
    initial begin
        real now, elapsed, state, slope, overdrive, resolve, wait_time;
        #(STEP * 0.5e12);
        for (int i = 0; i < PREAMPS; i++) begin
            trim_now[i] = trim_output(i, trim[5 * i +: 5], cal);
            drive[i]    = preamp_drive(i, vin);
            settled[i]  = drive[i];
            decay[i]    = $exp(-STEP / preamp_tau[i]);
            lag[i]      = preamp_tau[i] / STEP * (1.0 - decay[i]);
        end
        step_time = $realtime * 1e-12;
        forever begin
            #(STEP * 1e12);
            now = $realtime * 1e-12;
            for (int i = 0; i < PREAMPS; i++)
                next[i] = preamp_drive(i, vin);

            // Strobes since the last step. first_strobe is the earliest one
            // pending (1 s when none is), so that most steps skip the latches.
            if (first_strobe <= now) begin
                first_strobe = 1.0;
                for (int k = 0; k < LATCHES; k++)
                    if (pending[k] && strobe_time[k] > now) begin
                        if (strobe_time[k] < first_strobe)
                            first_strobe = strobe_time[k];
                    end else if (pending[k]) begin
                        pending[k] = 0;
                        elapsed = strobe_time[k] - step_time;
                        latch_input[k] = 0.0;
                        for (int i = 0; i < PREAMPS; i++) begin
                            state = follow(settled[i], drive[i], next[i], elapsed, preamp_tau[i]);
                            slope = (drive[i] + (next[i] - drive[i]) * elapsed / STEP - state)
                                  / preamp_tau[i];
                            latch_input[k] += weight[k][i] * (state - tap_delay[k % 4] * slope);
                        end
                        overdrive = latch_input[k] - latch_offset[k]
                                  + tap_noise[k] * $dist_normal(seed, 0, 1000000) * 1e-6;
                        resolve = latch_delay
                                + latch_regeneration * $ln(ONE_VOLT / ($abs(overdrive) + 1e-30));
                        if (resolve < latch_delay)
                            resolve = latch_delay;
                        wait_time = rise_time + resolve - now;
                        if (wait_time < 0.0)
                            wait_time = 0.0;
                        if (resolve < high_time)
                            q[k] <= #(wait_time * 1e12) (overdrive > 0.0);
                    end
            end

            for (int i = 0; i < PREAMPS; i++) begin
                settled[i] = next[i] + (settled[i] - drive[i]) * decay[i]
                           - (next[i] - drive[i]) * lag[i];
                drive[i]   = next[i];
            end
            step_time = now;
        end
    end

    // -----------------------------------------------------------------------
    // Outputs
    // -----------------------------------------------------------------------

    assign range_lo = q[0];
    assign therm    = q[31:1];
    assign range_hi = q[32];

endmodule
