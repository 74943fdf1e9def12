* ----------------------------------------------------------------------------
* latch.spice    StrongARM comparator latch with SR output
* ----------------------------------------------------------------------------

.subckt decflash_latch VDD VSS INP INN CLK Q

* ----------------------------------------------------------------------------
* Local clock
* ----------------------------------------------------------------------------
* first inverter small to keep the load on the shared clock buffer low
XM1  clkb CLK  VSS  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2  clkb CLK  VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* second inverter drives the tail and four precharge gates, rise under 100 ps at ss
XM3  clki clkb VSS  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5  nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58
XM4  clki clkb VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Comparator core
* ----------------------------------------------------------------------------
* tail kept narrow, so the source step kicking both inputs stays slow enough
* for a 15 kOhm tap to follow; wider tails flip small decisions at ff and 1.5 V
XM5  tail clki VSS  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.7  nf=1 ad=0.203  as=0.203  pd=1.98 ps=1.98

* input pair, 1 um2 each for the 7 mV offset budget, short L for speed at ss -40 C
XM6  xp   INP  tail VSS sky130_fd_pr__nfet_01v8 L=0.3  W=3.4  nf=1 ad=0.986  as=0.986  pd=7.38 ps=7.38
XM7  xn   INN  tail VSS sky130_fd_pr__nfet_01v8 L=0.3  W=3.4  nf=1 ad=0.986  as=0.986  pd=7.38 ps=7.38

* cross-coupled NMOS, widened to cut their share of the offset
XM8  outn outp xp   VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5  nf=1 ad=0.435  as=0.435  pd=3.58 ps=3.58
XM9  outp outn xn   VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5  nf=1 ad=0.435  as=0.435  pd=3.58 ps=3.58

* cross-coupled PMOS
XM10 outn outp VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XM11 outp outn VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58

* precharge on outputs and inner nodes; minimum width, with L raised to 0.25
* because the output pair mismatch otherwise adds about 1.2 mV of offset
XM12 outn clki VDD  VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM13 outp clki VDD  VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM14 xp   clki VDD  VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM15 xn   clki VDD  VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* NAND SR latch
* ----------------------------------------------------------------------------
* The comparator outputs drive the NMOS next to VSS. In that position the gate
* load seen by outn and outp does not depend on the held state, which removes
* the few millivolts of hysteresis seen with the outputs on the upper NMOS.
* PMOS at minimum width for the same reason; Q still settles in 0.4 ns at ss
* into an inv_1, 10 fF and one more gate.
XM16 Q    outn VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM17 Q    qb   VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM18 Q    qb   sq   VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM19 sq   outn VSS  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM20 qb   outp VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM21 qb   Q    VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM22 qb   Q    sqb  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM23 sqb  outp VSS  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends decflash_latch
