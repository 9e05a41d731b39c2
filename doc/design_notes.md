# Design notes

Each entry is a design failure met while building the driver, with its cause and its fix.
Figures name the run that made them.

## S11 above -6 dB at the low band edge with L1 = 4 nH

The first cut had L1 = 4 nH and Rf1 = 485 ohm (l = 3 um). S11 was -4.2 dB at 3.168 GHz (scratch
S-parameter run, tt, ideal gate bias). L1 = 4 nH resonated D1 well above the band, so below 4
GHz the stage-1 load was capacitive and the feedback resistor saw a gain with a large phase,
which pulled the input conductance away from 20 mS. We shortened Rf1 to 314 ohm (l = 1.5 um) and
raised L1 to 6.5 nH, which puts the D1 resonance near 3.4 GHz as planned. S11 was then -9.8 dB
worst in band (signoff sim sparam, tt, first-cut schematic).

## S22 at -6.5 dB with Cm = 0.3 pF

With Cm = 0.3 pF and L2 = 6 nH the drain saw too little step-up, and S22 was -6.5 dB at 3.168
GHz (scratch ngspice run with an ideal gate bias, tt). Cm = 0.5 pF with L2 = 8 nH gave -8.2 dB
worst in band (signoff sim sparam, tt, first-cut schematic).

## Port source power in ngspice

A port source with `pwr P` delivered P/2 into a matched 50 ohm load in a test deck (0.2235 V
amplitude for pwr 1e-3), so the first compression sweep read 3 dB low. The large-signal benches
now drive a plain sine source through a 50 ohm resistor, whose open-circuit amplitude is sqrt(8
R P) for an available power P.

## Compression is the fast-envelope figure

The gate bias networks settle over 100 to 250 ns, far longer than one compression run (30
cycles, 7.6 ns). The tone rectifies at G2 and pulls it down by about 15 mV through Cc, and the
bench reads the output before Rb2 has brought the gate back. An earlier version of this note
said that the gates stay at their idle voltage and that the figure is therefore the one a fast
envelope sees. That was wrong in direction: the bench's figure is about 1 dB below the steady CW
P1dB (first cut, tt: +4.62 against +5.61 dBm), so it is the conservative one and stays the row.
`make cw` records the steady figure (doc/cw.md).

## M1 current 20 % above its mirror ratio

With a 200 uA replica, M1 (a 1:20 multiple of its replica) ran at 4.85 mA in the driver at tt
instead of 4 mA (bias block test deck and signoff sim function, tt). The replica sits at VDS =
VGS = 0.87 V while M1's drain sits at 1.47 V, and at L = 0.15 um DIBL and channel-length
modulation lift M1's current by about 36 % per volt. We set the stage-1 PMOS mirror to 1:3.5
(175 uA), which gives 4.4 mA. A cascoded replica would track the drain voltage better but needs
headroom that the mirror does not have at 1.62 V. In the repaired design, with both sources
degenerated and M1's drain at 1.35 V, the mirror is 1:4.5 (225 uA) and M1 runs at 5.0 mA
(scratch operating-point run, tt).

## Compression sweep too short for a weak stage 2

With the stage-2 mirror at 1:1 (the psource2_copied fault) the gain compressed by only 0.66 dB
up to -4 dBm input, so the sweep ended without a P1dB and the post script failed (signoff run,
fault copy, tt). A failed measurement catches nothing, so the sweep now runs to 0 dBm input, and
that fault is aimed at s21_min, which it fails at ss_hot (6.5 dB) and ff_hot (7.7 dB) (signoff
sim sparam on a patched copy).

## The first cut was stable only with an ideal ground

With both ports on board ground, the 1 nH supply branch kept and one inductance from the joined
grounds to board ground, the first cut held K above 1 and abs(delta) below 1 only up to 75 pH at
tt, 145 pH at ss_hot, 65 pH at ss_cold, 45 pH at ff_cold and 105 pH at ff_hot (signoff sim
ground at each corner, 5 pH steps, first-cut sizes with only the ground split). So it fails the
50 pH row at ff_cold. K fell first near 1.9 GHz, where the 6 pF of vdd decoupling resonates with
the supply inductance, and the 23.4 dB of S21 at ff_cold put that resonance inside the loop that
the shared ground closes. We gave stage 2 its own return (vss2), made the decoupling 30 pF with
two of its five squares behind 6.5 ohm, gave M3's gate its own RC to vss2, put 6.5 ohm in series
with Cm and brought the gain back to budget (next note). The tolerance is now 185 pH at ff_cold
and 265 pH or more at the other corners (signoff sim ground, five corners).

## Gain spread over corners

The first cut's S21 ran from 15.6 dB (ss_hot) to 23.4 dB (ff_cold), and most of the 7.8 dB came
from temperature: at the same bias current gm falls by about a third from -40 C to 105 C (M1
gives 51 mS at ff_cold against 33 mS at ss_hot, at 5.3 and 4.7 mA, in scratch operating-point
runs of the repaired design), and ss_hot also pairs it with low Rf. Shortening the feedback
resistors alone lowers the gain but keeps the spread. We degenerated both sources instead (Rs1 =
9.8 ohm, Rs2 = 4.9 ohm, gm Rs of 0.4 and 0.33), so more of each stage's gain is set by resistor
ratios, and scaled each replica's source resistor to keep the mirror ratio. A first try with
14.7 and 9.8 ohm cut the spread to 5 dB but left 9.6 dB at ss_hot (signoff sim sparam). The
final sizes give 12.1 to 16.3 dB, a spread of 4.2 dB (signoff sim sparam, five corners,
schematic with bottom plates).

## S11 of -6.1 dB after degeneration

Degeneration lowered stage 1's gain to about 2.3, so with Rf1 at 427 ohm the input resistance
rose to 82 to 97 ohm across the band and S11 reached -6.07 dB at tt (signoff sim sparam). Rin =
Rf1/(1 + Av1) wants Rf1 near 50 (1 + Av1), so Rf1 went down to 285 ohm and M1's current up to 5
mA, and S11 is now -8.4 dB at worst.

## Bottom plates and wire loads moved the band

Adding the MIM bottom plates (45 fF on each 54 um square) and 30 fF of wiring at g1, d1, g2, the
cascode node and d2 made S21 droop 1 dB towards the top band edge and left S22 at -5.4 dB at
ss_hot (signoff sim sparam). Lm went from 1.5 to 2.5 nH, L1 from 6.5 to 5.5 nH and L2 from 8 to
7 nH, with L2 chosen on the package bench so that the supply branch is present. S22 is now -7.1
dB at worst and S11 -8.4 dB.

## A node named gnd

