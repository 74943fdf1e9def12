* two latches of a slice, cut down for the link latch tests
.subckt decflash_test VDD VSS tp1 tn1 tp2 CLK Q1 OUTP
X1 xl1_xp tp1 xl1_tail VSS sky130_fd_pr__nfet_01v8 ad=0.986 pd=7.38 as=0.986 ps=7.38 w=3.4 l=0.3 nf=1
X2 xl1_xn tn1 xl1_tail VSS sky130_fd_pr__nfet_01v8 ad=0.986 pd=7.38 as=0.986 ps=7.38 w=3.4 l=0.3 nf=1
X3 Q1 xl1_qb VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15 nf=1
X4 xl2_xp tp2 xl2_tail VSS sky130_fd_pr__nfet_01v8 ad=0.986 pd=7.38 as=0.986 ps=7.38 w=3.4 l=0.3 nf=1
X5 tp1 OUTP VSS sky130_fd_pr__res_high_po_0p35 l=5.63
Cw0 xl1_xp tp1 1.5e-16
Cw1 xl1_xn OUTP 2e-16
Cw2 tp1 OUTP 9e-16
Cw3 xl1_qb xl2_xp 3e-17
Cw4 xl1_xp VSS 4e-16
.ends decflash_test
