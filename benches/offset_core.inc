* ---------------------------------------------------------------------------
* offset_core.inc    the whole converter core for the offset bench
* ---------------------------------------------------------------------------

* Every node sees the converter's own string, end link, ladder and bias, so
* no truncation of the network moves a threshold. Each slice's node latch
* comes out as Q<slice>0: RANGE_LO, every fourth THERM bit and RANGE_HI.

* ---------------------------------------------------------------------------
* Trim bits, reset code 16
* ---------------------------------------------------------------------------
VTRIM04   TRIM04   0    {vdd}
VTRIM03   TRIM03   0    0
VTRIM02   TRIM02   0    0
VTRIM01   TRIM01   0    0
VTRIM00   TRIM00   0    0
VTRIM14   TRIM14   0    {vdd}
VTRIM13   TRIM13   0    0
VTRIM12   TRIM12   0    0
VTRIM11   TRIM11   0    0
VTRIM10   TRIM10   0    0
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
VTRIM74   TRIM74   0    {vdd}
VTRIM73   TRIM73   0    0
VTRIM72   TRIM72   0    0
VTRIM71   TRIM71   0    0
VTRIM70   TRIM70   0    0
VTRIM84   TRIM84   0    {vdd}
VTRIM83   TRIM83   0    0
VTRIM82   TRIM82   0    0
VTRIM81   TRIM81   0    0
VTRIM80   TRIM80   0    0

* ---------------------------------------------------------------------------
* Converter core
* ---------------------------------------------------------------------------
XCORE     VDD VSS VINP VINN VREFP VREFN IBIAS CLK CAL
+ TRIM84 TRIM83 TRIM82 TRIM81 TRIM80 TRIM74 TRIM73 TRIM72 TRIM71 TRIM70 TRIM64 TRIM63 TRIM62 TRIM61 TRIM60
+ TRIM54 TRIM53 TRIM52 TRIM51 TRIM50 TRIM44 TRIM43 TRIM42 TRIM41 TRIM40 TRIM34 TRIM33 TRIM32 TRIM31 TRIM30
+ TRIM24 TRIM23 TRIM22 TRIM21 TRIM20 TRIM14 TRIM13 TRIM12 TRIM11 TRIM10 TRIM04 TRIM03 TRIM02 TRIM01 TRIM00
+ Q73 Q72 Q71 Q70 Q63 Q62 Q61 Q60 Q53 Q52 Q51 Q50 Q43 Q42 Q41 Q40
+ Q33 Q32 Q31 Q30 Q23 Q22 Q21 Q20 Q13 Q12 Q11 Q10 Q03 Q02 Q01 Q00 Q80 decflash_core

* ---------------------------------------------------------------------------
* Latch output loads
* ---------------------------------------------------------------------------
XLD00     Q00    VSS    VSS    VDD    VDD    QB00   sky130_fd_sc_hd__inv_1
CLD00     Q00    0      10f
XLD01     Q01    VSS    VSS    VDD    VDD    QB01   sky130_fd_sc_hd__inv_1
CLD01     Q01    0      10f
XLD02     Q02    VSS    VSS    VDD    VDD    QB02   sky130_fd_sc_hd__inv_1
CLD02     Q02    0      10f
XLD03     Q03    VSS    VSS    VDD    VDD    QB03   sky130_fd_sc_hd__inv_1
CLD03     Q03    0      10f
XLD10     Q10    VSS    VSS    VDD    VDD    QB10   sky130_fd_sc_hd__inv_1
CLD10     Q10    0      10f
XLD11     Q11    VSS    VSS    VDD    VDD    QB11   sky130_fd_sc_hd__inv_1
CLD11     Q11    0      10f
XLD12     Q12    VSS    VSS    VDD    VDD    QB12   sky130_fd_sc_hd__inv_1
CLD12     Q12    0      10f
XLD13     Q13    VSS    VSS    VDD    VDD    QB13   sky130_fd_sc_hd__inv_1
CLD13     Q13    0      10f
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
XLD70     Q70    VSS    VSS    VDD    VDD    QB70   sky130_fd_sc_hd__inv_1
CLD70     Q70    0      10f
XLD71     Q71    VSS    VSS    VDD    VDD    QB71   sky130_fd_sc_hd__inv_1
CLD71     Q71    0      10f
XLD72     Q72    VSS    VSS    VDD    VDD    QB72   sky130_fd_sc_hd__inv_1
CLD72     Q72    0      10f
XLD73     Q73    VSS    VSS    VDD    VDD    QB73   sky130_fd_sc_hd__inv_1
CLD73     Q73    0      10f
XLD80     Q80    VSS    VSS    VDD    VDD    QB80   sky130_fd_sc_hd__inv_1
CLD80     Q80    0      10f
