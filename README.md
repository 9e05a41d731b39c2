# chroma-span

chroma-span is a wideband transmit driver amplifier for an automotive UWB chip (car access and
in-cabin presence sensing). It covers MB-OFDM band group 1, bands 1 to 3 (3.168 to 4.752 GHz),
takes the 50 ohm output of a mixer on the same die and drives a 50 ohm antenna filter. It is
built in SKY130 at 1.8 V from the kit's transistors, poly resistors and MIM capacitors.

Two class-A stages with series R-C shunt feedback match both ports over the whole group
(Rin = Rf/(1 + Av)), and source degeneration sets more of each stage's gain by resistor ratios,
so the gain moves less with temperature and process. Stage 1 is a common source at 5.0 mA,
stage 2 a cascode at 9.4 mA. A 50 uA reference current, supplied by the user, feeds two current
mirrors whose diode replicas bias the RF gates through 5 kohm resistors. The three inductors are
lumped (Q = 10 at 4 GHz) and sit outside the core.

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

Stage 1, the bias block, Cdec1, the substrate and every tap and body sit on vss1. vss2 is a
metal-only return for stage 2's sources, Cm, the decoupling, M3's gate capacitor and the output
snubber, so on chip the output current never shares a path with the input. The supported
connection is the integration model of grounds and supply that benches/package.spice simulates:
20 pH straps from vss1 and vss2 to the die ground, 0.3 nH down-bonds to board ground, a 1 nH
supply bond, a 150 fF pad and a 0.8 nH bond on each RF pin, the input referred to the die
ground and the output to board ground. rfin must be driven from the same die, with its source
returned to the die ground (an on-chip mixer). A source off the die that returns through the
board ground puts the down-bond in the input loop, and the driver can then oscillate near 9 GHz,
so that connection is not supported. vss1 and vss2 share one down-bond, as in the integration
model. Separate down-bonds put both bonds in stage 2's input loop, and S21 then falls below 9 dB
at ss_hot.

## Results

Every figure below comes from `signoff run signoff/driver.toml` in the `.ci/run` of a clean clone
at commit 2370b8f, simulated on the core extracted from the drawn layout (capacitance only, with
the lumped inductors around it), at five corners. The extraction is simulated with each device's
parallel fingers merged into one instance (chroma_span.fingers), which is the same circuit and
runs about seven times faster.
tt is the typical corner at 1.8 V and 27 C. ss_hot runs the ss models at 1.62 V and 105 C with
low resistors and capacitors, and ss_cold runs them at 1.62 V and -40 C with high ones. ff_cold
runs the ff models at 1.98 V and -40 C with high passives, and ff_hot runs them at 1.62 V and
105 C with low ones. Mismatch is 16 fixed-seed samples at tt, and at ff_cold for the device
voltages. The model rows come from the behavioural model that the model bench
fits to the same extracted core at each corner. doc/datasheet.md has the full electrical table
with minimum, typical and maximum, the pins, the operating conditions and the main curves.

