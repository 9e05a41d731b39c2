* Stage 2 of band group 3: cascode with series R-C shunt feedback and source degeneration
.subckt stage2 g d vdd vss sub casc source

* Sources return on vss (the metal-only vss2 pin). M1's and M2's bodies sit on sub (vss1, the
* substrate), and M3's on its own source. casc and source are ports so that benches can probe
* M2's drain and source by the same names on every netlist.

* input device
* 100 fingers of 2 um at 14.7 mA (tt): 74 uA/um, gm about 90 mS, gm/ID near 6 S/A and fT near
* 53 GHz (the SG13G2 gm/ID table). VDsat is about 0.28 V at tt.
xm2 casc g source sub sg13_lv_nmos w=200u l=0.13u ng=100

* source degeneration
* Four 6.0 ohm legs of the kit's shortest length give 1.5 ohm, 22 mV at tt. Stage 2 gets little
* degeneration because every mV of it comes out of M2's VDS at ss_cold.
xrs2_a source vss sub rppd w=32.8u l=0.5u
xrs2_b source vss sub rppd w=32.8u l=0.5u
xrs2_c source vss sub rppd w=32.8u l=0.5u
xrs2_d source vss sub rppd w=32.8u l=0.5u

* cascode
* M3's gate sits at vdd, so M2 gets vdd less VGS3. M3 sits in an isolated p-well (nBuLay with an
* n-well ring on vdd) with its body on casc. On the substrate its drain-to-body voltage was the
* whole D2 voltage, 2.5 V at ff_cold and -6 dBm in, against the 1.6 V that the model library
* allows. In its own well it is VDS3. The lost body effect also lowers VGS3 to 0.73 V at ss_cold,
* which leaves M2 0.37 V against a VDsat of 0.245 V (0.31 V on the substrate).
xm3 d vdd casc casc sg13_lv_nmos w=400u l=0.13u ng=200

* feedback, sets the output match
* 600 ohm at typical (body 568 + contacts 32)
xrf2 g fb sub rppd w=2u l=4.4u
* 3 pF, blocks vdd at D2 from the gate bias
xcf2 fb d cap_cmim w=45u l=45u

.ends stage2
