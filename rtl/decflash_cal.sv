// ---------------------------------------------------------------------------
// decflash_cal.sv    preamp offset trim search after reset
// ---------------------------------------------------------------------------

module decflash_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [8:0]  decision,
    output logic        cal,
    output logic [44:0] trim,
    output logic        done
);

    localparam int CHANNELS  = 9;
    localparam int LAST_STEP = 5;

    // The search starts at mid-scale and moves 6, 4, 4, 2 and 1 codes, then
    // keeps the code or drops it by one. Symmetric moves alone keep the code
    // parity, so the last step is what makes every code reachable. The short
    // first move and the repeated 4 let the later moves recover from a wrong
    // first decision up to six codes from the start, while the moves still
    // reach nulls from -1 to 32.
    localparam logic [4:0] START_CODE = 5'd16;

    function automatic logic [5:0] move_size(input logic [2:0] step);
        case (step)
            3'd0:    move_size = 6'd6;
            3'd1:    move_size = 6'd4;
            3'd2:    move_size = 6'd4;
            3'd3:    move_size = 6'd2;
            default: move_size = 6'd1;
        endcase
    endfunction

    // Decision 1 means the preamp output is positive, so the code is too high.
    function automatic logic [4:0] next_code(input logic [4:0] code,
                                             input logic       high,
                                             input logic [2:0] step);
        logic [5:0] size;
        logic [5:0] raised;
        size   = (step == 3'(LAST_STEP)) ? 6'd0 : move_size(step);
        raised = {1'b0, code} + size;
        if (step == 3'(LAST_STEP) && high)
            next_code = (code == 5'd0) ? 5'd0 : code - 5'd1;
        else if (high)
            next_code = ({1'b0, code} > size) ? 5'(code - size[4:0]) : 5'd0;
        else
            next_code = (raised > 6'd31) ? 5'd31 : raised[4:0];
    endfunction

    // -----------------------------------------------------------------------
    // Reset synchroniser
    // -----------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       search_rst_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign search_rst_n = reset_sync[1];

    // -----------------------------------------------------------------------
    // Search
    // -----------------------------------------------------------------------

    // Slot 0 lets the trim DAC and preamp settle after a code change. Slots
    // 1 to 3 count the latch results of the three strobes that follow it.
    logic [1:0]                slot;
    logic [2:0]                step;
    logic [CHANNELS-1:0]       vote;
    logic [CHANNELS-1:0]       first_vote;
    logic [CHANNELS-1:0]       second_vote;
    logic [CHANNELS-1:0]       majority;
    logic [CHANNELS-1:0][4:0]  code;
    logic                      finished;

    // The latches fire on the rising edge, and one near its null can resolve
    // late. The decisions are therefore registered on the falling edge, while
    // the SR latches hold, and the search reads only the registered votes.
    always_ff @(negedge clk or negedge search_rst_n)
        if (!search_rst_n) vote <= '0;
        else               vote <= decision;

    assign majority = (first_vote & second_vote) | (first_vote & vote) |
                      (second_vote & vote);

    always_ff @(posedge clk or negedge search_rst_n) begin
        if (!search_rst_n) begin
            slot        <= 2'd0;
            step        <= 3'd0;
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
                        code[i] <= next_code(code[i], majority[i], step);
                    step <= step + 3'd1;
                    if (step == 3'(LAST_STEP))
                        finished <= 1'b1;
                end
                default: ;
            endcase
        end
    end

    // -----------------------------------------------------------------------
    // Outputs
    // -----------------------------------------------------------------------

    assign trim = code;
    assign done = finished;
    assign cal  = !finished;

endmodule
