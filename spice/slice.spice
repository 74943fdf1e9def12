* ---------------------------------------------------------------------------
* slice.spice    preamp, string and four latches
* ---------------------------------------------------------------------------

.subckt decflash_slice VDD VSS VINP VINN REFP REFN CAL TRIM4 TRIM3 TRIM2 TRIM1
+ TRIM0 IBIAS CLK NEXTP NEXTN OUTP OUTN Q3 Q2 Q1 Q0

XPRE      VDD VSS VINP VINN REFP REFN CAL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IBIAS
+ OUTP OUTN decflash_preamp
XSTR      OUTP OUTN NEXTP NEXTN TP1 TP2 TP3 TN1 TN2 TN3 VSS decflash_string

* latches, node first
XL0       VDD VSS OUTP OUTN CLK Q0 decflash_latch
XL1       VDD VSS TP1  TN1  CLK Q1 decflash_latch
XL2       VDD VSS TP2  TN2  CLK Q2 decflash_latch
XL3       VDD VSS TP3  TN3  CLK Q3 decflash_latch

.ends decflash_slice
