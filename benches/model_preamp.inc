* ---------------------------------------------------------------------------
* model_preamp.inc    nine open preamps, ladder, bias and strings
* ---------------------------------------------------------------------------

* The preamps carry no string and no latch. Their outputs are open, which
* gives the open-circuit transfer curve that the model's network loads
* through each preamp's own output resistance.

* supplies and references
VDD       VDD    0      {vdd}
VSS       VSS    0      0
VREFP     REFPS  0      {vrefp}
VREFN     REFNS  0      {vrefn}
RREFP     REFPS  T8     10
RREFN     REFNS  T0     10
CREFP     T8     0      10p
CREFN     T0     0      10p
IBIAS     0      IBIAS  {ibias}
RIBIAS    IBIAS  0      100meg

* input, 100 Ohm a side, VINN mirrored about vcm
* The transfer curves come from a slow ramp up and down in a transient. A DC
* sweep of these preamps steps gmin at every point and took 40 times as long.
.param span=0.65 ramp=13u
VINPS     INPS   0      dc {vcm} pwl(0 {vcm-span/2} {ramp} {vcm+span/2} {2*ramp} {vcm-span/2})
EINN      INNS   0      vol='2*vcm-v(INPS)'
RINP      INPS   VINP   100
RINN      INNS   VINN   100

* calibration and trim code, the same on every preamp
VCAL      CAL    0      0
VTRIM4    TR4    0      {vdd}
VTRIM3    TR3    0      0
VTRIM2    TR2    0      0
VTRIM1    TR1    0      0
VTRIM0    TR0    0      0

* ladder and bias
XLAD      T8 T0 T1 T2 T3 T4 T5 T6 T7 VSS decflash_ladder
XBIAS     VDD VSS IBIAS I0 I1 I2 I3 I4 I5 I6 I7 I8 decflash_bias

* preamps, references as in the core
XP0       VDD VSS VINP VINN T0 T8 CAL TR4 TR3 TR2 TR1 TR0 I0 OUTP0 OUTN0 decflash_preamp
XP1       VDD VSS VINP VINN T1 T7 CAL TR4 TR3 TR2 TR1 TR0 I1 OUTP1 OUTN1 decflash_preamp
XP2       VDD VSS VINP VINN T2 T6 CAL TR4 TR3 TR2 TR1 TR0 I2 OUTP2 OUTN2 decflash_preamp
XP3       VDD VSS VINP VINN T3 T5 CAL TR4 TR3 TR2 TR1 TR0 I3 OUTP3 OUTN3 decflash_preamp
XP4       VDD VSS VINP VINN T4 T4 CAL TR4 TR3 TR2 TR1 TR0 I4 OUTP4 OUTN4 decflash_preamp
XP5       VDD VSS VINP VINN T5 T3 CAL TR4 TR3 TR2 TR1 TR0 I5 OUTP5 OUTN5 decflash_preamp
XP6       VDD VSS VINP VINN T6 T2 CAL TR4 TR3 TR2 TR1 TR0 I6 OUTP6 OUTN6 decflash_preamp
XP7       VDD VSS VINP VINN T7 T1 CAL TR4 TR3 TR2 TR1 TR0 I7 OUTP7 OUTN7 decflash_preamp
XP8       VDD VSS VINP VINN T8 T0 CAL TR4 TR3 TR2 TR1 TR0 I8 OUTP8 OUTN8 decflash_preamp

* output resistance test currents, off until the bench sets them
ITEST0    OUTP0  OUTN0  0
ITEST1    OUTP1  OUTN1  0
ITEST2    OUTP2  OUTN2  0
ITEST3    OUTP3  OUTN3  0
ITEST4    OUTP4  OUTN4  0
ITEST5    OUTP5  OUTN5  0
ITEST6    OUTP6  OUTN6  0
ITEST7    OUTP7  OUTN7  0
ITEST8    OUTP8  OUTN8  0

* strings, one per slice and the link string
* Each side is driven end to end through its own ammeter, taps open, near
* the preamps' output common mode.
VSTRA     SA     0      {vdd-0.2}
VSTRB     SB     0      {vdd-0.4}
VAP0      SA     AP0    0
VAN0      SA     AN0    0
XSTR0     AP0 AN0 SB SB TP01 TP02 TP03 TN01 TN02 TN03 VSS decflash_string
VAP1      SA     AP1    0
VAN1      SA     AN1    0
XSTR1     AP1 AN1 SB SB TP11 TP12 TP13 TN11 TN12 TN13 VSS decflash_string
VAP2      SA     AP2    0
VAN2      SA     AN2    0
XSTR2     AP2 AN2 SB SB TP21 TP22 TP23 TN21 TN22 TN23 VSS decflash_string
VAP3      SA     AP3    0
VAN3      SA     AN3    0
XSTR3     AP3 AN3 SB SB TP31 TP32 TP33 TN31 TN32 TN33 VSS decflash_string
VAP4      SA     AP4    0
VAN4      SA     AN4    0
XSTR4     AP4 AN4 SB SB TP41 TP42 TP43 TN41 TN42 TN43 VSS decflash_string
VAP5      SA     AP5    0
VAN5      SA     AN5    0
XSTR5     AP5 AN5 SB SB TP51 TP52 TP53 TN51 TN52 TN53 VSS decflash_string
VAP6      SA     AP6    0
VAN6      SA     AN6    0
XSTR6     AP6 AN6 SB SB TP61 TP62 TP63 TN61 TN62 TN63 VSS decflash_string
VAP7      SA     AP7    0
VAN7      SA     AN7    0
XSTR7     AP7 AN7 SB SB TP71 TP72 TP73 TN71 TN72 TN73 VSS decflash_string
VAP8      SA     AP8    0
VAN8      SA     AN8    0
XSTR8     AP8 AN8 SB SB TP81 TP82 TP83 TN81 TN82 TN83 VSS decflash_string
VAP9      SA     AP9    0
VAN9      SA     AN9    0
XSTR9     AP9 AN9 SB SB TP91 TP92 TP93 TN91 TN92 TN93 VSS decflash_string

* link segment: the bench copies the core's two lines here, with their
* ends on LINKAP, LINKBP, LINKAN and LINKBN
VLAP      SA     LINKAP 0
VLAN      SA     LINKAN 0
VLBP      LINKBP SB     0
VLBN      LINKBN SB     0