The first ground-tolerance deck joined vss1 and vss2 on a node called gnd. ngspice treats gnd as
node 0, so the swept inductor was shorted on both ends, the operating point reported a singular
matrix and every step gave the same K. The node is now called joined.

## wrs2p found no S-parameters

The package deck first had a .save line for the kick's nodes, which also limited what the .sp
runs kept, and wrs2p stopped with "vector S_1_1 is not available". The save now sits in the
control block, after the S-parameter runs and before the transient.

## The output still looked lossless near 20 GHz

With 6.5 ohm in series with Cm, abs(S22) at 20 GHz stayed at -0.09 dB and mu at 1.01 at every
corner (scratch runs of the signoff sparam deck). Past the band Lm isolates D2 from the port, so
nothing at D2 can add loss there. A snubber of 49 ohm and 0.1 pF from lm to vss2 takes abs(S22)
at 20 GHz to -2.6 to -4.3 dB and mu to 1.35 to 1.64, for 0.1 to 0.2 dB of in-band S21 and 0.5 dB
of S22, which Lm at 2.7 nH (from 2.5 nH) wins back.

## Resistors of l = 0.5 failed Magic's DRC

The kit's generator draws a res_high_po of l = 0.5 with a 0.34 um body, and Magic's full rules
want at least 0.35 um (poly.1a on the P+ poly). Every such leg (Rs1, Rs2, Rdamp, Rcm, Rsnub and
the two replica resistors) is now l = 0.51, widened so that the kit's formula gives the same
value within 0.1 %. The MIM generator stops at 30 um a side, so each 54 um square is a 2 x 2
array of 27 um units, which LVS merges back into one device.

## Probes of the cascode node on the extraction

The flat extraction names stage 2's internal node xstage2_casc, so the compression and power
decks, which probed v(xdut.xcore.xstage2.casc), stopped with "no such vector" on the extracted
core. casc is now a port of stage2, so the node has the same name on the schematic and on the
extraction, and the layout labels g1, g2, g3 and casc in the top cell, so that a copy with a
planted layout fault can still be probed.

## Extraction against the estimated loads

On the extracted core S21 is 0.6 to 0.8 dB lower than on the schematic with its estimated wire
and bottom-plate loads (13.7 against 14.4 dB at tt, 11.4 against 12.0 dB at ss_hot, 15.4 against
16.2 dB at ff_cold), most of it at the 4.752 GHz edge (signoff run, signoff/core.toml, and
signoff sim sparam on the schematic). The extraction carries 5.0 pF of wiring in all. Every row
still holds, so the sizes were not re-centred.

## Extracted run times

One compression sweep on the extracted core takes 106 s at tt against about 6 s on the
schematic, and the power bench 198 s, most of it in the 1 us power-up at a 10 ps step (signoff
sim, tt, one thread each). The whole `signoff run signoff/driver.toml` took 859 s on 8 cores,
551 s of it in the rows. The final `.ci/run`, on a clean clone with an empty HOME and 8 cores,
took 990 s: pytest 23 s, signoff/core.toml about 40 s, and signoff/driver.toml with 560 s in the
rows and 348 s in the faults. With the model bench added at every corner (about 150 s a corner,
most of it in the 33 tone steps on the extraction), `signoff run signoff/driver.toml` took 1084
s on 8 cores at commit d249e8e, and `.ci/run` on a clean clone at commit 0ae0de5 took 1010 s.
With the band-group-3 configuration added (its whole `signoff run` takes 84 s on the schematic),
`.ci/run` on a clean clone at commit 47dbb1c took 1360 s on 8 cores.

## Circuit faults on the drawn core

Once the driver's rows were simulated on the extraction, the circuit faults that patched only
the netlist changed nothing that was simulated, and none was caught (signoff run, faults check).
A slip entered in the schematic is drawn too, so each circuit fault now patches the netlist and
layout/core.tcl alike and rebuilds the layout in its copy. On the extracted core cin_tenth gives
S11 of -3.03 dB at ff_hot and psource2_copied S21 of 2.45 dB at ss_hot, and both are caught.
cf1_tenth (S11 -7.81 dB at ss_hot) and replica2_double (P1dB +0.10 dBm at ss_hot) stay listed
misses (signoff run, faults check).

## Gain flatness in band 3

The model's EVM at -14.0 dBm is set by the gain ripple, not by compression or noise. It moves by
less than 0.1 dB from -20 to -12 dBm at every corner, and band 3 is always the worst band
(doc/evm.md, `make evm` on the models that `make model` fitted at commit c4ffcfc). S21 peaks
between 3.45 and 3.78 GHz and falls towards the top of the group, by 1.17 dB across band 3
(4.224 to 4.752 GHz) at tt and 1.65 dB at ss_cold, against the 0.78 dB peak to peak that the
error budget gives the ripple. Only ff_hot meets it, with 0.75 dB (band.s2p of each corner,
`signoff run signoff/driver.toml` at commit d249e8e). The EVM row of -27 dB still holds at every
corner, with -29.5 dB at ss_cold the worst, because bands 1 and 2 are flatter than their share
and the three bands add as a root sum of squares. The sizes were not changed. Flattening the top
of the group means moving L2 and Lm on the extracted core, and the record above gives the margin
that a change would have to keep.

## The spectrum needs a long record

With the 200 symbols of the EVM run, the in-group margin to the mask read -1.3 to -1.5 dB, and
the clean input signal alone read about -1 dB, so most of it was the scatter of the 1 MHz Welch
bins over a 62.5 us record. doc/evm.md now takes the spectrum from 2000 symbols, where the clean
signal reads -0.37 dB and the output -0.57 to -0.92 dB. The remainder is the driver's gain tilt
and ripple, since -14.0 dBm spread evenly over a band is the mask's own level.

## The AM-PM fit and its reference phase

The first AM-PM polynomial had no constant term and took its phase against the smallest tone
step. Its own small-signal phase then sat a fraction of a degree off that step, and a test with
a known quadratic phase failed by 0.016 degrees at the small end. The fit now carries a
constant, which is the small-signal phase that S21 already holds, and drops it from the model.

## The mirror fault in the model

replica2_double (the stage-2 replica at twice its width) is not caught by the op1db row, but it
does move the model. On a copy with tests/faults/replica2_double.patch applied and the layout
redrawn, the model bench (`signoff sim signoff/driver.toml model --corner tt,ss_hot`, extracted)
gave these figures against the design's own (`make model` at commit c4ffcfc):

| Corner | Model op1db_dbm, design | With the fault | Model S21 at 3.96 GHz, design | With the fault |
|---|---|---|---|---|
| tt | +4.27 dBm | +1.60 dBm | 15.17 dB | 14.22 dB |
| ss_hot | +2.51 dBm | +0.02 dBm | 12.44 dB | 11.37 dB |

