* source nets in the layout of Magic's ext2spice with extresist, written by hand
.subckt core_flat s1 s2 vss1 vss2
X1 ld1 g1 s1.t1 vss1 sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X2 s1.t2 g1 ld1 vss1 sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X3 s1.t6 s1.t7 s1.t6 vss1 sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0 ps=0 w=2 l=0.15
X4 ld1 s1.t8 s1.t9 vss1 sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X5 s1.t4 vss1.t1 vss1 sky130_fd_pr__res_high_po w=30.16 l=0.51
X6 vss1.t2 s1.t5 vss1 sky130_fd_pr__res_high_po w=30.16 l=0.51
X7 s2.t1 g2 casc vss1 sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X8 casc g2 s2.t2 vss1 sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X9 s2.t3 vss2.t1 vss1 sky130_fd_pr__res_high_po w=30.16 l=0.51
X10 rep1 rep1 rsrc1.t1 vss1 sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X11 rsrc1.t2 vss1.t3 vss1 sky130_fd_pr__res_high_po w=3.02 l=0.51
X12 rep2 rep2 rsrc2.t1 vss1 sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X13 rep2 rep2 rsrc2.t2 vss1 sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X14 vss1.t4 rsrc2.t3 vss1 sky130_fd_pr__res_high_po w=4.53 l=0.51
X15 iref iref vss1 vss1 sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=40 l=1
R1 s1.t1 s1.n1 9.9
R2 s1.t2 s1.n2 9.9
R3 s1.n1 s1.n3 2.0
R4 s1.n2 s1.n3 2.0
R5 s1.n3 s1.n4 0.1
R6 s1.t4 s1.h1 0.5
R7 s1.t5 s1.h2 0.5
R8 s1.h1 s1.n4 0.2
R9 s1.h2 s1.n4 0.2
R10 s1.t6 s1.n6 9.9
R11 s1.t7 s1.n6 40.7
R12 s1.t8 s1.n2 630
R13 s1.t9 s1.n5 9.9
R14 s2.t1 s2.n1 9.9
R15 s2.t2 s2.n1 9.9
R16 s2.n1 s2.n2 3.0
R17 s2.t3 s2.h1 0.5
R18 s2.n2 s2.h1 0.4
R19 rsrc1.t1 rsrc1.n1 9.9
R20 rsrc1.n1 rsrc1.h1 5.0
R21 rsrc1.t2 rsrc1.h1 5.3
R22 rsrc2.t1 rsrc2.n1 9.9
R23 rsrc2.t2 rsrc2.n2 9.9
R24 rsrc2.n1 rsrc2.n3 4.0
R25 rsrc2.n2 rsrc2.n3 4.0
R26 rsrc2.n3 rsrc2.h1 1.0
R27 rsrc2.t3 rsrc2.h1 3.5
R28 vss1.t1 vss1.h1 0.5
R29 vss1.t2 vss1.h2 0.5
R30 vss1.h1 vss1 0.2
R31 vss1.h2 vss1 0.2
R32 vss1.t3 vss1.h3 5.3
R33 vss1.h3 vss1 0.3
R34 vss1.t4 vss1.h4 3.5
R35 vss1.h4 vss1 0.4
R36 vss2.t1 vss2.h1 0.5
R37 vss2.h1 vss2 0.1
R38 s1.n5 s1.n3 0.05
R39 s1.n6 s1.n3 0.05
C1 s1 vss1 1f
.ends
