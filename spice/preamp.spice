* ---------------------------------------------------------------------------
* preamp.spice    double-pair preamp with trim DAC
* ---------------------------------------------------------------------------

.subckt decflash_preamp VDD VSS VINP VINN REFP REFN CAL TRIM4 TRIM3 TRIM2 TRIM1
+ TRIM0 IBIAS OUTP OUTN

* loads
XRL1      VDD    OUTP   VSS  sky130_fd_pr__res_high_po w=0.35 l=6.2  $ 7.1 kOhm at tt, low so the drawn output wiring keeps 150 MHz
XRL2      VDD    OUTN   VSS  sky130_fd_pr__res_high_po w=0.35 l=6.2  $ matches XRL1

* input quad
XM1       OUTN   GP     TAIL1  VSS  sky130_fd_pr__nfet_01v8_lvt W=32 L=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9  $ moderate inversion, V* 0.10 V at 31 uA a device (half of XM6, tt, 27 C), 16 um2 for offset
XM2       OUTP   REFP   TAIL1  VSS  sky130_fd_pr__nfet_01v8_lvt W=32 L=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9  $ matches XM1
XM3       OUTP   GN     TAIL2  VSS  sky130_fd_pr__nfet_01v8_lvt W=32 L=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9  $ matches XM1
XM4       OUTN   REFN   TAIL2  VSS  sky130_fd_pr__nfet_01v8_lvt W=32 L=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9  $ matches XM1
* tails and local bias
* The diode's drain is held near a tail's drain voltage instead of at its
* own VGS. At ss, -40 C the kit's nfet carries about 11 % less at 0.1 V than
* at 0.6 V even at L = 2 um, and preamp 0's tail sits at 0.1 V.
XM5       DIODE  IBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8 W=18 L=1 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16  $ nine units, takes the 5 uA slice current
XM52      IBIAS  IBIAS  DIODE  VSS  sky130_fd_pr__nfet_01v8_lvt W=128 L=0.5 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9  $ LVT, its low VGS holds DIODE near 0.15 V
XM6       TAIL1  IBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8 W=234 L=1 nf=24 ad=33.93 as=36.76 pd=240.96 ps=261.04  $ 117 units, 62 uA, raised 1.3 times as the load fell 1.5 times, within power
XM7       TAIL2  IBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8 W=234 L=1 nf=24 ad=33.93 as=36.76 pd=240.96 ps=261.04  $ as XM6
* trim DAC sources
XM10      DAC0   IBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8 W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ one unit, 0.81 uA, range 26 mV at ss -40 C
XM11      DAC1   IBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8 W=6 L=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  $ two units
XM12      DAC2   IBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8 W=12 L=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74  $ four units
XM13      DAC3   IBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8 W=24 L=1 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9  $ eight units
XM14      DAC4   IBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8 W=48 L=1 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22  $ sixteen units
* trim DAC steering
XM20      OUTN   TRIM0  DAC0   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum switch, a set bit pulls OUTN down
XM21      OUTP   TB0    DAC0   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum switch
XM22      OUTN   TRIM1  DAC1   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum switch
XM23      OUTP   TB1    DAC1   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum switch
XM24      OUTN   TRIM2  DAC2   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum switch
XM25      OUTP   TB2    DAC2   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum switch
XM26      OUTN   TRIM3  DAC3   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ wider so the 5.4 uA bit keeps its drop small
XM27      OUTP   TB3    DAC3   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as XM26
XM28      OUTN   TRIM4  DAC4   VSS  sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ wider so the 10.9 uA bit keeps its drop small
XM29      OUTP   TB4    DAC4   VSS  sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ as XM28
* trim bit inverters
XM30      TB0    TRIM0  VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static after calibration
XM31      TB0    TRIM0  VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, static after calibration
XM32      TB1    TRIM1  VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XM30
XM33      TB1    TRIM1  VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as XM31
XM34      TB2    TRIM2  VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XM30
XM35      TB2    TRIM2  VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as XM31
XM36      TB3    TRIM3  VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XM30
XM37      TB3    TRIM3  VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as XM31
XM38      TB4    TRIM4  VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XM30
XM39      TB4    TRIM4  VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as XM31
* calibration switches
XM40      CALB   CAL    VSS    VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the 40 um of switch gate on CALB
XM41      CALB   CAL    VDD    VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XM40
XM42      VINP   CALB   GP     VSS  sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ LVT, so it conducts at 0.9 V at ss, 1.7 V, -40 C
XM43      VINP   CAL    GP     VDD  sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74  $ LVT at its shortest L, carries 0.9 to 1.1 V with XM42
XM44      REFP   CAL    GP     VSS  sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ LVT, settles GP to REFP in half a cycle at ss, -40 C
XM45      REFP   CALB   GP     VDD  sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XM44
XM46      VINN   CALB   GN     VSS  sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ as XM42
XM47      VINN   CAL    GN     VDD  sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74  $ as XM43
XM48      REFN   CAL    GN     VSS  sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XM44
XM49      REFN   CALB   GN     VDD  sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XM45
* calibration half step
* The search ends on the code just below the null. This half unit sits on
* OUTP during CAL and on OUTN after it, which moves the threshold by half a
* code when CAL falls, so the trimmed threshold rounds instead of truncating.
XM15      DACH   IBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8 W=1.5 L=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ half unit
XM50      OUTP   CAL    DACH   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum switch
XM51      OUTN   CALB   DACH   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum switch

.ends decflash_preamp
