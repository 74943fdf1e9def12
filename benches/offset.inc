* ---------------------------------------------------------------------------
* offset.inc    slices 2 to 6 on the ladder, with sources
* ---------------------------------------------------------------------------

* The network is symmetric about node 4: two preamps on each side, joined by
* their strings. Slice 6's string ends open and carries no current, so node
* 6, like node 2, has one string to its inner neighbour.

* A node latch must resolve about 0.2 mV at its input against nodes near
* 1.2 V. At ngspice's default reltol of 1e-3 the node latches' decisions near
* a null changed from strobe to strobe with nothing else changed; at 1e-4
* the thresholds agree with those at 1e-5.
.options reltol=1e-4

* ---------------------------------------------------------------------------
* Supplies, references and bias
* ---------------------------------------------------------------------------
VDD       VDD    0      {vdd}
VSS       VSS    0      0
VREFP     REFPS  0      {vrefp}
VREFN     REFNS  0      {vrefn}
RREFP     REFPS  VREFP  10
RREFN     REFNS  VREFN  10
CREFP     VREFP  0      10p
CREFN     VREFN  0      10p
IBIAS     0      IBIAS  {ibias}
RIBIAS    IBIAS  0      100meg

* ---------------------------------------------------------------------------
* Input, 100 Ohm a side
* ---------------------------------------------------------------------------
* The search moves both sides about vcm with alter.
VINP      INPS   0      {vcm}
VINN      INNS   0      {vcm}
RINP      INPS   VINP   100
RINN      INNS   VINN   100

* ---------------------------------------------------------------------------
* Clock through a kit buffer
* ---------------------------------------------------------------------------
* rising edges at 10 ns + 20 ns k
VCLK      CLKS   0      PULSE(0 {vdd} 9.9n 100p 100p 9.9n 20n)
XCLK      CLKS   VSS    VSS    VDD    VDD    CLK    sky130_fd_sc_hd__clkbuf_4

* ---------------------------------------------------------------------------
* Calibration and trim bits, reset code 16
* ---------------------------------------------------------------------------
VCAL      CAL      0    0
VTRIM24   TRIM24   0    {vdd}
VTRIM23   TRIM23   0    0
VTRIM22   TRIM22   0    0
VTRIM21   TRIM21   0    0
VTRIM20   TRIM20   0    0
VTRIM34   TRIM34   0    {vdd}
VTRIM33   TRIM33   0    0
VTRIM32   TRIM32   0    0
VTRIM31   TRIM31   0    0
VTRIM30   TRIM30   0    0
VTRIM44   TRIM44   0    {vdd}
VTRIM43   TRIM43   0    0
VTRIM42   TRIM42   0    0
VTRIM41   TRIM41   0    0
VTRIM40   TRIM40   0    0
VTRIM54   TRIM54   0    {vdd}
VTRIM53   TRIM53   0    0
VTRIM52   TRIM52   0    0
VTRIM51   TRIM51   0    0
VTRIM50   TRIM50   0    0
VTRIM64   TRIM64   0    {vdd}
VTRIM63   TRIM63   0    0
VTRIM62   TRIM62   0    0
VTRIM61   TRIM61   0    0
VTRIM60   TRIM60   0    0

* ---------------------------------------------------------------------------
* Ladder, bias and slices
* ---------------------------------------------------------------------------
XLAD      VREFP VREFN T1 T2 T3 T4 T5 T6 T7 VSS decflash_ladder
XBIAS     VDD VSS IBIAS I0 I1 I2 I3 I4 I5 I6 I7 I8 decflash_bias

