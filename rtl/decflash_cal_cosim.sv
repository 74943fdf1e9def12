// ---------------------------------------------------------------------------
// decflash_cal_cosim.sv    decflash_cal with vector ports for d_cosim
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

// The d_cosim shim maps nodes to ports in the order of the Verilated header,
// which sorts ports by C type width and only then by declaration. It also
// builds its bit masks from a 32-bit int, so a port wider than 31 bits
// reads the wrong bits. The outputs are therefore split in two: out_high
// (16 bits, a 16-bit C type) is listed before out_low (31 bits, a 32-bit C
// type). Together they keep the node order done, cal, trim[44] .. trim[0].
module decflash_cal_cosim (
    input  logic [10:0] in_vec,
    output logic [15:0] out_high,
    output logic [30:0] out_low
);

    logic        cal;
    logic        done;
    logic [44:0] trim;

    decflash_cal cal_logic (
        .clk      (in_vec[9]),
        .rst_n    (in_vec[10]),
        .decision (in_vec[8:0]),
        .cal      (cal),
        .trim     (trim),
        .done     (done)
    );

    assign out_high = {done, cal, trim[44:31]};
    assign out_low  = trim[30:0];

endmodule
