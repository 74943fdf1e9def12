// ---------------------------------------------------------------------------
// decflash_cal_trace_tb.sv    trim code trace for the Tcl schedule test
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module decflash_cal_trace_tb;

    localparam int  CHANNELS = 9;
    localparam int  STEPS    = 11;
    localparam int  RUNS     = 5;
    localparam real PERIOD   = 20.0;

    logic        clk      = 1'b0;
    logic        rst_n    = 1'b0;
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
    // Nulls
    // -----------------------------------------------------------------------

    // Quarter-code nulls keep every decision away from a tie, and the runs
    // reach both saturations and nulls near the start.
    real nulls [RUNS][CHANNELS] = '{
        '{15.50, 23.25,  9.75, 32.50, -1.25, 17.75, 13.25, 27.50,  4.25},
        '{ 0.25, 30.75, 16.25, 14.75, 18.50, 11.50, 20.25,  6.75, 25.25},
        '{19.25, 12.75, 21.75,  2.50, 29.25,  8.25, 15.75, 16.75, 10.50},
        '{ 1.75,  3.25,  5.50,  7.25, 22.50, 24.75, 26.25, 28.75, 31.25},
        '{14.25, 17.25, 13.50, 18.25, 12.25, 19.75, 11.25, 20.50, 15.25}};

    int run;
    int edges;

    // Decision 1 when the trial code lies above the null, strobed on every
    // rising edge as the latches are.
    always @(posedge clk) begin
        if (rst_n) edges = edges + 1;
        for (int channel = 0; channel < CHANNELS; channel++)
            decision[channel] <= trim[5*channel +: 5] > nulls[run][channel];
    end

    // -----------------------------------------------------------------------
    // Trace
    // -----------------------------------------------------------------------

    // Step 0 decides on the reset codes and the code of step j is registered
    // at edge 1 + 4*j, so the codes after step j are read in the low phase
    // after edge 5 + 4*j.
    task automatic print_codes(input string label);
        string line;
        line = label;
        for (int channel = 0; channel < CHANNELS; channel++)
            line = {line, $sformatf(" %0d", trim[5*channel +: 5])};
        $display("%s", line);
    endtask

    initial begin
        for (run = 0; run < RUNS; run++) begin
            rst_n = 1'b0;
            edges = 0;
            repeat (3) @(posedge clk);
            #7 rst_n = 1'b1;
            begin
                string line;
                line = $sformatf("run %0d nulls", run);
                for (int channel = 0; channel < CHANNELS; channel++)
                    line = {line, $sformatf(" %0.2f", nulls[run][channel])};
                $display("%s", line);
            end
            print_codes("start");
            for (int step = 0; step < STEPS; step++) begin
                wait (edges == 5 + 4 * step);
                @(negedge clk);
                print_codes($sformatf("step %0d", step));
            end
            wait (done === 1'b1);
            print_codes("done");
        end
        $display("end %0d runs", RUNS);
        $finish(0);
    end

endmodule