The model's EVM at -14.0 dBm barely moves (-32.4 to -31.8 dB at tt), because the ripple sets it
and the operating point is still 11 dB below P1dB.

## Band group 3: M2's headroom at ss_cold

M3's gate sits at vdd, so M2 gets vdd less VGS3 less its own degeneration. With M3 at M2's width
plus half (300 um), M2 idled at 0.286 V against a VDsat of 0.245 V at ss_cold, 41 mV from triode
(scratch op run on the schematic, 1.08 V, -40 C). At 400 um, twice M2's width, VGS3 fell from
0.78 to 0.75 V and M2 kept 0.312 V, 67 mV above VDsat. The extra width at D2 also moved S22 from
-5.3 to -6.5 dB at ss_hot. The tracking replica for M3's gate was not needed, since op1db holds
at +1.3 dBm at ss_hot and +1.7 dBm at ss_cold (`signoff run signoff/driver_bg3.toml`,
schematic). The bias mirrors are thin at the same corner. Their PMOS sources keep only 0.21 and
0.24 V against a VDsat of 0.17 and 0.20 V at ss_cold (scratch op run), and M1 and M2 run at 9.3
and 11.6 mA there against 11.4 and 14.7 mA at tt (power bench). A stage-2 or mirror change for
band group 3 must recheck them.

## Band group 3: the benches found no cells

With stage1, stage2 and bias listed as the band-group-3 cells, `signoff sim` gave the sparam
deck an empty cells.spice and ngspice stopped with "unknown subckt stage1". signoff finds the
cells a deck uses through the deck's own subcircuits, and the shared decks reach only the
driver, whose band-group-3 copy comes from the configuration's include. The band-group-3
configuration now lists core as its cell, with the core's schematic and the three leaf blocks as
its netlist, as band group 1 does with its drawn core. The model bench then gets the whole core
in $SIGNOFF_NETLIST too.

## Band group 3: the model bench's own start-up file

The model bench wrote its own .spiceinit for its ngspice runs, copied from SKY130's settings, so
it carried none of SG13G2's OSDI models and the PSP transistors could not load. signoff sets
SPICE_USERINIT_DIR for a command to the folder of its own start-up file, which holds the kit's
models, so the bench now writes none and fails if that file is missing.

## Band group 3: the mirror fault

bg3_replica2_double (the stage-2 replica at twice its width) takes M2 near half its current. S21
falls by 1.7 dB to 10.26 dB at ss_hot and the output P1dB stays near +0.8 dBm, so no row catches
it and it stays a listed miss. The first Rf2 slip, bg3_rf2_tenth (Rf2 at a tenth of its length),
was caught by s21_min at every corner and moved the model: its S21 at 7.128 GHz falls from 16.19 to 5.71 dB at tt and
its op1db from +3.59 to -0.43 dBm (`signoff sim signoff/driver_bg3.toml model --corner
tt,ss_hot` on a copy with the patch applied). bg3_cin_tenth is caught by s11_max (-2.6 dB at
ss_hot).

## Ground returns of the first drawn core

