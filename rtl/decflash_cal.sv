// ---------------------------------------------------------------------------
// decflash_cal.sv    preamp offset trim search after reset
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module decflash_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [8:0]  decision,
    output logic        cal,
    output logic [44:0] trim,
    output logic        done
);

    localparam int CHANNELS      = 9;
    localparam int GROUPS        = 3;
    localparam int COMMON_STEPS  = 5;
    localparam int LAST_STEP     = COMMON_STEPS + 2 * GROUPS - 1;
    localparam int SETTLE_CYCLES = 12;

    // All channels start at mid-scale and move 6, 4, 4, 2 and 1 codes
    // together. The short first move and the repeated 4 let the later moves
    // recover from a wrong first decision up to six codes from the start.
    localparam logic [4:0] START_CODE = 5'd16;

    // Each node hears its two ring neighbours through the string, so the
    // finish runs one group at a time while the others hold: a move of 1,
    // then keep the code or drop it by one. No group holds two neighbours
    // (nodes 8 and 0 meet through the end link), so both neighbours of a
    // channel hold while it takes its last decisions. They still move in
    // their own group's finish afterwards, which leaves the earlier groups
    // part of a code from their final nulls. Symmetric moves alone keep the
    // code parity, and the keep-or-drop makes every code reachable.
    function automatic logic active(input int channel, input logic [3:0] step);
        if (step < 4'(COMMON_STEPS))
            active = 1'b1;
        else
            active = 4'(channel % GROUPS) == (step - 4'(COMMON_STEPS)) / 4'd2;
    endfunction

    function automatic logic keep_or_drop(input logic [3:0] step);
        keep_or_drop = step >= 4'(COMMON_STEPS) &&
                       (step - 4'(COMMON_STEPS)) % 4'd2 == 4'd1;
    endfunction

    function automatic logic [5:0] move_size(input logic [3:0] step);
        case (step)
            4'd0:    move_size = 6'd6;
            4'd1:    move_size = 6'd4;
            4'd2:    move_size = 6'd4;
            4'd3:    move_size = 6'd2;
            default: move_size = 6'd1;
        endcase
    endfunction

    // Decision 1 means the preamp output is positive, so the code is too high.
    function automatic logic [4:0] next_code(input logic [4:0] code,
                                             input logic       high,
                                             input logic [3:0] step);
        logic [5:0] size;
        logic [5:0] raised;
        size   = move_size(step);
        raised = {1'b0, code} + size;
        if (keep_or_drop(step))
            next_code = (high && code != 5'd0) ? code - 5'd1 : code;
        else if (high)
            next_code = ({1'b0, code} > size) ? 5'(code - size[4:0]) : 5'd0;
        else
            next_code = (raised > 6'd31) ? 5'd31 : raised[4:0];
    endfunction

    // -----------------------------------------------------------------------
    // Clock gate and reset synchroniser
    // -----------------------------------------------------------------------

    // The logic stops its own clock once done is high, and only a reset
    // starts it again: rst_n clears the synchroniser and with it done, both
    // asynchronously, so the gate's latch opens in the next low phase of
    // clk. The synchroniser sits behind the gate too. On the free clock, the
    // tree builder balanced its two registers against the gated tree with
    // ten buffers that toggled on after done.
    logic       search_clk;
    logic       settled;
    logic [1:0] reset_sync;
    logic       search_rst_n;

    sky130_fd_sc_hd__dlclkp_1 search_clock_gate (
        .CLK  (clk),
        .GATE (!settled),
        .GCLK (search_clk)
    );

    always_ff @(posedge search_clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign search_rst_n = reset_sync[1];

    // -----------------------------------------------------------------------
    // Search
    // -----------------------------------------------------------------------

    // Slot 0 lets the trim DAC and preamp settle after a code change. Slots
    // 1 to 3 count the latch results of the three strobes that follow it.
    // Step 0 starts at slot 1, because its codes and cal have held still
    // through reset and the two synchroniser cycles.
    logic [1:0]                slot;
    logic [3:0]                step;
    logic [CHANNELS-1:0]       vote;
    logic [CHANNELS-1:0]       first_vote;
    logic [CHANNELS-1:0]       second_vote;
    logic [CHANNELS-1:0]       majority;
    logic [CHANNELS-1:0][4:0]  code;
    logic                      finished;

    // The latches fire on the rising edge, and one near its null can resolve
    // late. The decisions are therefore registered on the falling edge, while
    // the SR latches hold, and the search reads only the registered votes.
    always_ff @(negedge search_clk or negedge search_rst_n)
        if (!search_rst_n) vote <= '0;
        else               vote <= decision;

    assign majority = (first_vote & second_vote) | (first_vote & vote) |
                      (second_vote & vote);

    always_ff @(posedge search_clk or negedge search_rst_n) begin
        if (!search_rst_n) begin
            slot        <= 2'd1;
            step        <= 4'd0;
            first_vote  <= '0;
            second_vote <= '0;
            code        <= {CHANNELS{START_CODE}};
            finished    <= 1'b0;
        end else if (!finished) begin
            slot <= slot + 2'd1;
            case (slot)
                2'd1: first_vote  <= vote;
                2'd2: second_vote <= vote;
                2'd3: begin
                    for (int i = 0; i < CHANNELS; i++)
                        if (active(i, step))
                            code[i] <= next_code(code[i], majority[i], step);
                    step <= step + 4'd1;
                    if (step == 4'(LAST_STEP))
                        finished <= 1'b1;
                end
                default: ;
            endcase
        end
    end

    // -----------------------------------------------------------------------
    // Settling after cal falls
    // -----------------------------------------------------------------------

    // The bias nodes kicked by the fall of cal need about 300 ns, so done
    // follows cal by a fixed count of cycles.
    logic [3:0] settle_count;

    always_ff @(posedge search_clk or negedge search_rst_n) begin
        if (!search_rst_n) begin
            settle_count <= 4'd0;
            settled      <= 1'b0;
        end else if (finished && !settled) begin
            if (settle_count == 4'(SETTLE_CYCLES - 1))
                settled <= 1'b1;
            else
                settle_count <= settle_count + 4'd1;
        end
    end

    // -----------------------------------------------------------------------
    // Outputs
    // -----------------------------------------------------------------------

    assign trim = code;
    assign done = settled;
    assign cal  = !finished;

endmodule