XS2       VDD VSS VINP VINN T2 T6 CAL TRIM24 TRIM23 TRIM22 TRIM21 TRIM20 I2 CLK
+ OUTP3 OUTN3 OUTP2 OUTN2 Q23 Q22 Q21 Q20 decflash_slice
XS3       VDD VSS VINP VINN T3 T5 CAL TRIM34 TRIM33 TRIM32 TRIM31 TRIM30 I3 CLK
+ OUTP4 OUTN4 OUTP3 OUTN3 Q33 Q32 Q31 Q30 decflash_slice
XS4       VDD VSS VINP VINN T4 T4 CAL TRIM44 TRIM43 TRIM42 TRIM41 TRIM40 I4 CLK
+ OUTP5 OUTN5 OUTP4 OUTN4 Q43 Q42 Q41 Q40 decflash_slice
XS5       VDD VSS VINP VINN T5 T3 CAL TRIM54 TRIM53 TRIM52 TRIM51 TRIM50 I5 CLK
+ OUTP6 OUTN6 OUTP5 OUTN5 Q53 Q52 Q51 Q50 decflash_slice
XS6       VDD VSS VINP VINN T6 T2 CAL TRIM64 TRIM63 TRIM62 TRIM61 TRIM60 I6 CLK
+ ENDP6 ENDN6 OUTP6 OUTN6 Q63 Q62 Q61 Q60 decflash_slice

* ---------------------------------------------------------------------------
* Latch output loads
* ---------------------------------------------------------------------------
XLD20     Q20    VSS    VSS    VDD    VDD    QB20   sky130_fd_sc_hd__inv_1
CLD20     Q20    0      10f
XLD21     Q21    VSS    VSS    VDD    VDD    QB21   sky130_fd_sc_hd__inv_1
CLD21     Q21    0      10f
XLD22     Q22    VSS    VSS    VDD    VDD    QB22   sky130_fd_sc_hd__inv_1
CLD22     Q22    0      10f
XLD23     Q23    VSS    VSS    VDD    VDD    QB23   sky130_fd_sc_hd__inv_1
CLD23     Q23    0      10f
XLD30     Q30    VSS    VSS    VDD    VDD    QB30   sky130_fd_sc_hd__inv_1
CLD30     Q30    0      10f
XLD31     Q31    VSS    VSS    VDD    VDD    QB31   sky130_fd_sc_hd__inv_1
CLD31     Q31    0      10f
XLD32     Q32    VSS    VSS    VDD    VDD    QB32   sky130_fd_sc_hd__inv_1
CLD32     Q32    0      10f
XLD33     Q33    VSS    VSS    VDD    VDD    QB33   sky130_fd_sc_hd__inv_1
CLD33     Q33    0      10f
XLD40     Q40    VSS    VSS    VDD    VDD    QB40   sky130_fd_sc_hd__inv_1
CLD40     Q40    0      10f
XLD41     Q41    VSS    VSS    VDD    VDD    QB41   sky130_fd_sc_hd__inv_1
CLD41     Q41    0      10f
XLD42     Q42    VSS    VSS    VDD    VDD    QB42   sky130_fd_sc_hd__inv_1
CLD42     Q42    0      10f
XLD43     Q43    VSS    VSS    VDD    VDD    QB43   sky130_fd_sc_hd__inv_1
CLD43     Q43    0      10f
XLD50     Q50    VSS    VSS    VDD    VDD    QB50   sky130_fd_sc_hd__inv_1
CLD50     Q50    0      10f
XLD51     Q51    VSS    VSS    VDD    VDD    QB51   sky130_fd_sc_hd__inv_1
CLD51     Q51    0      10f
XLD52     Q52    VSS    VSS    VDD    VDD    QB52   sky130_fd_sc_hd__inv_1
CLD52     Q52    0      10f
XLD53     Q53    VSS    VSS    VDD    VDD    QB53   sky130_fd_sc_hd__inv_1
CLD53     Q53    0      10f
XLD60     Q60    VSS    VSS    VDD    VDD    QB60   sky130_fd_sc_hd__inv_1
CLD60     Q60    0      10f
XLD61     Q61    VSS    VSS    VDD    VDD    QB61   sky130_fd_sc_hd__inv_1
CLD61     Q61    0      10f
XLD62     Q62    VSS    VSS    VDD    VDD    QB62   sky130_fd_sc_hd__inv_1
CLD62     Q62    0      10f
XLD63     Q63    VSS    VSS    VDD    VDD    QB63   sky130_fd_sc_hd__inv_1
CLD63     Q63    0      10f
