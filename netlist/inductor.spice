* Lumped inductor, Q = 10 at 4 GHz
* The kit has no inductor model. Series loss R = 2 pi (4 GHz) L / 10 holds Q at 10 near the band.
* The same R also drops DC: 2.51 ohm per nH, so L2 (12 nH) has 30 ohm, which puts D2 about
* 0.28 V below vdd at 9.4 mA.
.subckt inductor a b l=1n
L1 a mid {l}
R1 mid b {2*3.14159265*4e9*l/10}
.ends inductor