The first drawn core ran vss1 as one 1.6 um metal1 trunk to a pin at the left edge. Magic's
resistance extraction of the two ground nets (`signoff sim signoff/core.toml ground_return` on
that layout, figures from each resistor's terminal) gave 8.6 ohm from the Rs1 legs to the vss1
pin against a designed degeneration of 9.8 ohm, 15.6 ohm from the stage-1 replica's resistor and
52 ohm from the stage-2 replica's, against 190 and 128 ohm. The capacitance-only extraction
shows none of it. vss1 is now one metal5 plate over stage 1, the bias block and stage 2, with the
Rs1 heads, both replica resistors and Cdec1's plate stacked up into it and the pin in its
middle over the bias block. vss2 is a metal4 plate over the Rs2 legs, which carries its pin.

The first redraw still gave 0.69 ohm for the stage-1 replica and 1.13 ohm for the stage-2 one,
because the via stacks were only the size of the resistor heads and the stage-2 replica sat at
the end of a long bus. Larger stacks, a wider plate over the bias block and the pin moved to
the middle brought the worst to 0.38 ohm (stage-2 replica), with 0.06 ohm for both Rs1 and Rs2.

## Ground returns: what the figure starts from

extresist joins each device terminal to its net by one lumped resistor of the local interconnect
over the resistor's head, about 15/w ohm for a head w um wide (0.50 ohm on a 30.16 um leg,
5.3 ohm on the stage-1 replica's 3.02 um resistor). The generator covers the head with
contacts, so the current leaves through them in place and the kit's model already counts the
head. The ground_return figure therefore starts past that one resistor, and the bench prints the
figure from the terminal beside it (ground_return_terminal_ohm, 5.3 ohm).

The dummy fingers added to the RF devices and replicas also broke the bench at first: it took
every diode-connected nfet of l = 0.15 um as a replica and found six. A dummy has its gate,
drain and source on one net, so it is now left out.

## Dummy fingers and met2.3a

With a dummy finger at each end of every RF device and replica, the metal2 strap on each outer
stripe sat 0.18 um from its neighbour beside the stage-2 replica's wide metal2, which failed
met2.3a (`signoff run signoff/core.toml --only lvs,drc`). The outer strap is now merged into its
neighbour's. The drain currents over 16 samples at tt are 4.76 to 5.34 mA for M1 (sigma 4.0 %)
and 8.99 to 9.83 mA for M2 (sigma 3.0 %), against 4.85 to 5.29 and 8.91 to 10.07 mA before
(`signoff sim signoff/driver.toml power --corner tt --samples 16`). Magic writes no sa or sb,
so no extracted run shows the stress effect that the dummies remove.

## Band-3 ripple after the feedback branches were reversed

Both feedback branches now run gate, capacitor, resistor, drain, with each capacitor's bottom
plate on its gate, and Cc's bottom plate is on g2. The extracted capacitance from ld1 to vss1
fell from about 101 to 19 fF. At the old inductor values the ripple within band 3 still read
1.58 dB at ss_cold, because S21 tilts across band 3 at the cold corners. Fourteen sets of L1, L2
and Lm were swept at all five corners with the sparam bench. The chosen L1 = 5 nH, L2 = 5 nH and
Lm = 2.2 nH give a worst ripple of 0.72, 0.56, 1.07, 0.96 and 0.53 dB at tt, ss_hot, ss_cold,
ff_cold and ff_hot. None of the sets brought ss_cold below 1.01 dB, so the 0.78 dB of the error
budget is met at three corners and the ripple stays a printed figure with no row. S22 reaches
-5.7 dB at ss_hot against an aim of -10 dB. Lm = 3.2 nH gave -7.45 dB but took the ss_cold
ripple to 1.93 dB. Band 3 alone then sets the per-band EVM at the cold corners.

## Device voltages up to the largest input

Read on every terminal pair up to +2 dBm of available input, M1's drain-to-source voltage at
ff_cold reaches 2.16 V on the redrawn core (`signoff sim signoff/driver.toml compression`,
all five corners). M1's VDS idles near 1.44 V there (the -30 dBm step) and swings about 0.7 V
once stage 1 is driven hard. Every rated pair stays within 1.95 V up to +2 dBm at ss_hot, ss_cold and ff_hot, up to
0 dBm at tt and up to -6 dBm at ff_cold (1.938 V), so the datasheet's largest input is now
-6 dBm, which is about 4 dB above the input P1dB. A larger R1s would lower D1 and hold more
input, but it also moves S11 and the gain, so it was not taken here. The kit documents no
drain-to-body rating, and M3's drain-to-body voltage, which is the whole D2 voltage since its
body is on vss1, reads 2.87 V at -6 dBm at ff_cold against the 3.9 V that the documented VDS
and VBS ranges span.

Band group 3 holds its 1.6 V on the rated pairs up to -6 dBm at every corner on the schematic
(M1's drain sets it at ff_cold), so its largest input is -6 dBm too. Its body pairs are in the
next note.

## The power bench's fast power-up

The 1 us fast power-up at a 10 ps step took 384 of the power bench's 448 s at tt on the
extraction. It is now two runs of the same edge: a 10 ps run to 50 ns that resolves the edge and
the drain ringing, and a 100 ps run to 1 us for the gates' recovery, checked against each other
where they meet. Every figure at tt and ff_cold agreed to four digits with the single run, and
the bench takes about 100 s a corner.

## CI time with the sweep to +2 dBm

With the compression sweep running from -30 to +2 dBm in 1 dB steps, `.ci/run` on a clean clone
took 40.4 minutes on 8 cores and 216 CPU-minutes (commit 27f6002, /usr/bin/time -v). The
compression bench took 7,229 s of it over its 21 runs, about 12 s a step with every core busy
against 4 s a step alone. The sweep now takes 4 dB steps up to -18 dBm and 1 dB steps from
-14 to -2 dBm, 18 steps in place of 33. Every corner's P1dB lies between -14 and -8 dBm of
input and the largest allowed input is -6 dBm, so op1db and the device voltages read the same
(+4.04 dBm and 1.75 V at tt, `signoff sim signoff/driver.toml compression --corner tt`).
With the 18-step sweep, `.ci/run` on a clean clone at commit 427a19f took 28.9 minutes on
8 cores and 160 CPU-minutes (user plus system, /usr/bin/time -v), with 1,012 s in the
driver's rows and 417 s in its faults. That is inside the 30-minute aim of the specification
but over the 25 minutes that the project keeps for a later 2-core machine. The model bench
(about 350 s a corner with every core busy) and the compression bench's 16 mismatch samples
are the next places to shorten.

## Band group 3: M3's drain-to-body voltage

M3's body sat on vss1 with every other body, so its drain-to-body voltage was the whole D2
voltage. On the schematic it read 2.52 V at ff_cold and -6 dBm in, against the 1.6 V that the
SG13G2 model library sets for sg13_lv_nmos on every terminal pair, and it passed 1.6 V from
about -21 dBm in. Three ways were open. The kit's process specification (SG13G2 Process
Specification, Rev. 1.2, section 2.1, NMOS) gives a junction breakdown BVNPW of 12 V as a
target, but only as a process-control figure and not as an operating rating, so it does not
replace the model library's 1.6 V. A lower D2 swing would have set the datasheet's largest
input near -21 dBm, about 9 dB under the input at P1dB. The kit does offer an isolated NMOS
(section 2.3 of the same document, iNMOS), a p-well over nBuLay inside an n-well ring, which
Magic's SG13G2 technology extracts as its own net. We took that. M3 now sits in its own well
with its body on casc and the ring on vdd, so its drain-to-body voltage is its VDS.

A trial cell of one isolated sg13_lv_nmos passed signoff's LVS, and its KLayout DRC found only
the known M2.d gate-pad spacing. The well's junction to nBuLay (about 0.8 fF/um2 at 0.5 V and
0.44 fF/um of edge, the kit's isolbox model) loads casc and is not in the capacitance
extraction. On the schematic it was estimated with the kit's isolbox model over 27 by 15 um.

The cost, on the schematic with the raised wire loads of the next note (`signoff run
signoff/driver_bg3.toml` at ec40a32): S21 at ss_hot 11.67 dB against 11.9 dB before the two
repairs, OP1dB at ss_hot +1.22 dBm against +1.3 dBm. Headroom improved, because M3 lost its
body effect: VGS3 at ss_cold fell to 0.73 V and M2 keeps 0.37 V against 0.31 V before. Up to
-6 dBm the worst pair of any kind is 1.45 V (M3's VDS and VDB at ff_cold), so the largest input
stays at -6 dBm.

## Band group 3: resistor legs and wire loads before drawing

Six rppd legs were shorter than the kit's 0.50 um minimum (Rppd.e): Rs1 at l = 0.3 um and Rs2
at l = 0.2 um. They simulated, but could not be drawn. At l = 0.5 um the contact heads still
carry most of a few ohms, so the legs were widened instead, to 27 um for Rs1 (7.4 ohm a leg)
and 32.8 um for Rs2 (6.0 ohm a leg), from a DC run of the kit's rppd at tt. The replicas'
resistors were already 0.6 um long and kept their values, so the mirror ratios hold.

The estimated wire loads of the schematic (20 fF on the RF nodes, none at the cascode node)
were about half of what band group 1's extraction shows on devices of the same size. They were
raised to 60 fF on g1, ld1 and g2, 85 fF on ld2, 40 fF on lm and 100 fF at casc. With both
repairs and M3's well, every row of signoff/driver_bg3.toml held on the schematic at the five
corners and over 16 samples (S21 11.67 dB, S11 -10.3 dB and S22 -6.16 dB at ss_hot, K 3.21 at
ff_cold, ground tolerance 120 pH at ff_cold).

## CI time with band group 3 drawn

At commit 427a19f `.ci/run` took 28.9 minutes on 8 cores and 160 CPU-minutes, and the drawn
band-group-3 core adds its own extraction runs to that. We timed one run of each bench of
signoff/driver.toml at tt on the extraction (`/usr/bin/time -v signoff sim signoff/driver.toml
BENCH --corner tt --samples 0`, up to four such runs side by side) and counted how often a whole
`signoff run signoff/driver.toml` runs it. Five corners are run for every bench, sparam and
compression add 16 mismatch samples, and the faults rerun their row at every corner (three on
sparam, replica2_double on compression).

| Bench | Wall (s) | CPU (s) | Runs | CPU in a whole run (s) |
|---|---|---|---|---|
| sparam | 7.9 | 7.8 | 36 | 281 |
| compression | 84.2 | 84.2 | 26 | 2,189 |
| function | 20.5 | 20.3 | 5 | 102 |
| power | 73.0 | 73.0 | 5 | 365 |
| package | 44.2 | 44.1 | 5 | 221 |
| ground | 24.2 | 24.1 | 5 | 121 |
| model | 154.2 | 154.3 | 5 | 772 |

The compression bench is more than half of the total. Its figures read nothing past the largest
allowed input: the device voltages stop at -6 dBm, and at every corner the gain crosses 1 dB of
compression between -12 and -8 dBm of input (-11.1 dBm at ss_cold, -8.8 dBm at ss_hot). The
sweep now stops at -6 dBm, 14 steps in place of 18. Run side by side at tt, the bench took 76 s
against 106 s. The low steps stay, because the 4 dB steps at -30 and -26 dBm set the small-signal
reference and the sweep's start check, and -18 and -16 dBm keep a margin under the lowest crossing.

Two smaller cuts were taken. The power bench's slow ramp runs at a 4 ns step in place of 1 ns,
which takes the ramp from about 6 s to 2.5 s. The model bench's -25 dBm gain deck runs 30 cycles
in place of 60, as each step of the tones deck does, which takes it from about 10 s to 5 s.

Every printed figure was compared before and after at tt, ss_hot and ff_cold on band group 1 and
at tt on band group 3's schematic (`signoff sim CONFIG BENCH --corner C --samples 0`, with
`--schematic` for signoff/driver_bg3.toml).

| Bench | Figures | Largest move |
|---|---|---|
| compression | 14 at each of the four runs | none, every figure identical |
| power | 20 at each of the four runs | none, every figure identical |
| model | 14 at each of the four runs | s21_error_db, 0.0003 dB (ss_hot), the rest identical |

The other candidates moved a figure further than it can stand, so they were left as they were.

- Fewer tone steps in the model bench. Refitting the 33 recorded steps on subsets, a 2 dB grid
  from -30 to +2 dBm moved band group 3's model op1db by +0.22 dB and its EVM by -0.16 dB, and
  band group 1's op1db at ff_cold by +0.12 dB. Dropping only the five lowest 1 dB steps still
  moved band group 3's op1db by -0.055 dB. The order-7 polynomials follow the spacing of the
  steps as well as the curve.
- Fewer points a cycle in the tones deck. 30 points moved op1db_error_db at tt by +0.08 dB and
  20 points by +0.11 dB.
- A shorter power-up settle run. At 800 ns, g1 at ss_cold still moves 2.06 mV in the last 100 ns
  against the 2 mV check, and 900 ns saves under 2 s a run.
- A shorter ramp. At 1.4 us the supply power at tt reads 1 % high, because the bias is still
  settling.
- The kick run and the 50 ns edge run, whose lengths and 10 ps steps the rows and the checks in
  chroma_span/power.py set.

Together the cuts take about 690 s of CPU time at single-run speed out of the 4,050 s of a whole
run of signoff/driver.toml (17 %), almost all of it from the compression bench's 26 runs. Scaled
to the 1,012 s of the driver's rows and the 417 s of its faults in CI, that is about 4.3 minutes
of wall time and at least 11.5 CPU-minutes. The cut weighs more on band group 3's extracted
core, where one compression run took 220 s at tt, 21 runs in every `signoff run`.

## Band group 3: drawing the core

The core is 300 by 182 um, drawn by layout/bg3/core.tcl from Magic's SG13G2 generators. M3 is
five rows of 40 fingers with a dummy at each end of every row, inside one isolated p-well of
26.96 by 20.42 um (550.5 um2, 94.8 um of edge, measured on the GDS) with its n-well ring on vdd.
Each failure met on the way, with its cause and fix:

| Check | Cause | Fix |
|---|---|---|
| M1.a | The Metal1 tie from a dummy's gate pad to its stripe left a 0.12 um neck. | The tie reaches the pad's far edge. |
| V1.c1 | Cutting the dummy's pad back left the first finger's via1 with 0.03 um of Metal1. | The cut stops 0.155 um from the finger's centre. |
| LVS, vss1 and vss2 shorted | The vss1 Metal5 trunk touched the vss2 plate. | The trunk stops 2 um short of it. |
| Slt.c.M5 | The vss2 Metal5 plates were 34 and 46 um wide, over the 30 um that needs slits. | Each is split into strips under 30 um. |
| M1.b, M1.e | Metal1 bars on the bias devices' gate pads sat 0.185 um from the guard ring, against 0.22 um. | The bias gates are joined in Metal3, with a via2 on each pad. |
| M2.b | Metal2 bars across the bias gate pads came 0.105 um from the stripe pads. | The Metal3 bar replaces them. |
| M2.d | The PMOS gate pads fall under 0.144 um2 once they are not merged. | Each pad is 0.525 um tall. |
| M3.c1 | The Metal3 gate bar lacked its end cap over the outer via2. | The bar is 0.1 um longer. |
| M4.b | Comb straps 0.7 um wide on a 0.9 um pitch left 0.2 um gaps. | The straps are narrower (next row). |
| M4.e | Straps 0.68 um wide left 0.22 um between lines wider than 0.39 um that run side by side over more than 1 um, against 0.24 um, at 66 places in the combs over M1, M2 and M3. The kit's KLayout deck, as `signoff run` runs it, reports none of them (layout/bg3/wide_space.py says why). | The straps are 0.66 um wide, and `make test` runs `make wide-space` (layout/bg3/wide_space.py), which fails on any such place on Metal1 to Metal5. |
| M5.f | The wide vss2 Metal5 came within 0.58 um of the stack on Rcm's head. | That head leaves in Metal3 to a stack beyond the plate. |
| TM1.a | TopMetal1 links overlapping a MIM top plate corner by 0.8 um formed 1.13 um necks. | They overlap by 2.3 um. |
| TM1.b | Rf1's TopMetal1 was 1.0 um from Cin's top plate. | Rf1 moved 1 um right. |

`signoff run signoff/core_bg3.toml` then passed its KLayout DRC, LVS (46 devices and 10 ports)
and the extraction (1,364 fF of wiring), with S21 of 15.53, 11.76 and 17.65 dB at tt, ss_hot
and ff_cold. With the straps at 0.66 um (row M4.e), the same run on a clean clone at commit
2ee6bb6 passes DRC and LVS, with 1,356 fF of wiring and S21 of 15.52, 11.74 and 17.64 dB.

The circuit faults of band group 3 now patch the layout as well as the netlist, as band group
1's do. Rf2 drawn at l = 0.44 um cannot pass the kit's DRC, so its slip became the width and
length swapped (w = 4.4 um, l = 2 um, about 130 ohm for 600), which reads 8.49 dB at tt and
4.59 dB at ss_hot against the 9 dB of s21_min. The patched layouts of the input capacitor and
the swapped Rf2 passed DRC and LVS (`signoff run signoff/core_bg3.toml --only drc,lvs` on a copy).
The replica patch passes LVS and leaves one M1.e spacing at the wider replica row, which no row
of the driver reads. A first build of these copies reused the cells that an earlier build had
left in the same folder, so Magic placed a stale resistor and LVS found rfin and ld1 shorted.
The build now starts from an empty folder, as make layout does.

## Band group 3: M3's well junction

Magic's capacitance extraction has no well junctions, so the isolated well's junction to nBuLay
(casc to vdd) and nBuLay's junction to the substrate (vdd to vss1) are in no extracted row. The
well bench of signoff/driver_bg3.toml adds the kit's isolbox model, sized to the drawn well
(w = 29.06 um and l = 22.52 um give its 550.5 um2 and 94.8 um of edge), to the extracted core
and reruns the S-parameters. It costs about 0.5 dB of S21 at the top band edge: 15.53 to
15.04 dB at tt and 11.76 to 11.40 dB at ss_hot (`signoff sim signoff/driver_bg3.toml well` and
`sparam`). Its rows hold S21, S11, S22, K and abs(delta) to the specification's limits. The well_package
bench does the same with the integration model of grounds and supply, and holds K, abs(delta) and
the kick's ring-down (K 2.99 at ff_cold, `signoff sim signoff/driver_bg3.toml well_package`).
Both build their deck from the bench's own (benches/sparam.spice or package.spice) with the
netlist read in place of the driver include, so they follow any change to those decks.

## Band group 3: the ground return

Magic's resistance extraction of the SG13G2 core (the same commands as band group 1's, with the
kit's own Magic setup) joins every degeneration resistor's and replica's head straight to the
bare vss1 or vss2 node through one lumped resistor of about 5/w ohm, with none of the Metal5
between them. The figure then read 0 ohm for every return, which is not the metal, so
chroma_span.ground_return now stops when a head's only resistor lands on the pin node. A finer
tolerance (extresist tolerance 0.01), extresist simplify off, and a copy with every substrate tap
erased (so that the substrate node no longer joins the guard rings to the pin) each gave the same
network, so the cause is not in the taps. A test cell settles it: one rppd whose head reaches a pin
through a via2, via3 and via4 stack and a 60 by 8 um Metal5 strip extracted as the head's lumped
1.36 ohm alone, where the strip is about 0.66 ohm and each single via 9 ohm. extresist in this
Magic and SG13G2 setup stops at the device terminal.

A count of the drawn metal stands in. With the vss1 pin first placed on the trunk under the bias
block, Rs1's heads reached it through about 18 um of the 4.2 um Metal5 plate over the legs, the
58 by 16 um riser and about 56 um of the 8 um trunk, about 15 squares or 1.3 ohm at 88 mohm/sq
before the via4 arrays, a third of Rs1's 3.7 ohm. On the schematic, 1.3 ohm in series with the
Rs1 legs took S21 from 15.74 to 15.22 dB at tt and from 11.78 to 11.31 dB at ss_hot (`signoff
sim signoff/driver_bg3.toml sparam --schematic` on a scratch copy). The pin now sits on the Rs1
plate over the legs, so stage 1's current returns there, and the same 15 squares now lie between
the pin and the replicas (110 and 73 ohm of their own) and Cdec1. The capacitance extraction is
identical with the pin in either place (the two netlists of make layout compared line by line),
so no row moved. The row stays pending, since neither place meets 0.5 ohm for every return and
no extraction gives the figure.

## Extracted runs with the fingers merged

Magic writes every finger of a device as its own instance: 435 in the band-group-3 core, of which
200 are M3's, and 427 in band group 1's. On SG13G2 each is a PSP evaluation, so one compression
run on the extraction took about 200 s against 10 s on the schematic, and the 21 compression runs
of a sign-off alone would have taken about 70 CPU-minutes. With capacitance-only parasitics the
fingers of one device share their four nets, so they are exactly in parallel. chroma_span.fingers
merges them into one instance with m set to their count (and SKY130's own mult, which scales its
mismatch), and both driver configurations sign off on that netlist through signoff's extracted
key. The merged band-group-3 core has 32 instances, and band group 1's 27.

The figures are the same. On band group 1 at tt, every figure that compression, sparam and power
print was identical to four or five digits, and the runs took 10, 7 and 11 s against 74, 10 and
72 s (`signoff sim signoff/driver.toml BENCH --corner tt --samples 0`, three at a time). On band
group 3 the node voltages of six compression steps agreed to 1 mV, and op1db at ss_hot read
+1.31 dBm against +1.30 dBm. Both kits scale a device's mismatch by 1/sqrt(w l m) (SKY130 by its
mult), so one draw for the merged device has the spread of the sum of its fingers. Over 16
samples of the power bench at tt, M1's current read 4.86 mA mean with a 0.19 mA spread merged
and 5.03 mA with 0.21 mA over 14 samples unmerged, and M2's 9.35 with 0.21 mA against 9.43 with
0.28 mA. The samples draw different numbers in the two netlists, so only the spreads compare.

