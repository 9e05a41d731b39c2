* Stage 1 of band group 3: common source with series R-C shunt feedback and source degeneration
.subckt stage1 g d vss source

* input device
* 60 fingers of 2 um at 11.4 mA (tt): 95 uA/um, gm about 64 mS, gm/ID near 5.6 S/A and fT
* near 58 GHz (the SG13G2 gm/ID table at tt, VDS = 0.6 V). The replica in the bias block is a
* 2-finger slice. The kit computes the junction areas from the finger count
* when as and ad are left out, so none are given.
xm1 d g source vss sg13_lv_nmos w=120u l=0.13u ng=60

* source degeneration
* Two 7.4 ohm legs give 3.7 ohm, 42 mV at tt, so gm Rs is about 0.23. The kit's shortest rppd
* is 0.5 um, so the legs are widened to 27 um rather than shortened.
xrs1_a source vss vss rppd w=27u l=0.5u
xrs1_b source vss vss rppd w=27u l=0.5u

* feedback, Rin = Rf1/(1 + Av1)
* 200 ohm at typical (body 168 + contacts 32)
xrf1 g fb vss rppd w=2u l=1.3u
* 3 pF: 8.4 ohm at 6.336 GHz, the same reactance as band group 1's 6 pF at 3.168 GHz
xcf1 fb d cap_cmim w=45u l=45u

.ends stage1
