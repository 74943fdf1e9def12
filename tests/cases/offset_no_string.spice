* every cell of the offset deck but decflash_string, as resistors
.subckt decflash_slice VDD VSS VINP VINN REFP REFN CAL TRIM4 TRIM3 TRIM2 TRIM1
+ TRIM0 IBIAS CLK NEXTP NEXTN OUTP OUTN Q3 Q2 Q1 Q0
R1 OUTP VSS 1k
R2 OUTN VSS 1k
.ends decflash_slice
.subckt decflash_ladder VREFP VREFN T1 T2 T3 T4 T5 T6 T7 VSS
R1 VREFP VREFN 8k
.ends decflash_ladder
.subckt decflash_bias VDD VSS IBIAS I0 I1 I2 I3 I4 I5 I6 I7 I8
R1 IBIAS VSS 10k
.ends decflash_bias
.subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X
R1 A X 1k
.ends sky130_fd_sc_hd__clkbuf_4
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
R1 A Y 1k
.ends sky130_fd_sc_hd__inv_1
