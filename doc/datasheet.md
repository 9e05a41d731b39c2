# chroma-span datasheet

chroma-span is a wideband transmit driver for MB-OFDM band group 1 (bands 1 to 3, 3.168 to
4.752 GHz) in SKY130 at 1.8 V. It takes the 50 ohm output of a mixer on the same die and drives
a 50 ohm antenna filter with at least 9 dB of gain over the whole group, at every corner, with
no trim. It is built for linear margin at the emission mask's level rather than for power: at
the mask's -14.0 dBm per band its EVM is -33.6 dB or better at every corner, and its output
P1dB is +2.1 dBm or more. S22 is -8.4 dB or better at every corner, which leaves margin for an
antenna filter that is not an exact 50 ohm.

Two class-A stages with series R-C shunt feedback match both ports across the group. Stage 1
is a common source at 5.0 mA and stage 2 a cascode at 9.4 mA, each with source degeneration,
so the gain is set mostly by resistor ratios. A 50 uA reference current, supplied by the user,
sets both stages through two current mirrors. The core is drawn (372 by 189 um) and the three
inductors sit outside it.

Each figure below says where it comes from: extracted (the drawn core extracted with
capacitance, with the lumped inductors around it), schematic (the hand-written netlists with
estimated wire loads) or model (the Python behavioural model fitted to the extracted core's
runs). Each also names its run.

## Block diagram

```
              vdd --R1s-- vdd1 (Cdec1)              vdd     Cdec, 30 pF from vdd to vss2
                           |                         |      Rg3 and Cg3 at M3's gate
                           L1                        L2
                           |                         |
 rfin --Cin--+-- G1  M1  D1 --+--Cc--+-- G2  M2/M3  D2 --+--Lm-- lm --+--Cout-- rfout
             |       |        |      |       |           |            |
             |      Rs1       |      |      Rs2          Cm           Rsnub
             |       |        |      |       |           Rcm          Csnub
             |     vss1       |      |     vss2          vss2         vss2
             +--Cf1--Rf1------+      +--Cf2--Rf2---------+
             |                       |
            vb1 <--- bias (iref) ---> vb2
```

L1, L2 and Lm are not part of the core. Everything else is.

## Pins

