* decflash_test, extracted by Magic
.subckt decflash_test A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=2 l=0.5
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.25 pd=1.5 as=0.75 ps=4.5 w=2 l=0.5
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=2 l=1
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=7.58 as=177.3 ps=1.28806k w=3.5 l=1
X4 A B VSS sky130_fd_pr__res_high_po_0p35 l=6.2
X5 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 l=6.2
X6 A G B VSS sky130_fd_pr__nfet_01v8
+ ad=0.5 pd=3 as=1 ps=6 w=2 l=0.5
Cw0 A B 5.5e-15
Cw1 A VSS 1e-16
.ends decflash_test
