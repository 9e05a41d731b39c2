* Bias block of band group 3

* Each replica is a 2-finger slice of its RF device, with a degeneration resistor scaled from
* the RF device's, so the mirror ratio holds with the RF sources lifted by Rs1 and Rs2. The
* PMOS mirrors run at L = 0.5 um. At ss_cold the 1.08 V supply less a replica VGS near 0.85 V
* leaves the PMOS sources only 0.21 and 0.24 V against a VDsat of 0.17 and 0.20 V (scratch op
* run on the schematic). They sit near the edge of saturation, and M1 and M2 run at 9.3 and
* 11.6 mA there (power bench). The rows still hold at ss_cold.

.subckt bias iref vb1 vb2 vdd vss

* reference diode
xreference iref iref vss vss sg13_lv_nmos w=20u l=1u ng=4  $ 50 uA at 2.5 uA/um

* mirror to the M1 replica
xsink1 pmirror1 iref vss vss sg13_lv_nmos w=20u l=1u ng=4  $ 1:1 copy of the reference
xpdiode1 pmirror1 pmirror1 vdd vdd sg13_lv_pmos w=15u l=0.5u ng=3  $ 50 uA
* 1:6.67 of the diode by width. The operating point at tt reads 374 uA, 12 % over the ratio, and
* M1 follows its replica at 11.4 mA.
xpsource1 replica1 pmirror1 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=20
xreplica1 replica1 replica1 rsource1 vss sg13_lv_nmos w=4u l=0.13u ng=2  $ 1:30 slice of M1
xrdegen1 rsource1 vss vss rppd w=2u l=0.6u  $ 110 ohm, 30 times Rs1
xrb1 replica1 vb1 vss rhigh w=1u l=3.2u  $ 5 kohm, isolates the replica from G1
xfilter1 replica1 vss cap_cmim w=20u l=20u  $ 0.6 pF

* mirror to the M2 replica
xsink2 pmirror2 iref vss vss sg13_lv_nmos w=20u l=1u ng=4  $ 1:1 copy of the reference
xpdiode2 pmirror2 pmirror2 vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2  $ 50 uA
* 1:6 by width, 333 uA at tt. M2 sits at 0.47 V against its replica's 0.77 V, so it carries 44
* times the replica's current (14.7 mA) rather than the width ratio of 50.
xpsource2 replica2 pmirror2 vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12
xreplica2 replica2 replica2 rsource2 vss sg13_lv_nmos w=4u l=0.13u ng=2  $ 1:50 slice of M2
xrdegen2 rsource2 vss vss rppd w=3u l=0.6u  $ 73 ohm, 50 times Rs2
xrb2 replica2 vb2 vss rhigh w=1u l=3.2u  $ 5 kohm, isolates the replica from G2
xfilter2 replica2 vss cap_cmim w=20u l=20u  $ 0.6 pF

.ends bias
