* ---------------------------------------------------------------------------
* core.spice    nine slices, ladder, bias and end link
* ---------------------------------------------------------------------------

.subckt decflash_core VDD VSS VINP VINN VREFP VREFN IBIAS CLK CAL
+ TRIM44 TRIM43 TRIM42 TRIM41 TRIM40 TRIM39 TRIM38 TRIM37 TRIM36 TRIM35 TRIM34 TRIM33 TRIM32 TRIM31 TRIM30
+ TRIM29 TRIM28 TRIM27 TRIM26 TRIM25 TRIM24 TRIM23 TRIM22 TRIM21 TRIM20 TRIM19 TRIM18 TRIM17 TRIM16 TRIM15
+ TRIM14 TRIM13 TRIM12 TRIM11 TRIM10 TRIM9 TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ THERM30 THERM29 THERM28 THERM27 THERM26 THERM25 THERM24 THERM23 THERM22 THERM21 THERM20 THERM19 THERM18 THERM17 THERM16 THERM15
+ THERM14 THERM13 THERM12 THERM11 THERM10 THERM9 THERM8 THERM7 THERM6 THERM5 THERM4 THERM3 THERM2 THERM1 THERM0
+ RANGE_LO RANGE_HI

* references and bias
XLAD      VREFP VREFN T1 T2 T3 T4 T5 T6 T7 VSS decflash_ladder
XBIAS     VDD VSS IBIAS I0 I1 I2 I3 I4 I5 I6 I7 I8 decflash_bias

* slices
* Slice i compares with T(i) against T(8-i), so it crosses zero at (4i-16) LSB.
XS0       VDD VSS VINP VINN VREFN VREFP CAL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 I0 CLKI
+ OUTP1 OUTN1 OUTP0 OUTN0 THERM2 THERM1 THERM0 RANGE_LO decflash_slice
XS1       VDD VSS VINP VINN T1 T7 CAL TRIM9 TRIM8 TRIM7 TRIM6 TRIM5 I1 CLKI
+ OUTP2 OUTN2 OUTP1 OUTN1 THERM6 THERM5 THERM4 THERM3 decflash_slice
XS2       VDD VSS VINP VINN T2 T6 CAL TRIM14 TRIM13 TRIM12 TRIM11 TRIM10 I2 CLKI
+ OUTP3 OUTN3 OUTP2 OUTN2 THERM10 THERM9 THERM8 THERM7 decflash_slice
XS3       VDD VSS VINP VINN T3 T5 CAL TRIM19 TRIM18 TRIM17 TRIM16 TRIM15 I3 CLKI
+ OUTP4 OUTN4 OUTP3 OUTN3 THERM14 THERM13 THERM12 THERM11 decflash_slice
XS4       VDD VSS VINP VINN T4 T4 CAL TRIM24 TRIM23 TRIM22 TRIM21 TRIM20 I4 CLKI
+ OUTP5 OUTN5 OUTP4 OUTN4 THERM18 THERM17 THERM16 THERM15 decflash_slice
XS5       VDD VSS VINP VINN T5 T3 CAL TRIM29 TRIM28 TRIM27 TRIM26 TRIM25 I5 CLKI
+ OUTP6 OUTN6 OUTP5 OUTN5 THERM22 THERM21 THERM20 THERM19 decflash_slice
XS6       VDD VSS VINP VINN T6 T2 CAL TRIM34 TRIM33 TRIM32 TRIM31 TRIM30 I6 CLKI
+ OUTP7 OUTN7 OUTP6 OUTN6 THERM26 THERM25 THERM24 THERM23 decflash_slice
XS7       VDD VSS VINP VINN T7 T1 CAL TRIM39 TRIM38 TRIM37 TRIM36 TRIM35 I7 CLKI
+ OUTP8 OUTN8 OUTP7 OUTN7 THERM30 THERM29 THERM28 THERM27 decflash_slice
XS8       VDD VSS VINP VINN VREFP VREFN CAL TRIM44 TRIM43 TRIM42 TRIM41 TRIM40 I8 CLKI
+ LINKP LINKN OUTP8 OUTN8 DUMMY3 DUMMY2 DUMMY1 RANGE_HI decflash_slice

* end link
* Preamp 8 drives preamp 0 through its own string, a 4.0 kOhm segment a
* side and a string of its own, so each end node sees a neighbour beyond it
* as the inner nodes do. At zero input in calibration the link carries no
* current. The far preamp is saturated at an end threshold while an inner
* neighbour is not, so the end thresholds move outward at ff, 85 C and
* inward at ss, -40 C; the segment sets where that spread is centred.
* The segment crosses over, so the link string and its dummies sit in
* preamp 0's polarity as slice 8's string sits in preamp 8's. The drawn
* latch is not mirror-symmetric, and with the cross at preamp 0's end the
* dummies' kickback reached the two end nodes with opposite signs (design
* notes, 1.24).
XRLP      LINKP  LINKXN VSS  sky130_fd_pr__res_high_po w=0.35 l=3.0   $ 4.0 kOhm, end pull centred at tt
XRLN      LINKN  LINKXP VSS  sky130_fd_pr__res_high_po w=0.35 l=3.0   $ as XRLP
XLINK     LINKXP LINKXN OUTP0 OUTN0 LTP1 LTP2 LTP3 LTN1 LTN2 LTN3 VSS decflash_string

* link dummies
* Node 0 gets kickback from latches on both sides, as every other node
* does. The link is not drawn, so its latches carry the drawn tap latches'
* devices and inner wiring, read from the slice's extraction.
XLD       VDD VSS LTP1 LTP2 LTP3 LTN1 LTN2 LTN3 CLKI LQ1 LQ2 LQ3 decflash_link_latches

* clock buffer
* CLK enters one kit clock buffer on VDD, so the pin presents one cell's
* input and the charge into the latches' clock is in the macro's VDD
* current. CLKI carries the 36 tap latches, the link's 3 dummies, the nine
* slices' drawn clock wiring and the trunk between them. The buffer is
* placed at slice 4, mid-trunk, so that the end slices lag it alike. It is
* the last instance of the core: the kit draws mismatch device by device in
* netlist order from one seed, and every device ahead of it keeps its draw.
XCKB      CLK    VSS VSS VDD VDD CLKI sky130_fd_sc_hd__clkbuf_16  $ pin driven by a clkbuf_8, lumped 0.55 pF: 10 to 90 % rise 0.47/0.86/0.33 ns (tt/ss -40 C 1.7 V/ff 85 C 1.9 V), nearest the 1.1 ns at ss that the latches were timed with; clkbuf_8 gave 1.70 ns at ss and passes its Liberty maximum load at -40 C below 1.76 V
CCKT      CLKI   VSS 100f    $ trunk estimate: nine 84 um slices, 0.76 mm of metal at about 0.12 fF/um with fringe and neighbours, not drawn

.ends decflash_core
