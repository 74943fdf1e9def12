* ---------------------------------------------------------------------------
* bias.spice    mirror tree, one 5 uA current per slice
* ---------------------------------------------------------------------------

.subckt decflash_bias VDD VSS IBIAS I0 I1 I2 I3 I4 I5 I6 I7 I8

* input diode and return leg
XM1       IBIAS  IBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ 10 uA, long for matching
XM2       PDIODE IBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ 1:1 with XM1
XM3       PDIODE PDIODE VDD    VDD  sky130_fd_pr__pfet_01v8 W=8 L=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ 10 uA into the distribution diode

* slice currents
* The slices' own NMOS diodes sink these, so the tree ends in PMOS sources.
XM10      I0     PDIODE VDD    VDD  sky130_fd_pr__pfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ half of XM3, 5 uA
XM11      I1     PDIODE VDD    VDD  sky130_fd_pr__pfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ as XM10
XM12      I2     PDIODE VDD    VDD  sky130_fd_pr__pfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ as XM10
XM13      I3     PDIODE VDD    VDD  sky130_fd_pr__pfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ as XM10
XM14      I4     PDIODE VDD    VDD  sky130_fd_pr__pfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ as XM10
XM15      I5     PDIODE VDD    VDD  sky130_fd_pr__pfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ as XM10
XM16      I6     PDIODE VDD    VDD  sky130_fd_pr__pfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ as XM10
XM17      I7     PDIODE VDD    VDD  sky130_fd_pr__pfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ as XM10
XM18      I8     PDIODE VDD    VDD  sky130_fd_pr__pfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ as XM10

* estimated wiring
CW1       PDIODE VSS    20f
CW2       IBIAS  VSS    10f

.ends decflash_bias
