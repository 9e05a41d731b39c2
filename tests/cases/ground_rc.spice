* resistance netlist in the layout of Magic's ext2spice with extresist, written by hand
.subckt core_flat s1 s2 vss1 vss2
X1 s1 vss1.t1 vss1 sky130_fd_pr__res_high_po w=30.16 l=0.51
X2 vss1.t2 s1 vss1 sky130_fd_pr__res_high_po w=30.16 l=0.51
X3 s2 vss2.t1 vss1 sky130_fd_pr__res_high_po w=30.16 l=0.51
X4 rep1 rep1 rsrc1 vss1 sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=6 l=0.15
X5 rsrc1 vss1.t3 vss1 sky130_fd_pr__res_high_po w=3.02 l=0.51
X6 rep2 rep2 rsrc2 vss1 sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=8 l=0.15
X7 vss1.t4 rsrc2 vss1 sky130_fd_pr__res_high_po w=4.53 l=0.51
X8 ld1 g1 s1 vss1 sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=120 l=0.15
X9 iref iref vss1 vss1 sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=40 l=1
X10 rfin g1 sky130_fd_pr__cap_mim_m3_1 l=27 w=27
X11 s1 s1 s1 vss1 sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=2 l=0.15
R11 vss1.t1 vss1.h1 0.5
R12 vss1.h2 vss1.t2 0.5
R13 vss2.t1 vss2.h1 0.5
R14 vss1.t3 vss1.h3 0.5
R15 vss1.t4 vss1.h4 0.5
R1 vss1.h1 vss1.n1 0.2
R2 vss1.h2 vss1.n1 0.3
R3 vss1.n1 vss1 0.1
R4 vss1 vss1.n1 0.1
R5 vss2.h1 vss2 0.4
R6 vss1.h3 vss1 1.2
R7 vss1.h4 vss1.n1 0.5
R8 s1.t0 s1 0.01
C1 vss1 vss2 1f
.ends