The first `make model` on the merged netlists stopped in chroma_span.model_files: signoff heads a
netlist given through the extracted key "extracted by the project", not "extracted by Magic", so
the records read it as neither schematic nor extraction. chroma_span.records now takes both
headers.

## CI time with the fingers merged

With both driver configurations on the merged extractions, `.ci/run` on a clean clone with an
empty HOME and ../shared beside it took 6 minutes 18 s on 8 cores and 22 CPU-minutes (1,258 s
user and 65 s system, /usr/bin/time -v, commit 8c07e4f), against 28.9 minutes and 160
CPU-minutes at commit 427a19f with band group 3 still on its schematic. pytest took 78 s of it.
At commit c5592ba, with the records and the pin move, it took 5 minutes 33 s and 20 CPU-minutes
(1,147 s user and 56 s system). At commit 2370b8f, with the device voltages over 16 mismatch
samples at ff_cold in both driver configurations, it took 6 minutes 29 s and 27.6 CPU-minutes
(1,591 s user and 64 s system).

## The S21 fit and the BLAS kernel

The model's S21 fit always took 4 complex pole pairs and 2 real poles. On the Q = 2 resonance of
tests/test_model_fit.py, which holds one pole pair, the eight spare poles had nothing to fit. The
relocation ran its 100 iterations without settling, the spare poles drifted out beyond 3e14 Hz
with residues that cancelled one another, and the final least-squares solve for the residues had
a condition number near 1e18. The phase error therefore followed the rounding of numpy's
OpenBLAS kernel. It read 0.135 degrees on a machine with AVX-512 (SkylakeX), and 0.176, 0.176 and
0.145 degrees on an AVX2 machine under OPENBLAS_CORETYPE=Prescott, Sandybridge and Nehalem,
against a 0.1 degree test. Haswell and Zen gave 0.068 degrees.