| Figure | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| S21 in band | at least 9 dB | 13.4 dB | 10.9 dB (ss_hot) | extracted |
| S11 in band | at most -6 dB | -7.5 dB | -7.3 dB (ss_cold) | extracted |
| S22 in band | at most -4 dB | -9.9 dB | -8.4 dB (ss_hot) | extracted |
| S22 in band, margin for the antenna filter (project row) | at most -8 dB | -9.9 dB | -8.4 dB (ss_hot) | extracted |
| Rollett K, 0.1 to 20 GHz | above 1 | 2.96 | 2.76 (ff_cold) | extracted |
| abs(delta), 0.1 to 20 GHz | below 1 | 0.86 | 0.89 (ff_hot) | extracted |
| S12 in band (stretch) | at most -25 dB | -31.9 dB | -30.0 dB (ss_hot) | extracted |
| S21 peak to peak within one band (printed, no row) | | 0.67 dB | 1.02 dB (ss_cold, band 3) | extracted |
| Output P1dB at 3.96 GHz | at least -3 dBm | +3.9 dBm | +2.1 dBm (ss_hot) | extracted |
| DC power at 1.8 V, 27 C | at most 45 mW | 27.4 mW | | extracted |
| Gain at the three band centres, -25 dBm | at least 9 dB | 13.8 dB | 11.1 dB (ss_hot) | extracted |
| S21 over mismatch | at least 9 dB | 13.3 dB lowest | | extracted, 16 samples |
| Output P1dB over mismatch | at least -3 dBm | +3.7 dBm lowest | | extracted, 16 samples |
| Peak VDS, VGS, VDG or VSB up to -6 dBm in (project row) | at most 1.95 V | 1.68 V | 1.85 V (ff_cold) | extracted |
| The same over mismatch at ff_cold (project row) | at most 1.95 V | | 1.88 V (sample 8) | extracted, 16 samples |
| Peak VDB or VGB up to -6 dBm in (project row) | at most 3.9 V | 2.61 V | 2.95 V (ff_cold), 2.96 V over mismatch | extracted |
| Peak VBS up to -6 dBm in (project row) | at most 0.3 V | 0.000 V | 0.003 V (ff_cold, over mismatch) | extracted |
| Peak VDS, VGS, VDG or VSB in a 10 ns power-up (project row, iref flowing from the start of the ramp) | at most 1.95 V | 1.63 V | 1.71 V (ff_cold) | extracted |
| Peak VDB or VGB in a 10 ns power-up (project row, iref flowing from the start of the ramp) | at most 3.9 V | 1.80 V | 1.98 V (ff_cold) | extracted |
| Output ring-down after a kick | at most 1 mV | 0.00002 mV | 0.00002 mV (ff_hot) | extracted |
| K with the integration model | above 1 | 3.07 | 2.87 (ff_cold) | extracted |
| abs(delta) with the integration model | below 1 | 0.92 | 0.93 (ss_hot) | extracted |
| S21 / S11 / S22 with the integration model (project rows) | 9 / -6 / -4 dB | 13.6 / -9.3 / -13.0 dB | 11.1 / -8.6 / -10.3 dB | extracted |
| Ring-down with the integration model | at most 1 mV | 0.00002 mV | 0.00002 mV (ff_hot) | extracted |
| Ground tolerance, RF pins without pad or bond (stretch 100 pH) | at least 50 pH | 300 pH or more | 300 pH or more | extracted |
| Ground return, metal from each degeneration resistor or replica to its pin (project row) | at most 0.5 ohm | 0.38 ohm | | drawn layout, resistance extraction |
| Source metal of M1, M2 or a replica against its degeneration (project row) | at most 5 % | 2.8 % (M2) | | drawn layout, resistance extraction |
| Model S21 at 3.96 GHz against a -25 dBm tone | within 0.7 dB | 0.05 dB | 0.06 dB (ss_cold) | model against extracted |
| EVM of hopping OFDM at -14.0 dBm (project row) | at most -27 dB | -36.5 dB | -33.6 dB (ss_cold) | model |
| EVM of one band alone at -14.0 dBm (TFC 5 to 7, printed) | | -33.1 dB | -29.4 dB (ss_cold, TFC 7) | model |

The largest input that the datasheet allows is -6 dBm of available power at 3.96 GHz. Up to it
every terminal pair of M1, M2 and M3 stays within the ratings that the SkyWater SKY130 PDK
documentation gives for nfet_01v8 (section Device Details, 1.8V NMOS FET: VDS and VGS of 0 to
1.95 V, VBS of +0.3 to -1.95 V), at every corner, in 16 mismatch samples at ff_cold and at the
eight crossings of doc/crossings.md. The kit gives no rating of its own for VDG, VDB or VGB. VDG
is held to 1.95 V like the gate oxide's other pairs. VDB and VGB are held to 3.9 V, which is not
a rating but the bound that the documented VDS (or VGS) and VBS ranges imply together. M1's
drain sets the largest input: its VDS reads 1.88 V in the worst sample at ff_cold, 1.85 V at
ff_cold itself and 1.87 V at the worst crossing. The sweep stops at -6 dBm, so no larger input
has been judged.

