# chroma-span

chroma-span is a wideband transmit driver amplifier for an automotive UWB chip (car access and
in-cabin presence sensing). It covers MB-OFDM band group 1, bands 1 to 3 (3.168 to 4.752 GHz),
takes a 50 ohm mixer output and drives a 50 ohm antenna filter. It is built in SKY130 at 1.8 V
from the kit's transistors, poly resistors and MIM capacitors.

Two class-A stages with series R-C shunt feedback set the gain by resistor ratios and match both
ports over the whole group (Rin = Rf/(1 + Av)). Stage 1 is a common source at 4.4 mA, stage 2 a
cascode at 9.3 mA. A 50 uA reference current, supplied by the user, feeds two current mirrors
whose diode replicas bias the RF gates through 5 kohm resistors. The three inductors are lumped
(Q = 10 at 4 GHz) and sit outside the core.

```
              VDD ---R1s--- vdd1 (Cdec1)        VDD
                             |                   |
                             L1                  L2
                             |                   |
 rfin --Cin--+-- G1  M1  D1 -+--Cc--+-- G2  M2/M3  D2 -+--Lm--+--Cout-- rfout
             |            |         |              |   |      (lm)
             +--Rf1--Cf1--+         +--Rf2--Cf2----+   Cm
             |                      |                  |
            vb1 <-- bias (iref) --> vb2               VSS
```

## Results

Every figure below is from the schematic (kit transistors, junction areas and estimated wire
loads), from `signoff run signoff/driver.toml` over the five corners (tt; ss, 1.62 V, 105 C, res
and cap low; ss, 1.62 V, -40 C, high; ff, 1.98 V, -40 C, high; ff, 1.62 V, 105 C, low). Mismatch
is 16 fixed-seed samples at tt. The driver's rows are not yet judged on the drawn core (see
below), and the behavioural model is not built yet.

| Figure | Limit | tt | Worst corner | Run |
|---|---|---|---|---|
| S21 in band | at least 9 dB | 19.7 dB | 15.6 dB (ss_hot) | signoff run, schematic |
| S11 in band | at most -6 dB | -9.8 dB | -9.5 dB (ss_cold) | signoff run, schematic |
| S22 in band | at most -4 dB | -8.2 dB | -7.5 dB (ss_hot) | signoff run, schematic |
| Rollett K, 0.1 to 20 GHz | above 1 | 2.08 | 1.90 (ff_cold) | signoff run, schematic |
| abs(delta), 0.1 to 20 GHz | below 1 | 0.89 | 0.91 (ff_hot) | signoff run, schematic |
| S12 in band (stretch) | at most -25 dB | -34.1 dB | -31.7 dB (ss_hot) | signoff run, schematic |
| Output P1dB at 3.96 GHz | at least -3 dBm | +4.6 dBm | +2.6 dBm (ss_hot) | signoff run, schematic |
| DC power at 1.8 V, 27 C | at most 45 mW | 26.1 mW | | signoff run, schematic |
| Gain at the three band centres, -25 dBm | at least 9 dB | 19.8 dB | 15.8 dB (ss_hot) | signoff run, schematic |
| S21 over mismatch | at least 9 dB | 19.4 dB lowest | | signoff run, schematic, 16 samples |
| Output P1dB over mismatch | at least -3 dBm | +4.4 dBm lowest | | signoff run, schematic, 16 samples |
| Peak VDS or VDG at P1dB (project row) | at most 1.95 V | 1.61 V | 1.71 V (ff_cold) | signoff run, schematic |
| Output ring-down after a kick (project row) | at most 1 mV | 0.00003 mV | 0.00003 mV | signoff run, schematic |

The main curves at tt are in doc/plots/sparam_tt.png and doc/plots/compression_tt.png, drawn by
`make plots` from the runs of `make`.

What is still unmet or not built (the model, the driver on the drawn core, the crossings and
the datasheet) is listed in signoff/pending, which CI prints on every run.

## Drawn core

layout/core.tcl draws the core in Magic from the kit's device generators, with hand-placed
wires. The plot in doc/plots/core_layout.png shows the floor plan: the signal runs from rfin on
the left edge to rfout on the right edge, the inductor ports sit on the top edge, and the bottom
row is the vdd decoupling on the vss2 plate. signoff/core.toml checks the core on its own, with
DRC in KLayout's deck and Magic's full rules, LVS, and S21 of the driver around the extracted
core at three corners.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| S21 in band, extracted core | at least 9 dB | 13.7 dB | 11.4 dB | 15.4 dB |

The core is 372 by 189 um (70,308 um2) and carries 5.0 pF of extracted wiring capacitance. About
3 pF of that is metal4 over metal3 inside the MIM capacitors, which the extraction counts beside
each MIM device, so each MIM reads about 4 % high.

## Using it

| Command | What it does |
|---|---|
| `make` | sets up the Python environment, runs the four benches at tt through `signoff sim` and prints the results table |
| `make test` | pytest on the measurement code, then `signoff run` on every configuration in signoff/ |
| `make cw` | steady CW compression at 3.96 GHz at tt and ss_hot, outside CI, recorded in doc/cw.md (about 4 minutes) |
| `make crossings` | sparam and power at the corner crossings that CI leaves out, recorded in doc/crossings.md (about 30 s) |
| `make layout` | draws the core into build/layout (core.mag and core.gds) |
| `make layout-plot` | draws doc/plots/core_layout.png from the GDS with KLayout's Python module |

`make tables` writes the gm/ID and fT tables of nfet_01v8 and pfet_01v8 into build/tables and
draws doc/plots/gmid_ft.png. `make budget` recomputes the figures of doc/error_budget.md.

The project needs ngspice 45, the SKY130 kit under $PDK_ROOT, Python 3 with venv, and `signoff`,
the sign-off command installed on the machine. The last line of `signoff run` is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list. CI runs `.ci/run`, which installs what it uses and calls `make test`.

## Files

| Path | Contents |
|---|---|
| netlist/ | one block a file: stage1, stage2, bias, core, inductor, driver |
| layout/ | the Magic script that draws the core, and its plot script |
| benches/ | ngspice decks: sparam, compression, function, power |
| chroma_span/ | measurement code run after each deck, sizing tables, error budget, plots |
| signoff/ | driver.toml and core.toml, their locked limits and the pending list |
| tests/ | pytest tests, their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | error budget, design review table, design notes, plots |