The fit now raises its order one pole at a time, from 1 up to 10, and keeps the first fit whose
relocation settles within 50 iterations and which lies within 1e-5 of S21 at every point of the
range (about 1e-4 dB and 6e-4 degrees). The resonance takes its own two poles and is met to
1e-13 degrees, with a condition number of 2.2 in the final solve. The model bench's runs behind
model/ and model/bg3/ take 8 or 9 poles, with condition numbers of 340 to 3,900. Refitted, they
move S21 at their band centres by at most 4e-6 dB and 2e-5 degrees, and at tt in band group 1
by less than 1e-7 dB. The refits printed the same figures under Haswell, Prescott, Sandybridge,
Nehalem and Zen. SkylakeX was not run, since that machine has no AVX-512. The committed model
files, and the datasheet's account of the model as 4 complex pairs and 2 real poles, keep the
10-pole fit until the files are next generated.

## Source plates and what the source figure counts

Each source stripe of M1, M2 and the two replicas reached a 0.8 um metal2 bar through one via1,
and the bar also fed the degeneration heads. Magic's resistance extraction, with the lumped
resistor at each end left out and the source terminals tied, put 1.32 ohm between M1's sources and
Rs1, 0.86 ohm on M2 and 19.0 and 10.4 ohm on the replicas. Most of that is not metal. Magic counts
185 ohm for each n-diffusion contact, 30.8 ohm on a 2 um stripe, and extresist lumps it with the
via and strap above into one resistor from the stripe's diffusion to the metal, so the stripes
alone floor M1 at 1.0 ohm whatever is drawn above them. Those contacts are the transistor's own.
The kit's nfet model carries 66 ohm um of source and drain resistance together, fitted on
contacted devices, while Magic's contact value alone would put 123 ohm um on each side, so adding
it again would count it twice, as the resistor heads would.

