* Lumped inductor, Q = 10 at 7.128 GHz
* The inductors stay off the core. Series loss R = 2 pi (7.128 GHz) L / 10 holds Q at 10 near
* band group 3 and drops 4.48 ohm per nH at DC.
.subckt inductor a b l=1n
L1 a mid {l}
R1 mid b {2*3.14159265*7.128e9*l/10}
.ends inductor