The ground return row comes from `signoff run signoff/core.toml`, which runs Magic's resistance
extraction of vss1 and vss2 on the drawn core. The worst return is the stage-2 replica's, and
each Rs1 and Rs2 leg sees 0.06 ohm. The same run gives the source metal row, the metal from each
RF device's or replica's source terminals to its degeneration resistor, taken from an extraction
with the n-diffusion contacts at 0 ohm, since those belong to the transistor's model. It reads
2.0 % for M1 and 2.8 % for M2 (0.20 and 0.13 ohm). Added in series to the extraction, the ground
and source metal lower S21 by 0.12 dB, to 10.75 dB at ss_hot (design notes, "What the
capacitance-only extraction leaves out").

The ground tolerance is the largest single inductance from the joined grounds to board ground,
with both ports on board ground and the 1 nH supply branch kept, at which K stays above 1 and
abs(delta) below 1 from 0.1 to 20 GHz. The sweep connects the ports at the core's pins, without
the pads and bonds of the RF pins, so it is a stress figure and not the supported connection.
The sweep stops at 300 pH, so 300 pH means that no step failed. With the pads and bonds kept, K
falls below 1 well short of 300 pH. That statement, and those on an off-die source and separate
down-bonds above, come from runs of the extracted core in variants of the integration model that
no bench of the project repeats. The first cut, stable only with an ideal ground, reached 45 pH
at ff_cold.

The mismatch of the bias mirrors shows as a spread of the drain currents. Over the 16 samples at
tt, M1 runs at 4.62 to 5.33 mA (sigma 3.8 %) and M2 at 9.13 to 9.80 mA (sigma 2.2 %), and the
DC power spans 26.5 to 28.5 mW (`signoff sim signoff/driver.toml power --corner tt --samples 16`
on the core of commit bb58da9, extracted with the fingers merged). The power bench prints these
currents as id1_ma and id2_ma.

Outside CI, `make crossings` ran sparam, compression and power at the eight corner crossings
that the five corners leave out, for both band groups on their extracted cores, and every row it
judges held there (doc/crossings.md, whose headers name the commit of netlist/ and layout/).
`make cw` recorded the steady CW P1dB of band group 1 at tt and ss_hot on the extraction
(doc/cw.md, with netlist/ and layout/ at commit bb58da9).
`make evm` drives a hopping 128-tone OFDM signal through the model of every corner of both band
groups (doc/evm.md), and each model file names the run that it was fitted from. After the
sign-off, `make test` compares model/tt.txt and model/bg3/tt.txt with the fit that the same
run's model bench made, and fails when S21 at a band centre differs by more than 0.1 dB or
2 degrees, so the model files cannot fall behind the core.
The main curves at every corner are in doc/plots/sparam_corners.png and
doc/plots/compression_corners.png, drawn by `make plots` from the folder of a `signoff run`.

What is still unmet or not built (the faults that are listed misses, and band group 3's ground
return and RF pins) is listed in signoff/pending, which CI prints
on every run.

## Band-group-3 version

The same driver is built a second time in IHP SG13G2 for band group 3 (bands 7 to 9, 6.336 to
7.920 GHz), from the kit's 1.2 V core supply (1.08 to 1.32 V) over -40 to 105 C. It keeps the
topology, the block split, the two grounds and the integration model, and netlist/bg3/ holds
its blocks under the same names and ports. The benches are shared: each configuration names its
band group and driver files. Its core is drawn too (layout/bg3/core.tcl), and every figure below
comes from `signoff run signoff/driver_bg3.toml` on its capacitance-only extraction, at the five
corners (tt at 1.2 V and 27 C; ss_hot, ss_cold, ff_cold and ff_hot as for band group 1, at 1.08
or 1.32 V with the kit's bcs or wcs passives) and 16 mismatch samples at tt, in `signoff run
signoff/driver_bg3.toml` on a clean clone at commit 2ee6bb6.

| Figure | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| S21 in band | at least 9 dB | 15.5 dB | 11.7 dB (ss_hot) | extracted |
| S11 / S22 in band | -6 / -4 dB | -10.7 / -6.8 dB | -10.2 / -5.8 dB (ss_hot) | extracted |
| K / abs(delta), 0.1 to 40 GHz | above 1 / below 1 | 3.70 / 0.98 | 3.30 (ff_cold) / 0.98 (ff_hot) | extracted |
| S21 / S11 / S22 / K with M3's well junctions (project rows) | 9 / -6 / -4 dB / 1 | 15.0 / -10.5 / -7.6 dB / 3.41 | 11.4 / -10.2 / -6.6 dB / 3.08 | extracted, with the kit's isolbox model |
| Output P1dB at 7.128 GHz | at least -3 dBm | +3.4 dBm | +1.3 dBm (ss_hot) | extracted |
| DC power at 1.2 V, 27 C | at most 45 mW | 32.6 mW | | extracted |
| Gain at the three band centres, -25 dBm | at least 9 dB | 15.6 dB | 11.9 dB (ss_hot) | extracted |
| S21 / P1dB over mismatch | 9 dB / -3 dBm | 15.3 dB / +3.3 dBm lowest | | extracted, 16 samples |
| Peak VDS, VGS, VDG or VSB up to -6 dBm in / in a 10 ns power-up (project rows) | at most 1.6 V | 1.28 / 1.14 V | 1.38 / 1.22 V (ff_cold) | extracted |
| Peak VDB or VGB up to -6 dBm in / in a 10 ns power-up (project rows) | at most 1.6 V | 1.31 / 1.15 V | 1.42 / 1.24 V (ff_cold) | extracted |
| Package rows, K and S21 (RF pins without bond and pad) | above 1 / 9 dB | 3.59 / 14.8 dB | 3.18 (ff_cold) / 11.1 dB (ss_hot) | extracted |
| Ground tolerance (project row, stretch 100 pH) | at least 50 pH | 175 pH | 120 pH (ff_cold) | extracted |
| Model S21 at 7.128 GHz against a -25 dBm tone | within 0.7 dB | 0.08 dB | 0.13 dB (ss_cold) | model against extracted |
| EVM of hopping OFDM at -14.0 dBm (project row) | at most -27 dB | -40.4 dB | -37.6 dB (ss_cold) | model |

The 1.6 V device-voltage limit is the safe operating area that the SG13G2 model library sets for
sg13_lv_nmos, on every terminal pair. M3 sits in an isolated p-well over nBuLay (the kit's
isolated NMOS) with its body on its own source, so its drain-to-body voltage is its VDS, and every
pair of every device holds up to the largest allowed input of -6 dBm at every corner. With its
body on vss1, M3's drain-to-body voltage had read 2.52 V at ff_cold. The extraction has no well
junctions, so the well bench adds the kit's isolbox model for the drawn well to the extraction,
and its rows hold S21, S11, S22, K and abs(delta) to the specification's limits with it, and K,
abs(delta) and the kick's ring-down with the integration model as well (K 3.00 at ff_cold).

signoff/core_bg3.toml checks the drawn core on its own (KLayout DRC with the kit's decks, LVS
in netgen, S21 of the driver around the extraction at three corners) and ends SIGNOFF OPEN: its
ground-return row is listed in signoff/pending, because Magic's resistance extraction of this
layout joins every resistor head straight to the pin node and holds none of the metal between.
A count of the drawn Metal5 gives about 1.3 ohm from Rs1 to the vss1 pin, over the 0.5 ohm row.
The kit's KLayout deck, as the sign-off runs it, does not report the space rules beside wide
lines (M1.e and M1.f, and Mn.e and Mn.f on Metal2 to Metal5) between two lines that are both
wide, so `make test` also runs `make wide-space`, which checks those rules on the drawn GDS
with layout/bg3/wide_space.py, from the kit's own values, and fails on any place that breaks one.
The core is 300 by 182 um (doc/plots/core_bg3_layout.png) and carries 1.36 pF of extracted
wiring capacitance. The RF pins of this version's integration model have no bond or pad yet.
doc/datasheet.md has the full table, and doc/crossings.md the eight crossings of this version.

## Drawn core

layout/core.tcl draws the core in Magic from the kit's device generators, with hand-placed
wires. The plot in doc/plots/core_layout.png shows the floor plan: the signal runs from rfin on
the left edge to rfout on the right edge, the inductor ports sit on the top edge, and the bottom
row is the vdd decoupling on the vss2 plate. signoff/core.toml checks the core on its own, with
DRC in KLayout's deck and Magic's full rules, LVS in netgen, and S21 of the driver around the
extracted core at three corners. Antenna and density rules are not run, because signoff checks
no antennas and checks density only on a cell marked as a finished tile, which the core is not.

| Figure | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| S21 in band | at least 9 dB | 13.7 dB | 11.1 dB | 15.7 dB | extracted, signoff run signoff/core.toml |
| Ground return (project row) | at most 0.5 ohm | 0.38 ohm | | drawn layout, signoff run signoff/core.toml |
| Source metal against the degeneration (project row) | at most 5 % | 2.8 % | | | drawn layout, signoff run signoff/core.toml |

vss1 is one metal5 plate over stage 1, the bias block and stage 2, with its pin in the middle
over the bias block, and every degeneration resistor, replica resistor and Cdec1 stacked up into
it. vss2 is a metal4 plate over the Rs2 legs that carries its pin, with metal straps to Cg3's
plate (Rcm and the snubber) and to the decoupling. The sources of M1, M2 and both replicas land
on plates with vias on every source stripe, which run onto the heads of their degeneration
resistors. Every RF device and replica has a dummy finger at each end of its diffusion. Each
feedback capacitor sits at its gate with its bottom plate there, and Cc's bottom plate is on g2.

The core is 372 by 189 um (70,308 um2) and carries 5.4 pF of extracted wiring capacitance (the
sum of the extracted capacitors in the netlist of that run). About
3 pF of that is metal4 over metal3 inside the MIM capacitors, which the extraction counts beside
each MIM device, so each MIM reads about 4 % high.

## Using it

| Command | What it does |
|---|---|
| `make` | sets up the Python environment, draws the core, runs every bench at tt on the extraction side by side (`signoff sim` without mismatch samples), prints each bench's result line as it ends and the results table at the end (29 s on 8 cores, the layout included) |
| `make test` | pytest on the measurement code, then `signoff run` on every configuration in signoff/, then `make wide-space`, then the comparison of the committed tt models with that run's fits |
| `make wide-space` | checks band group 3's drawn GDS for the space rules beside wide lines, M1.e, M1.f, Mn.e and Mn.f (layout/bg3/wide_space.py) |
| `make cw` | steady CW compression at 3.96 GHz at tt and ss_hot on the extraction, outside CI, recorded in doc/cw.md (about 10 minutes) |
| `make crossings` | sparam, compression and power at the corner crossings that CI leaves out, for both band groups, recorded in doc/crossings.md (about 4 minutes on 8 cores) |
| `make model` | runs the model bench at the five corners of both band groups, on the netlists that each configuration simulates, and writes each corner's fitted parameters to model/ (band group 1) and model/bg3/ (about 3.5 minutes) |
| `make evm` | drives each band group's hopping OFDM signal through each corner's model, writes doc/evm.md with a section for each group and two plots for each (about 1.5 minutes) |
| `make plots` | draws the S-parameter and compression plots at every corner from build/signoff/driver, the folder that `signoff run signoff/driver.toml` leaves |
| `make datasheet` | rewrites the electrical table of doc/datasheet.md from the same folder |
| `make layout` | draws both cores into build/layout (core.mag and core.gds) and build/layout/bg3 (core.gds with the resistor layers that layout/bg3/extblock.py adds), extracts each with `signoff extract` and writes build/extracted/bg1 and bg3/core_fingers.spice, the extractions with each device's fingers merged, which the driver configurations simulate (about 20 s) |
| `make layout-plot` | draws doc/plots/core_layout.png and core_bg3_layout.png from the GDS files with KLayout's Python module |

`make tables` writes the gm/ID and fT tables of nfet_01v8 and pfet_01v8 into build/tables and
draws doc/plots/gmid_ft.png. For the band-group-3 version it also sweeps the IHP SG13G2 devices
sg13_lv_nmos and sg13_lv_pmos through the kit's own PSP models into build/tables/sg13 and draws
doc/plots/gmid_ft_sg13.png (about 6 s in all). Their tables give ID, gm, gds, Cgg, VDsat and Vth
per um of width against VGS at 27 C, with the L = 0.13 um devices also at ss and ff. Cgg comes
from the gate current of an AC run at 100 MHz, because the instance cgg of the PSP model leaves
out the overlap capacitance. `make budget` recomputes the figures of doc/error_budget.md.

The project needs ngspice 45, Magic, KLayout, netgen, Python 3 with venv, and `signoff`, the
sign-off command installed on the machine, which runs KLayout and Magic for DRC and netgen for
LVS. Both kits must be under $PDK_ROOT. SKY130 serves band group 1, and IHP SG13G2 serves the
band-group-3 configuration, its crossings and `make tables`. `make layout-plot` also needs
KLayout's Python module under $PYTHON_EXE. The last line of `signoff run` is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list. CI runs `.ci/run`, which installs what it uses and calls `make test`.

## Files

| Path | Contents |
|---|---|
| netlist/ | one block a file: stage1, stage2, bias, core, inductor, driver; netlist/bg3/ holds the band-group-3 blocks |
| layout/ | the Magic script that draws the core, and its plot script; layout/bg3/ holds band group 3's script, the KLayout script that adds EXTBlock and nSD to its GDS, the check of the space beside wide lines, and its plot script |
| benches/ | ngspice decks: sparam, compression, function, power, package, ground, cw, the four decks of the model bench in benches/model, and the band-group parameter files that a configuration includes (band_group1.spice, band_group3.spice) |
| chroma_span/ | measurement code run after each deck, the behavioural model and its bench, the OFDM signal and EVM, the well-junction bench, the finger merge of the extractions, sizing tables, error budget, plots and the datasheet table |
| model/ | the behavioural model's fitted parameters at each corner, generated by `make model`, with band group 3's in model/bg3/ |
| signoff/ | driver.toml, core.toml, driver_bg3.toml and core_bg3.toml, their locked limits and the pending list; outside/ holds the configurations of the runs outside CI |
| tests/ | pytest tests, their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | datasheet, error budget, design review table, design notes, crossings, CW and EVM records, plots |