chroma_span.ground_return therefore extracts the core a second time with `--sources`, from a copy
of the kit's tech file with the n-diffusion contacts at 0 ohm, and gives for each device the metal
from its source terminals, tied, to the source-side heads of its legs, tied, with extresist's
lumped resistor at both ends left out. It divides that by the legs' resistance from an ngspice
operating point with the kit's models at tt (9.69, 4.84, 188.5 and 126.9 ohm). The figure from the
kit's own extraction, contacts included, is printed beside it. The largest percentage is the
source_metal row of signoff/core.toml, held to 5 %.

The sources now land on plates under each device. Every inner source stripe has a via1 column and
a strap down to a plate that stays under the ring, in metal2 to metal4 with a via2 column and a
metal3 strip on each strap (metal2 alone at replica 2, beside its metal3 bias line). M1's and M2's
plates run onto the heads of their legs, with metal3 and metal4 wings beside the outer legs under
the vss1 plate. The first plate covered the fingers and took the via1 column along the whole
finger, which put about 8 fF more on casc and 5 fF on D1. The column now stops short of the drain
straps, and the plate stays off the gate bar.

| Device | Degeneration | Metal before | Metal after | Contacts included, before | after |
|---|---|---|---|---|---|
| M1 | 9.69 ohm | 0.322 ohm (3.32 %) | 0.197 ohm (2.04 %) | 1.316 ohm | 1.173 ohm |
| M2 | 4.84 ohm | 0.234 ohm (4.83 %) | 0.135 ohm (2.79 %) | 0.856 ohm | 0.734 ohm |
| Replica 1 | 188.5 ohm | 3.61 ohm (1.92 %) | 2.07 ohm (1.10 %) | 19.03 ohm | 17.50 ohm |
| Replica 2 | 126.9 ohm | 2.24 ohm (1.76 %) | 1.30 ohm (1.02 %) | 10.45 ohm | 9.71 ohm |

Before is `python -m chroma_span.ground_return --layout build/layout --sources` on a build of
layout/core.tcl at commit 67252ad, after is `signoff run signoff/core.toml`, which ends SIGNOFF
PASS with the ground return unchanged at 0.378 ohm. The plates add capacitance that the extraction
sees and not the metal they remove, so S21 of the capacitance-only extraction fell from 11.08 to
11.05 dB at ss_hot, 13.69 to 13.67 dB at tt and 15.75 to 15.72 dB at ff_cold. The driver's sparam
bench at the five corners moved S11 up by at most 0.044 dB, S22 and K by less than 0.01 and the
ripple by less than 0.012 dB either way (`signoff sim signoff/driver.toml sparam --corner CORNER
--samples 0`). With each figure added in series with M1's and M2's sources in the merged
extraction, S21 read 10.89 dB before and 10.94 dB after at ss_hot, and 13.50 and 13.55 dB at tt.

Rf2's end stacks and the wires onto Cm now follow rf2_length and cm_side in layout/core.tcl. A
scratch build with Rf2 at l = 5 and Cm at 13.5 um passed DRC, and LVS reported only those two
sizes against the schematic.

Replica 1's right-hand dummy still sits on its drain and gate node. Its inner side shares the
drain stripe of the third finger, so with an odd finger count it cannot be shorted on the source.
Taken to the source, it became a device from the drain to the source with its gate on the source,
and LVS counted 9 nfets in the layout against 8 in the schematic. The extraction
(build/extracted/bg1/core.spice, the nfets of l = 0.15 with drain, gate and source on one net)
shows two shorted dummies on s1, s2, casc and replica 2's source, and replica 1's on its source
and its drain. An even finger count or the dummy in the netlist would settle it.

## S22 at -5.7 dB on the redrawn core

After the redraw, S22 read -6.5 dB at tt and -5.66 dB at ss_hot, worst at 3.168 GHz, where D2
sees about 101 ohm with a capacitive part. Cm and Lm alone only trade S22 against the ripple
within a band, so the output resistance at D2 was lowered instead. Rf2 was shortened with stage
2 held at 100 fingers and 9.4 mA, and L2, Lm and Cm were re-centred around it. About 135 sparam
sweeps at all five corners led to the attempts below, each then run through the sparam, power,
compression, package and ground benches at all five corners. Every figure comes from signoff sim
on the extraction with Rf2 and Cm edited and 0.1/0.05 ohm of source metal in series with Rs1 and
Rs2. L1 stayed at 5 nH in every row.

