// ---------------------------------------------------------------------------
// decflash_cal_reset_tb.sv    unknown outputs after reset, Icarus
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module decflash_cal_reset_tb;

    localparam int  OUTPUTS      = 47;
    localparam int  SEARCH_EDGES = 80;
    localparam real PERIOD       = 20.0;

    logic        clk      = 1'b0;
    logic        rst_n    = 1'bx;
    logic [8:0]  decision = 'x;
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
    // Latches
    // -----------------------------------------------------------------------

    // Before the first reset the latches have never been strobed with a
    // known input, so their outputs are unknown. Once reset is asserted they
    // toggle at random, and after its release each follows its trim code
    // against a null of 15.5 codes.
    bit reset_seen = 1'b0;
    int seed       = 7;

    always @(posedge clk)
        if (!reset_seen)
            decision <= 'x;
        else if (rst_n !== 1'b1)
            decision <= 9'($random(seed));
        else
            for (int channel = 0; channel < 9; channel++)
                decision[channel] <= trim[5*channel +: 5] > 5'd15;

    // -----------------------------------------------------------------------
    // Unknown outputs
    // -----------------------------------------------------------------------

    logic [OUTPUTS-1:0] unknown = '0;
    bit                 watching = 1'b0;

    function automatic logic [OUTPUTS-1:0] outputs();
        outputs = {done, cal, trim};
    endfunction

    // Each output bit counts once, whenever it is X or Z after reset.
    task automatic look();
        logic [OUTPUTS-1:0] value;
        value = outputs();
        for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
            if (value[bit_index] === 1'bx || value[bit_index] === 1'bz)
                unknown[bit_index] = 1'b1;
    endtask

    always @(negedge clk)
        if (watching) look();

    always @(posedge clk)
        if (watching) #1 look();

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    // Power-up with rst_n unknown, then reset asserted between clock edges;
    // outputs are watched from 1 ns after the assertion, through the search
    // and the settling time, and again across a reset while converting.
    initial begin
        repeat (3) @(posedge clk);
        #4 rst_n = 1'b0;
        reset_seen = 1'b1;
        #1 watching = 1'b1;
        look();
        repeat (3) @(posedge clk);
        #6 rst_n = 1'b1;
        repeat (SEARCH_EDGES) @(posedge clk);
        if (done !== 1'b1)
            $display("NOTE done is %b %0d edges after reset release", done, SEARCH_EDGES);

        #7 rst_n = 1'b0;
        #1 look();
        repeat (2) @(posedge clk);
        #3 rst_n = 1'b1;
        repeat (SEARCH_EDGES) @(posedge clk);

        $display("unknown_bits %0d", $countones(unknown));
        for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
            if (unknown[bit_index])
                $display("unknown_output %0d", bit_index);
        $display("reset_test_end");
        $finish(0);
    end

endmodule