| Pin | Direction | Connect to |
|---|---|---|
| rfin | input | 50 ohm source on the same die, returned to the die ground (Connecting the driver). AC coupled on chip (6 pF), no DC path |
| rfout | output | 50 ohm load. AC coupled on chip (6 pF), no DC path |
| iref | input | 50 uA reference current into the pin, referred to vdd, flowing from the start of the supply ramp (Operating conditions) |
| vdd | supply | 1.8 V supply, also L2's supply end |
| vss1 | ground | ground of stage 1, the bias, the substrate and every tap |
| vss2 | ground | ground of stage 2's sources, the output match and the decoupling; metal only |
| vdd1 | inductor | supply end of L1 (stage 1's supply after R1s and Cdec1) |
| ld1 | inductor | drain end of L1 (M1's drain) |
| ld2 | inductor | drain end of L2 and one end of Lm (M3's drain) |
| lm | inductor | the other end of Lm (the output side) |

| Inductor | Between | Value | Loss |
|---|---|---|---|
| L1 | vdd1 and ld1 | 5 nH | Q of 10 at 4 GHz, 12.6 ohm series |
| L2 | vdd and ld2 | 12 nH | Q of 10 at 4 GHz, 30.2 ohm series |
| Lm | ld2 and lm | 3.3 nH | Q of 10 at 4 GHz, 8.3 ohm series |

Every figure here was simulated with these lumped models (an ideal inductor with a series
resistor of 2.51 ohm per nH). A real inductor with a different Q or self-resonance moves the
match, so the user's own inductors should be checked in the package bench. L2's series
resistor also drops 0.28 V at stage 2's 9.4 mA, which takes M3's drain-to-source voltage down
to 0.68 V at ff_hot in the sweeps of the design notes ("S22 at -5.7 dB on the redrawn core").
Rf2 and Lm carry no DC, so their final values leave that figure as it was. An L2 with less DC
resistance leaves M3 more room.

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -40 | 27 | 105 | C |
| Reference current into iref, flowing from the start of the supply ramp | | 50 | | uA |
| Supply ramp from 0 V to vdd | 10 | | | ns |
| Available input power at 3.96 GHz | | | -6 | dBm |

The five corners are each paired with the supply and passive corner that make them worst:

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_hot | ss | 1.62 V | 105 C | low |
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_cold | ff | 1.98 V | -40 C | high |
| ff_hot | ff | 1.62 V | 105 C | low |

The supply ramp of 10 ns is the fastest one simulated, and the power bench's power-up run
records the device voltages during it, which stay within the 1.95 V rating with iref flowing as
vdd rises (1.71 V at ff_cold, the signoff run of the electrical table). With no current into
iref, M1 is off and its drain sits at vdd, so above 1.95 V of supply its VDS passes the rating.
The bench's 1 us ramp records them too, with 1.40 V on the rated pairs and 1.98 V from gate or
drain to body at ff_cold (the signoff run of the electrical table). No other ramp has been run.

Up to the largest input of -6 dBm every terminal pair of M1, M2 and M3 stays within the ratings
that the SkyWater SKY130 PDK documentation gives for nfet_01v8 (section Device Details, 1.8V
NMOS FET: VDS and VGS of 0 to 1.95 V, VBS of +0.3 to -1.95 V), at every corner, at each of the
eight crossings of doc/crossings.md and in each of 16 mismatch samples at ff_cold. The case
nearest the rating is M1's drain-to-source voltage in one of those samples, 1.880 V, against
1.849 V at ff_cold itself and 1.869 V at the worst crossing (ss_cold at 1.98 V with high
passives). The compression sweep stops at -6 dBm, so no larger input has been judged.

The kit gives no rating of its own for VDG, VDB or VGB. VDG is held to 1.95 V like the gate
oxide's other pairs. The 3.9 V held on VDB and VGB is not a rating but the bound that the
documented VDS (or VGS) and VBS ranges imply together, and the other rows already hold both
parts. M3's gate-to-body voltage passes 1.95 V at ff_cold (2.0 V), because its gate sits at
vdd. That is harmless, since its channel is inverted and the oxide sees VGS and VDG, which stay
under 1.95 V.

## Connecting the driver

The supported connection is the integration model of grounds and supply that the package bench
simulates at every corner:

| Element | Value | Where |
|---|---|---|
| on-chip strap, vss1 to the die ground | 20 pH + 0.05 ohm | the input source is referred to the die ground |
| on-chip strap, vss2 to the die ground | 20 pH + 0.05 ohm | |
| down-bonds, die ground to board ground | 0.3 nH + 0.1 ohm | the output load is referred to board ground |
| supply, board to vdd | 1 nH + 0.2 ohm | iref is fed from the board supply |
| pad on rfin and on rfout | 150 fF to the die ground | at the core's pin |
| bond on rfin and on rfout | 0.8 nH + 0.1 ohm | from the pad to the port |

With it, K stays above 1 and abs(delta) below 1 from 0.1 to 20 GHz, and S21, S11 and S22 meet
their limits in band, at every corner (the package rows of the table below).

rfin must be driven from the same die, with its source returned to the die ground (an on-chip
mixer). A source off the die that returns through the board ground puts the down-bond in the
input loop, and the driver can then oscillate near 9 GHz, so that connection is not supported.

vss1 and vss2 share one down-bond, as in the integration model. Separate down-bonds put both
bonds in stage 2's input loop, and S21 then falls below 9 dB at ss_hot.

The ground tolerance in the table is a stress figure, not a supported connection. Both ports are
referred to board ground and the two grounds share one inductance to it, so the output current
flows in the input's ground. The figure is the largest such inductance at which K stays above 1
and abs(delta) below 1, with the 1 nH supply branch kept. The sweep connects the ports at the
core's pins, without the pads and bonds of the RF pins. It stops at 300 pH, so 300 pH means that
no step failed, which is the case at every corner. With the pads and bonds kept, K falls below 1
well short of 300 pH.

The statements above on an off-die source, separate down-bonds and the ground sweep with the
pads and bonds kept come from runs of the extracted core in variants of the integration model.
No bench of the project runs those connections, so no figure of theirs is given here.

## Electrical characteristics

At the conditions above, with the integration model where a row says so. Min and Max are over
the five corners, and Typ is tt. A row judged at tt alone has only Typ. The mismatch rows give
the least and greatest of 16 fixed-seed samples at tt, or at ff_cold where the row says so.

<!-- electrical table: generated by chroma_span.datasheet, edit the generator -->

| Figure | Limit | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| S21, lowest from 3.168 to 4.752 GHz | at least 9 | 10.9 | 13.4 | 15.4 | dB | extracted, signoff run |
| S21, lowest in band, over mismatch at tt | at least 9 | 13.3 |  | 13.5 | dB | extracted, signoff run, 16 samples |
| S21 peak to peak within any one band |  | 0.41 | 0.67 | 1.02 | dB | extracted, signoff run |
| S11, highest in band | at most -6 | -7.6 | -7.5 | -7.3 | dB | extracted, signoff run |
| S22, highest in band | at most -4 | -11.8 | -9.9 | -8.4 | dB | extracted, signoff run |
| S12, highest in band | at most -25 (stretch) | -33.6 | -31.9 | -30.0 | dB | extracted, signoff run |
| Rollett K, lowest from 0.1 to 20 GHz | at least 1 | 2.76 | 2.96 | 3.29 |  | extracted, signoff run |
| abs(delta), highest from 0.1 to 20 GHz | at most 1 | 0.82 | 0.86 | 0.89 |  | extracted, signoff run |
| Transducer gain at the three band centres, lowest | at least 9 | 11.1 | 13.8 | 15.9 | dB | extracted, signoff run |
| Output P1dB at 3.96 GHz | at least -3 | 2.1 | 3.9 | 4.7 | dBm | extracted, signoff run |
| Output P1dB at 3.96 GHz, over mismatch at tt | at least -3 | 3.7 |  | 4.1 | dBm | extracted, signoff run, 16 samples |
| Largest VDS, VGS, VDG or VSB of M1 to M3 up to the largest input | at most 1.95 | 1.49 | 1.68 | 1.85 | V | extracted, signoff run |
| Largest VDB or VGB of M1 to M3 up to the largest input | at most 3.9 | 2.19 | 2.61 | 2.95 | V | extracted, signoff run |
| Largest VDS, VGS, VDG or VSB of M1 to M3 up to the largest input, over mismatch at ff_cold | at most 1.95 | 1.819 |  | 1.880 | V | extracted, signoff run, 16 samples |
| Largest VDB or VGB of M1 to M3 up to the largest input, over mismatch at ff_cold | at most 3.9 | 2.93 |  | 2.96 | V | extracted, signoff run, 16 samples |
| DC power at 1.8 V, reference branch included | at most 45 |  | 27.4 |  | mW | extracted, signoff run |
| Drain current of M1 |  | 4.39 | 5.01 | 5.40 | mA | extracted, signoff run |
| Drain current of M2 |  | 8.17 | 9.42 | 10.37 | mA | extracted, signoff run |
| Largest VDS, VGS, VDG or VSB of M1 to M3 in a 10 ns power-up, iref flowing from the start of the ramp | at most 1.95 | 1.48 | 1.63 | 1.71 | V | extracted, signoff run |
| Largest VDB or VGB of M1 to M3 in a 10 ns power-up, iref flowing from the start of the ramp | at most 3.9 | 1.62 | 1.80 | 1.98 | V | extracted, signoff run |
| Peak supply current in a 10 ns power-up |  | 16.5 | 23.3 | 30.7 | mA | extracted, signoff run |
| Output excursion 80 to 100 ns after a 100 ps input kick | at most 1 | 1.2e-05 | 1.6e-05 | 2.1e-05 | mV | extracted, signoff run |
| S21 with the integration model, lowest in band | at least 9 | 11.1 | 13.6 | 15.5 | dB | extracted, signoff run |
| S11 with the integration model, highest in band | at most -6 | -9.9 | -9.3 | -8.6 | dB | extracted, signoff run |
| S22 with the integration model, highest in band | at most -4 | -13.0 | -13.0 | -10.3 | dB | extracted, signoff run |
| Rollett K with the integration model, lowest from 0.1 to 20 GHz | at least 1 | 2.87 | 3.07 | 3.40 |  | extracted, signoff run |
| abs(delta) with the integration model, highest from 0.1 to 20 GHz | at most 1 | 0.91 | 0.92 | 0.93 |  | extracted, signoff run |
| Output excursion after a kick, integration model | at most 1 | 1.2e-05 | 1.6e-05 | 2.1e-05 | mV | extracted, signoff run |
| Common ground inductance, RF pins without pad or bond, that keeps K above 1 and abs(delta) below 1 | at least 50 | 300 | 300 | 300 | pH | extracted, signoff run |
| Model S21 at 3.96 GHz, difference from the transistors | at most 0.7 | 0.04 | 0.05 | 0.06 | dB | model, signoff run |
| Output P1dB at 3.96 GHz, model |  | 2.2 | 4.0 | 4.6 | dBm | model, signoff run |
| Output P1dB, model less transistors |  | -0.09 | +0.06 | +0.06 | dB | model, signoff run |
| Noise figure at 290 K, highest in band (.noise) |  | 4.9 | 6.7 | 8.9 | dB | extracted, signoff run |
| Output noise density added, highest in band (.noise) |  | -154.9 | -154.2 | -153.9 | dBm/Hz | extracted, signoff run |
| EVM of a hopping 128-subcarrier OFDM signal | at most -27 | -38.7 | -36.5 | -33.6 | dB | model, signoff run |
| EVM in the lowest band alone (TFC 5) |  | -45.2 | -40.4 | -37.0 | dB | model, signoff run |
| EVM in the middle band alone (TFC 6) |  | -47.7 | -41.5 | -36.2 | dB | model, signoff run |
| EVM in the highest band alone (TFC 7) |  | -37.3 | -33.1 | -29.4 | dB | model, signoff run |

These figures come from `signoff run signoff/driver.toml` in the .ci/run of a clean clone at commit 2370b8f (driver, signoff 1.6c, verdict SIGNOFF OPEN), with netlist/ and layout/ at commit bb58da9.

<!-- end of electrical table -->

The figures that need a word more:

- Within band 3 the gain falls towards the top edge at the cold corners, so the peak-to-peak
  figure above comes from band 3 at ss_cold and ff_cold (1.02 dB at ss_cold). The error budget
  gives the ripple 0.78 dB within any one band, which is met at tt, ss_hot and ff_hot. The EVM
  of each band alone still meets the driver's -27 dB share at every corner, with -29.4 dB for
  band 3 at ss_cold.
- S22 is worst at the low band edge at ss_hot. The project holds it to -8 dB at every corner
  (the s22_match row), tighter than the specification's -4 dB, so that an antenna filter of a
  few ohms off 50 moves the gain little.
- The output P1dB above is read 30 cycles after a tone starts, before the stage-2 gate has
  recovered from the tone's own pull through Cc. That is the fast-envelope figure that an OFDM
  signal sees, and it is the conservative one. The steady CW figure is 0.25 to 0.32 dB higher:
  +4.24 dBm at tt and +2.35 dBm at ss_hot, against +3.92 and +2.11 dBm for the fast figure
  (extracted, `make cw` with netlist/ and layout/ at commit bb58da9, doc/cw.md).
- The noise figure is taken at 290 K from .noise of the extracted core at each corner's own
  temperature, with both terminations noiseless. The output noise density is what the driver
  adds into the 50 ohm load. The error budget allows -136.2 dBm/Hz for its noise share, so
  noise is about 17 dB below that at the worst point.
- The model's P1dB comes from its fitted AM-AM curve alone, and the line below it gives its
  difference from the transistors' own tone steps in the same run.

The extraction is capacitance only. Magic's resistance extraction of the drawn core
(`signoff run signoff/core.toml`) gives the metal that it leaves out in the degeneration paths:
0.060 and 0.062 ohm from each Rs1 and Rs2 leg to its ground pin, and 0.197 and 0.135 ohm from
M1's and M2's sources to their legs, against 9.69 and 4.84 ohm of degeneration. Added in series
to the extraction, they lower S21 from 13.44 to 13.32 dB at tt and from 10.87 to 10.75 dB at
ss_hot. The source figures leave out Magic's resistance of the n-diffusion contacts, which the
kit's device model is taken to hold. Counted as well (1.173 and 0.734 ohm), they would lower S21
at ss_hot to 10.28 dB (design notes, "What the capacitance-only extraction leaves out").

Rs1, Rs2, Rcm and Rdamp are legs of res_high_po 30.16 um wide and 0.51 um long, five times the
widest standard width of the kit. Most of each leg's 19.4 ohm is the contact head (about 11.4
ohm), which the kit's model gives, but the spread of the head term at this width is not
characterised. The corners move it only as the model's res corner does, so a real spread of the
heads beyond that would move the degeneration, and with it the gain and the bias, by more than
the tables show.

## EVM and spectrum

`make evm` drives an MB-OFDM signal with QPSK on all 128 tones, hopping over the three bands of
the group in the order of time-frequency code 1 (200 symbols, fixed seeds), through the model of
each corner. The receiver removes one delay for the whole record and one complex gain per band, as
the error budget assumes, with no tone-by-tone equalisation. Every figure in this section is
model, from doc/evm.md (`make evm` on the parameter files that `make model` fitted to the model
bench's runs on the extracted cores of both band groups; each file's header names its run).

| Corner | EVM at -14.0 dBm (dB) | Band 1 / 2 / 3 (dB) | EVM at -8 dBm (dB) | EVM at -4 dBm (dB) |
|---|---|---|---|---|
| tt | -36.5 | -39.3 / -41.1 / -33.0 | -35.3 | -30.0 |
| ss_hot | -38.5 | -36.6 / -46.1 / -37.2 | -35.0 | -26.9 |
| ss_cold | -33.6 | -40.9 / -37.0 / -29.4 | -32.6 | -27.9 |
| ff_cold | -33.8 | -41.6 / -36.1 / -29.8 | -33.1 | -29.8 |
| ff_hot | -38.7 | -37.7 / -45.1 / -36.9 | -35.6 | -28.0 |

The driver's share of the EVM budget is -27 dB at -14.0 dBm. The hopping signal meets it at
every corner, with -33.6 dB at worst (ss_cold), and so does every band on its own, with band 3
at ss_cold the worst at -29.4 dB. Up to about -12 dBm the EVM hardly moves with level, because
the gain ripple sets it, and band 3 is the worst band at the cold corners. Compression takes
over above about -8 dBm, and at -4 dBm ss_hot reads -26.9 dB, just past -27 dB.

At -14.0 dBm, with the spectrum referred to one band's slot (no credit for hopping), the output
sits 0.5 to 0.7 dB over the -41.25 dBm/MHz mask in its highest 1 MHz bins, of which about
0.4 dB is the scatter of the estimate, which the clean input signal shows too. The rest is the
gain tilt across the group. A system that transmits at the mask's full level must therefore
back off by about 1 dB or equalise the tilt. Regrowth into the neighbouring bands is small. The
upper neighbour (4.752 to 5.280 GHz) keeps 11.5 dB or more of margin, and the lower one keeps
0.6 dB or more against the 1.99 to 3.1 GHz limit, which the clean signal's own sidelobes already
come within 0.8 dB of.

Band group 3 (bands 7 to 9), from the same record:

| Corner | EVM at -14.0 dBm (dB) | Band 7 / 8 / 9 (dB) | EVM at -8 dBm (dB) | EVM at -4 dBm (dB) |
|---|---|---|---|---|
| tt | -40.4 | -40.1 / -47.7 / -37.9 | -36.1 | -28.9 |
| ss_hot | -39.9 | -37.6 / -43.3 / -40.6 | -34.0 | -25.7 |
| ss_cold | -37.6 | -41.2 / -43.5 / -33.7 | -33.2 | -26.0 |
| ff_cold | -38.6 | -43.4 / -43.4 / -34.6 | -34.7 | -28.6 |
| ff_hot | -40.4 | -38.8 / -44.4 / -39.7 | -33.4 | -25.6 |

Band group 3 is flatter within each band, so its EVM at -14.0 dBm is 5 dB or more better than
band group 1's, but it compresses earlier in output terms and reaches -27 dB near -5 dBm at
ss_hot, ss_cold and ff_hot.

## Behavioural model

The model holds, at each corner, a rational fit of S21 from 1.584 to 9.504 GHz (scikit-rf's
vector fitting, with the fewest poles up to 10 that hold S21 within 1e-5 of the run, which is
3 or 4 complex pole pairs and 1 or 2 real poles on the current cores), AM-AM and AM-PM
polynomials in the input amplitude from single-tone steps at 3.96 GHz (-30 to +2 dBm
available), and the output noise density from .noise. Its forward path applies S21 to the signal's spectrum, then the
AM-AM and AM-PM curves to the envelope, then adds noise at the fitted density. It refuses an
input past the largest tone step that was fitted, and a frequency outside the S21 fit.

The parameter files are model/CORNER.txt, which chroma_span.model.load reads. For example:

```python
import numpy as np
from chroma_span import model

driver = model.load("model/ss_cold.txt")
output = driver.forward(envelope, 4.224e9, 3.96e9, rng=np.random.default_rng(2))
```

Here envelope is a complex baseband signal in sqrt(W) (its mean of abs squared is the average
available power) sampled at 4.224 GHz around 3.96 GHz. The model's S21 at 3.96 GHz agrees with
a -25 dBm transient tone on the extracted core within the model agreement row above.

## Curves

| Plot | Shows | Run |
|---|---|---|
| doc/plots/sparam_corners.png | S21, S11 and S22 against frequency at every corner | extracted, the signoff run of the electrical table, drawn by `make plots` |
| doc/plots/compression_corners.png | gain and phase of a 3.96 GHz tone against input power at every corner | extracted, the signoff run of the electrical table, drawn by `make plots` |
| doc/plots/evm_corners.png | EVM against average output power at every corner | model, `make evm` |
| doc/plots/spectrum_worst.png | output spectrum and the mask at -14.0 dBm, at the corner with the least neighbouring-band margin | model, `make evm` |
| doc/plots/evm_corners_bg3.png, spectrum_worst_bg3.png | the same two plots for band group 3 | model, `make evm` |
| doc/plots/core_layout.png | the drawn core | `make layout-plot` |
| doc/plots/core_bg3_layout.png | the drawn band-group-3 core | `make layout-plot` |

## Band-group-3 version

The same driver is built a second time in IHP SG13G2 for band group 3 (bands 7 to 9, centred at
6.600, 7.128 and 7.656 GHz, spanning 6.336 to 7.920 GHz). It keeps the topology, the pins, the
two grounds and the integration model (so far without the bond and pad on the RF pins), and runs
from the kit's 1.2 V core supply. Its core is drawn (300 by 182 um), and every figure below is
from the capacitance-only extraction of that layout with the lumped inductors around it, or from
the model fitted to the same extraction.

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 105 | C |
| Reference current into iref | | 50 | | uA |
| Supply ramp from 0 V to vdd | 10 | | | ns |
| Available input power at 7.128 GHz | | | -6 | dBm |

The corners pair process, supply and passives as for band group 1, with SG13G2's bcs (low
resistance and capacitance) and wcs (high) passive corners: tt (1.2 V, 27 C), ss_hot (1.08 V,
105 C, bcs), ss_cold (1.08 V, -40 C, wcs), ff_cold (1.32 V, -40 C, wcs) and ff_hot (1.08 V,
105 C, bcs).

| Inductor | Between | Value | Loss |
|---|---|---|---|
| L1 | vdd1 and ld1 | 2 nH | Q of 10 at 7.128 GHz, 9.0 ohm series |
| L2 | vdd and ld2 | 1.2 nH | Q of 10 at 7.128 GHz, 5.4 ohm series |
| Lm | ld2 and lm | 1.5 nH | Q of 10 at 7.128 GHz, 6.7 ohm series |

The device-voltage rows hold every terminal pair of M1, M2 and M3 to 1.6 V up to -6 dBm of
available input, the safe-operating-area limit that the SG13G2 model library sets for
sg13_lv_nmos (its low-voltage MOS parameters), and every pair holds at every corner. M3 sits in
an isolated p-well over nBuLay, the kit's isolated NMOS, with its body on its own source, so its
drain-to-body voltage is its VDS (1.24 V at ff_cold and -6 dBm). The worst pair of any device
there is M1's drain to body, 1.42 V. The
n-well ring and nBuLay around it sit on vdd. The extraction has no well junctions, so a separate
bench adds the kit's isolbox model for the drawn well (550 um2) and holds S21, S11, S22, K and
abs(delta) with it to the same limits, and K, abs(delta) and the kick's ring-down with the
integration model too. It costs about 0.4 dB of S21 at the top band edge (15.03
against 15.52 dB at tt, 11.39 against 11.74 dB at ss_hot).

The ground return of this core is not a figure yet. Magic's resistance extraction of the SG13G2
layout joins each resistor head straight to the pin node, and a hand count of the drawn metal
gives about 1.3 ohm from Rs1 to the vss1 pin, over the 0.5 ohm that band group 1 holds, so it is
listed in signoff/pending.

<!-- band-group-3 electrical table: generated by chroma_span.datasheet, edit the generator -->

| Figure | Limit | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| S21, lowest from 6.336 to 7.92 GHz | at least 9 | 11.7 | 15.5 | 17.6 | dB | extracted, signoff run |
| S21, lowest in band, over mismatch at tt | at least 9 | 15.3 |  | 15.7 | dB | extracted, signoff run, 16 samples |
| S21 peak to peak within any one band |  | 0.28 | 0.34 | 0.60 | dB | extracted, signoff run |
| S11, highest in band | at most -6 | -10.9 | -10.7 | -10.2 | dB | extracted, signoff run |
| S22, highest in band | at most -4 | -7.9 | -6.8 | -5.8 | dB | extracted, signoff run |
| S12, highest in band | at most -25 (stretch) | -36.4 | -35.0 | -33.3 | dB | extracted, signoff run |
| Rollett K, lowest from 0.1 to 40 GHz | at least 1 | 3.30 | 3.70 | 4.52 |  | extracted, signoff run |
| abs(delta), highest from 0.1 to 40 GHz | at most 1 | 0.97 | 0.98 | 0.98 |  | extracted, signoff run |
| Transducer gain at the three band centres, lowest | at least 9 | 11.9 | 15.6 | 17.8 | dB | extracted, signoff run |
| Output P1dB at 7.128 GHz | at least -3 | 1.3 | 3.4 | 3.9 | dBm | extracted, signoff run |
| Output P1dB at 7.128 GHz, over mismatch at tt | at least -3 | 3.3 |  | 3.4 | dBm | extracted, signoff run, 16 samples |
| Largest VDS, VGS, VDG or VSB of M1 to M3 up to the largest input | at most 1.6 | 1.14 | 1.28 | 1.38 | V | extracted, signoff run |
| Largest VDB or VGB of M1 to M3 up to the largest input | at most 1.6 | 1.16 | 1.31 | 1.42 | V | extracted, signoff run |
| Largest VDS, VGS, VDG or VSB of M1 to M3 up to the largest input, over mismatch at ff_cold | at most 1.6 | 1.374 |  | 1.394 | V | extracted, signoff run, 16 samples |
| Largest VDB or VGB of M1 to M3 up to the largest input, over mismatch at ff_cold | at most 1.6 | 1.41 |  | 1.43 | V | extracted, signoff run, 16 samples |
| DC power at 1.2 V, reference branch included | at most 45 |  | 32.6 |  | mW | extracted, signoff run |
| Drain current of M1 |  | 9.29 | 11.36 | 12.84 | mA | extracted, signoff run |
| Drain current of M2 |  | 11.76 | 14.97 | 17.49 | mA | extracted, signoff run |
| Largest VDS, VGS, VDG or VSB of M1 to M3 in a 10 ns power-up, iref flowing from the start of the ramp | at most 1.6 | 0.99 | 1.14 | 1.22 | V | extracted, signoff run |
| Largest VDB or VGB of M1 to M3 in a 10 ns power-up, iref flowing from the start of the ramp | at most 1.6 | 1.01 | 1.15 | 1.24 | V | extracted, signoff run |
| Peak supply current in a 10 ns power-up |  | 21.8 | 33.3 | 48.7 | mA | extracted, signoff run |
| Output excursion 80 to 100 ns after a 100 ps input kick | at most 1 | 2.2e-06 | 7.9e-06 | 8.0e-06 | mV | extracted, signoff run |
| S21 with the integration model, lowest in band | at least 9 | 11.1 | 14.8 | 17.2 | dB | extracted, signoff run |
| S11 with the integration model, highest in band | at most -6 | -11.1 | -10.8 | -10.2 | dB | extracted, signoff run |
| S22 with the integration model, highest in band | at most -4 | -7.7 | -6.9 | -6.1 | dB | extracted, signoff run |
| Rollett K with the integration model, lowest from 0.1 to 40 GHz | at least 1 | 3.18 | 3.59 | 4.41 |  | extracted, signoff run |
| abs(delta) with the integration model, highest from 0.1 to 40 GHz | at most 1 | 0.97 | 0.98 | 0.98 |  | extracted, signoff run |
| Output excursion after a kick, integration model | at most 1 | 2.0e-06 | 8.0e-06 | 8.1e-06 | mV | extracted, signoff run |
| Common ground inductance, RF pins without pad or bond, that keeps K above 1 and abs(delta) below 1 | at least 50 | 120 | 175 | 300 | pH | extracted, signoff run |
| Model S21 at 7.128 GHz, difference from the transistors | at most 0.7 | 0.07 | 0.08 | 0.13 | dB | model, signoff run |
| Output P1dB at 7.128 GHz, model |  | 1.3 | 3.2 | 3.5 | dBm | model, signoff run |
| Output P1dB, model less transistors |  | -0.36 | -0.14 | +0.03 | dB | model, signoff run |
| Noise figure at 290 K, highest in band (.noise) |  | 3.3 | 4.6 | 6.5 | dB | extracted, signoff run |
| Output noise density added, highest in band (.noise) |  | -157.1 | -155.5 | -155.2 | dBm/Hz | extracted, signoff run |
| EVM of a hopping 128-subcarrier OFDM signal | at most -27 | -40.4 | -40.4 | -37.6 | dB | model, signoff run |
| EVM in the lowest band alone (TFC 5) |  | -44.4 | -40.9 | -38.3 | dB | model, signoff run |
| EVM in the middle band alone (TFC 6) |  | -47.6 | -47.6 | -43.3 | dB | model, signoff run |
| EVM in the highest band alone (TFC 7) |  | -42.7 | -38.5 | -33.8 | dB | model, signoff run |

These figures come from `signoff run signoff/driver_bg3.toml` on a clean clone at commit 2ee6bb6 (driver_bg3, signoff 1.6c, verdict SIGNOFF OPEN), with netlist/ and layout/ at commit 2ee6bb6.

<!-- end of band-group-3 electrical table -->

Band group 3 is flatter than band group 1 (0.6 dB or less peak to peak within any band at every
corner), so its model EVM at -14.0 dBm stays at -37.6 dB or better. Its ground tolerance is
lowest at ff_cold, where the gain is highest, and reads 120 pH there against the 100 pH stretch
aim. M2's headroom at ss_cold is the tight point of the design. With vdd at 1.08 V and
M3's gate at vdd, M2 keeps 0.37 V against a VDsat of 0.25 V at idle, since M3 in its own well has
no body effect.