| Rf2 l (um) | L2 (nH) | Lm (nH) | Cm side (um) | S22 worst | S21 ss_hot | Ripple worst | S11 worst | OP1dB ss_hot | VDS of M2, M3 worst |
|---|---|---|---|---|---|---|---|---|---|
| 8 | 5 | 2.2 | 15.7 | -5.66 dB (ss_hot) | 11.03 dB | 1.09 dB (ss_cold) | -7.90 dB (ss_cold) | +1.89 dBm | 0.531 V (ss_cold), 0.825 V (ff_hot) |
| 5.0 | 10 | 2.8 | 13.5 | -8.02 dB (ss_hot) | 10.50 dB | 0.83 dB (ss_cold) | -7.31 dB (ss_cold) | +2.03 dBm | 0.526 V, 0.718 V |
| 5.5 | 11 | 3.2 | 13.0 | -8.01 dB (ss_hot) | 10.85 dB | 0.96 dB (ss_cold) | -7.35 dB (ss_cold) | +2.23 dBm | 0.525 V, 0.697 V |
| 5.25 | 11 | 3.4 | 13.0 | -8.36 dB (ss_hot) | 10.72 dB | 1.03 dB (ss_cold) | -7.24 dB (ss_cold) | +2.17 dBm | 0.525 V, 0.697 V |
| 5.4 | 12 | 3.3 | 13.0 | -8.48 dB (ss_hot) | 10.82 dB | 1.04 dB (ss_cold) | -7.25 dB (ss_cold) | +2.13 dBm | 0.524 V, 0.676 V |
| 5.25 | 12 | 3.2 | 13.0 | -8.45 dB (ss_hot) | 10.77 dB | 0.97 dB (ss_cold) | -7.24 dB (ss_cold) | +2.12 dBm | 0.524 V, 0.676 V |

The first row is the drawn core. M2's VDS is worst at ss_cold and M3's at ff_hot in every row.
The last row was taken first: Rf2 at l = 5.25 (about 730 ohm), L2 12 nH, Lm 3.2 nH and Cm a 13 um
square (0.35 pF). It keeps the ripple under the drawn core's and leaves the most even margins on S21,
the ripple and S11. With it K is at least 2.76 and abs(delta) at most 0.894, the device voltages
at ff_cold read 1.853 V at -6 dBm, the package bench's S21, S11, S22, K and abs(delta) rows are
met at every corner, the ground tolerance is 300 pH (the top of the sweep) at every corner, and
DC power at tt is 27.3 mW. S22 of -9 dB was reached only with the ss_cold ripple at 1.14 dB or
more, or with S21 at ss_hot below 10.7 dB. L2's 30 ohm puts D2 0.28 V below vdd, so M3's VDS at
ff_hot falls from 0.825 to 0.676 V, and OP1dB at ff_hot reads +2.73 dBm.

Rf2 and Cm were then redrawn (rf2_length and cm_side in layout/core.tcl) together with the
source plates. With the drawn plates' own metal figures added in series to the extraction (below),
S21 at ss_hot read 10.69 dB, just under the 10.7 dB aimed at, because the plates left 0.20 and
0.13 ohm rather than the 0.1 and 0.05 ohm of the sweeps, and the ground returns add 0.06 ohm to
each leg. The fifth row of the table, Rf2 at l = 5.4 with Lm at 3.3 nH, was taken instead. On the
drawn core it gives S22 of -8.37 dB at ss_hot, S21 of 10.87 dB at ss_hot (10.75 dB with the metal
figures in series), the ripple at 1.02 dB and S11 at -7.26 dB at ss_cold, OP1dB of +2.11 dBm at
ss_hot and 27.4 mW at tt (`signoff run signoff/driver.toml`, every row met).

## What the capacitance-only extraction leaves out

The extraction that every row runs on has no metal resistance, so the two metal figures of
`signoff run signoff/core.toml` were added in series to it once by hand: each Rs1 and Rs2 leg got
its ground return (0.060 and 0.062 ohm) at its ground end, and M1's and M2's sources got their
source metal (0.197 and 0.135 ohm) ahead of the legs. The same run was repeated with the source
figures that include Magic's 185 ohm n-diffusion contacts (1.173 and 0.734 ohm), which the kit's
device model is taken to hold already. Each is `signoff sim signoff/driver.toml sparam --corner C
--samples 0` on build/extracted/bg1/core_fingers.spice with the resistors added, on the core of
commit bb58da9.

| Case | S21 tt | S21 ss_hot | S22 ss_hot |
|---|---|---|---|
| extraction as judged | 13.44 dB | 10.87 dB | -8.37 dB |
| with the ground and source metal | 13.32 dB | 10.75 dB | -8.34 dB |
| with the contacts counted as well | 12.82 dB | 10.28 dB | -8.26 dB |

So the metal costs 0.12 dB of S21. If the diffusion contacts are not in the kit's model after
all, they would cost another 0.5 dB, which the 9 dB row still absorbs at ss_hot.

## Device voltages over mismatch at ff_cold

Device voltages had been run at the five corners only, and M1's drain-to-source voltage at
ff_cold sat 12 mV under the 1.95 V rating at the largest input of -6 dBm. The compression bench
with 16 mismatch samples at ff_cold (`signoff sim signoff/driver.toml compression --corner
ff_cold`) on the core of commit 67252ad put 8 of the 16 samples over the rating, with 1.973 V at
worst, because M1's current has about 4 % sigma and its drain swing follows it. Those rows are
now in both driver configurations (device_voltage_mismatch, device_voltage_body_mismatch and
body_forward_bias_mismatch).

The shorter Rf2 lowers stage 2's input resistance, so the interstage node, and with it M1's
drain, swings less. On the final core the same run gives 1.849 V at the corner and 1.819 to
1.880 V over the samples, and `make crossings`, which now runs compression as well, gives
1.869 V at worst (ss_cold at 1.98 V with high passives). The largest input therefore stays at
-6 dBm, the last step of the sweep, and the mismatch sample at ff_cold is the case nearest the
rating. Band group 3 got the same rows, which read 1.394 V against its 1.6 V limit.

## Replica 1's end dummy

Replica 1 has three active fingers, so its last finger ends on a drain stripe, and the dummy
beyond it was shorted on that drain and gate node while every other dummy sat on its device's
source. Taking the dummy's far side to the source makes it a real device from the drain to the
source with its gate on the source, off, and LVS then found 9 nfets against 8. The schematic now
carries it (xreplica1_end in netlist/bias.spice), and both outer stripes of every RF device and
replica are sources in layout/core.tcl. The resistance extraction names drain and source
arbitrarily, so this off device looked like a third diode-connected replica to
chroma_span.ground_return. A replica is now the one whose other side has a degeneration
resistor to a ground.
