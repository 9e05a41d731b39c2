* Stage 2 of band group 3: cascode with series R-C shunt feedback and source degeneration
.subckt stage2 g d vdd vss sub casc source

* Sources return on vss (the metal-only vss2 pin), bodies sit on sub (vss1, the substrate).
* casc and source are ports so that benches can probe M2's drain and source by the same names
* on every netlist.

* input device
* 100 fingers of 2 um at 14.7 mA (tt): 74 uA/um, gm about 90 mS, gm/ID near 6 S/A and fT near
* 53 GHz (the SG13G2 gm/ID table). VDsat is about 0.28 V at tt.
xm2 casc g source sub sg13_lv_nmos w=200u l=0.13u ng=100

* source degeneration
* Four 5.8 ohm legs give 1.45 ohm, 21 mV at tt. Stage 2 gets little degeneration because every
* mV of it comes out of M2's VDS at ss_cold.
xrs2_a source vss sub rppd w=20u l=0.2u
xrs2_b source vss sub rppd w=20u l=0.2u
xrs2_c source vss sub rppd w=20u l=0.2u
xrs2_d source vss sub rppd w=20u l=0.2u

* cascode
* M3's gate sits at vdd, so M2 gets vdd less VGS3. At ss_cold (1.08 V) a 300 um M3 left M2
* 0.286 V against a VDsat of 0.245 V. At twice M2's width VGS3 falls to 0.75 V and M2 keeps
* 0.312 V (scratch op runs). The extra width adds little at D2, and the output match
* improved with it.
xm3 d vdd casc sub sg13_lv_nmos w=400u l=0.13u ng=200

* feedback, sets the output match
* 600 ohm at typical (body 568 + contacts 32)
xrf2 g fb sub rppd w=2u l=4.4u
* 3 pF, blocks vdd at D2 from the gate bias
xcf2 fb d cap_cmim w=45u l=45u

.ends stage2
