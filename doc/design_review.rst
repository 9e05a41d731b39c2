Design review
=============

The plan was read against the specification, the kit's model files and signoff's manual before
design work, with hand calculations and no simulation (findings R1 to R12), and a second reading
raised case S1. The first cut was run through stress cases at single corners (a supply and
ground model, added parasitics, steady CW compression, power-up and noise), and its measurement
code was tried against 27 slips, each applied to a copy (V1 to V7). The changed plan for
grounds, supply and band group 3 was read again (W1 to W4). The drawn core, the model and the
band-group-3 schematic were then read, with one bench run at one corner wherever a figure was
needed, and the measurement and model code was tried against 43 slips (X1 to X10). Y5, from the
reading of the modes plan, replaces the first fix for X6. The redrawn band-group-1 core was read
again from its extraction, with nine benches at single corners, a resistance extraction and 37
slips in the measurement and model code (Z1 to Z8). The table keeps the failing case, its
severity, the fix or the reason for none, and the test or run that covers it. W2 and W4 also
bind the band-group-3 version, whose rows are W2-bg3 and W4.

Unless a row says otherwise, a figure in the last column is from ``signoff run
signoff/driver.toml`` on the extracted core at the five corners.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Slow transistors were paired with high passives, so Rf and gm moved together and flattered
       S21. ff with high passives (lowest K) was never run.
     - high
     - Five corners, each with its worst passives and supply (tt, ss_hot, ss_cold, ff_cold,
       ff_hot). The opposite pairings are run once outside CI.
     - The locked corners in every ``signoff run``. ``make crossings`` ran the eight crossings
       once outside CI (doc/crossings.md).
   * - R2
     - A short Rb1 as the planted fault moves S21 by 0.1 to 0.4 dB and catches nothing.
     - high
     - The circuit fault became Cf1 at a tenth of its value, aimed at S11.
     - ``tests/faults/cf1_tenth.patch``, drawn in the layout too. With Rf1 = 285 ohm the slip
       lifts S11 only to -7.81 dB at ss_hot on the extracted core, so it is not caught and is
       listed as a miss in ``signoff/pending``. ``tests/faults/cin_tenth.patch`` (S11 -3.03 dB
       at ff_hot) and ``tests/faults/psource2_copied.patch`` (S21 2.45 dB at ss_hot) are caught.
   * - R3
     - LVS does not compare resistor bodies, so a short resistor in the layout passes LVS.
     - high
     - signoff's LVS does compare resistor length, so a short Rf1 fails LVS before any row. The
       layout fault is a metal2 shield under Cf1 and Cc, which adds about 0.48 pF at D1 and
       which LVS cannot see.
     - ``tests/faults/d1_shield.patch`` in ``signoff/core.toml``, caught by ``s21_min`` on the
       extracted core (6.78 dB at ss_hot, signoff run).
   * - R4
     - Cin of 1 pF and M1's Miller capacitance left S11 near -3.6 dB at ss_hot.
     - high
     - Cin, Cf1, Cf2 and Cout of 6 pF, Cc of 5 pF, L1 resonating D1 near 3.4 GHz, Rf1 sized from
       the complex gain.
     - ``s11_max`` at every corner (worst -8.80 dB at ss_cold).
   * - R5
     - A fast VDD edge lifts G2 through Cc and Cf2, and a reading taken early gives a wrong pdc.
     - medium
     - VDD ramps over 1 us and pdc is read over the window 550 to 600 ns after the ramp. The post script fails unless the
       current agrees within 1% over its last two 50 ns windows, and prints the start-up peak.
     - The power bench, and ``tests/test_power.py`` on a drifting current.
   * - R6
     - M1's drain sits at 1.98 V at ff_cold without a supply drop.
     - medium
     - R1s (76 ohm) and Cdec1 feed stage 1.
     - Project row ``device_voltage`` at every corner (worst 1.74 V at ff_cold).
   * - R7
     - Cm at the port side needs 7.5 mA of fundamental current at -3 dBm.
     - medium
     - Cm (0.5 pF) at D2 with Lm = 2.7 nH, so the drain sees about 92 - j26 ohm
       at 3.96 GHz (hand calculation) rather than the 25 ohm of Cm at the port.
     - ``op1db`` at every corner and over mismatch (worst +2.56 dBm at ss_hot, +4.05 dBm lowest
       over mismatch).
   * - R8
     - Extracted compression runs could exceed the CI time.
     - medium
     - Compression runs 30 cycles at 40 points a cycle (1,200 output points).
     - One extracted run at tt takes 106 s against 6 s on the schematic (signoff sim compression,
       tt). The whole ``.ci/run`` time is recorded in doc/design_notes.md.
   * - R9
     - A 13 dB typical target leaves about 9.4 dB at ss_hot.
     - medium
     - Typical S21 target of 14.5 dB at the worst in-band frequency.
     - ``s21_min`` at ss_hot (11.4 dB, against 13.7 dB at tt).
   * - R10
     - Three tones together put third-order products on the measured bins.
     - low
     - One tone at each band centre, each in its own run.
     - The function bench, and ``tests/test_function.py`` with a known answer.
   * - R11
     - abs(delta) below 0.9 cannot hold at 0.1 GHz.
     - low
     - abs(delta) is budgeted at 0.9 in band and below 1 everywhere.
     - ``delta_max`` at every corner (worst 0.903 at ff_hot).
   * - R12
     - res_high_po's head alone is 345.8/(w + 0.16) ohm, and M2 sits near its replica's drain
       voltage.
     - low
     - Noted in the plan. Both feedback resistors use w = 2.85 um. The degeneration, damping
       and snubber resistors of a few ohms are wide legs in parallel.
     - Review table only.
   * - S1
     - The power-up run has no RF and no maximum step, so a 4 GHz internal oscillation growing
       with a 5 ns time constant is damped numerically at 1 ns steps and the output looks quiet.
     - high
     - After the power-up run the power bench kicks the input with a 100 ps, 0.2 V pulse from the
       settled point and runs 100 ns at a 10 ps maximum step. The post script fails when any
       watched node (output, both drains, both gates) has not decayed by ten times, and the
       residual output excursion is a project row.
     - Project row ``quiet_output`` at every corner, and ``tests/test_power.py`` on a growing
       4 GHz oscillation.
   * - V1
     - Stable only with an ideal ground. With both ports on board ground and one inductance from
       the core's ground to board ground, K fell below 1 at 20 pH with an ideal supply, and at
       0.3 nH the kick never decayed (1.45 V peak to peak at 3.17 GHz at tt).
     - high
     - Stage 2 and the output return on their own pin vss2. The gain came back to budget with
       source degeneration, so that resistor ratios set more of it. The package bench holds the
       integration model, and a second bench sweeps one common ground inductance with the
       supply branch kept. The first cut held only 45 pH at ff_cold in that sweep.
     - Project rows on the package bench at every corner (K 3.42 at worst, abs(delta) 0.903,
       S21 11.3 dB, S11 -8.9 dB, S22 -7.5 dB, ring-down below 0.0001 mV) and
       ``ground_tolerance`` (220 pH at ff_cold, 300 pH or more elsewhere).
   * - V2
     - The MIM bottom plates and the wiring took S22 from -8.17 to -5.65 dB at ss_cold and S21
       down by 1 dB at ss_hot before any extraction.
     - medium
     - The bottom plates and 30 fF of wiring at g1, d1, g2, the cascode node and d2 went into
       the schematic, and Lm, L1 and L2 were re-centred with them. The drawn core replaced the
       estimates with its extraction.
     - ``s22_max`` at every corner (worst -7.01 dB at ss_hot).
   * - V3
     - VDS3 is VGS3 less L2's DC drop, not VGS3, and M1's drain idles near 1.35 V, not 1.5 V.
     - low
     - The comments in stage2.spice, bias.spice and core.spice were corrected, and
       inductor.spice states the DC resistance (2.51 ohm per nH).
     - ``device_voltage`` at every corner.
   * - V4
     - The compression bench's figure sits below the steady CW P1dB, and the design notes said
       the opposite.
     - low
     - The note was corrected. The bench's figure stays the row. ``make cw`` holds each step for
       1 us and checks that two late windows agree.
     - doc/cw.md (steady +5.17 dBm against +4.85 dBm fast at tt, +3.16 against +2.95 dBm at
       ss_hot, both on the schematic).
   * - V5
     - A 10 ns supply edge lifts G2 for hundreds of ns and draws three times the idle current.
     - low
     - The power bench adds a 10 ns power-up and prints the peak VDS and VDG of M1, M2 and M3 in
       either polarity.
     - Project row ``powerup_device_voltage`` at every corner (worst 1.73 V at ff_cold).
   * - V6
     - 11 of 27 slips in the measurement code passed every test, and three tests could not fail.
     - medium
     - A test with a known answer for each slip, in both orders where a worst is picked. The
       three tests now call the package.
     - pytest, in ``tests/test_sparam.py``, ``tests/test_compression.py``, ``tests/test_tone.py``,
       ``tests/test_power.py`` and ``tests/test_entry_points.py``. The runs of each test against
       its slip were not recorded.
   * - V7
     - At 20 GHz abs(S22) was -0.12 dB and mu 1.01.
     - low
     - A 49 ohm and 0.1 pF snubber from lm to vss2. 6.5 ohm in series with Cm alone did not
       help, since Lm isolates D2 from the port at 20 GHz.
     - ``k_min`` and ``package_k_min`` at every corner. abs(S22) at 20 GHz is -2.6 to -4.3 dB
       and mu 1.35 to 1.64 (scratch runs of the sparam deck on the schematic).
   * - W1
     - With the package, vdd sees about 1.3 nH against 3 pF of decoupling, which resonates at
       2.5 GHz, so S21 could lose 3.8 dB at the low band edge.
     - high
     - Cdec of 30 pF with two of its five squares behind 6.5 ohm, M3's gate with its own RC to
       vss2, and L2 chosen on the package bench with the supply branch present.
     - ``package_s21_min`` and the other package rows at every corner (S21 11.3 dB at ss_hot
       against 11.4 dB without the package).
   * - W2
     - A substrate split under stage 2 has no isolation layer that both kits and signoff agree
       on.
     - medium
     - vss2 is metal only. The substrate, every tap and every body stay on vss1, and stage 2 has
       a body port.
     - LVS of the drawn core in ``signoff run signoff/core.toml``. The band-group-3 core is not
       drawn yet.
   * - W3
     - A 100 pH tolerance could not be reached by gain alone without S21 falling below 9 dB.
     - medium
     - The tolerance is a row of at least 50 pH at every corner, with 100 pH as a stretch row.
     - ``ground_tolerance`` and ``ground_tolerance_stretch`` (220 pH at worst).
   * - W2-bg3
     - The band-group-3 core cannot keep two substrate grounds apart on SG13G2, and its rows on
       the extracted core would stay pending for good if the core were never drawn.
     - medium
     - netlist/bg3 keeps vss2 metal only, with every body and the substrate on vss1 and a body
       port on stage 2, as band group 1 does. The core is listed as not drawn in the pending
       list, and its rows are judged on the schematic with estimated loads until it is.
     - ``signoff run signoff/driver_bg3.toml`` on the schematic, and the pending row
       band-group-3-core.
   * - W4
     - At 1.08 V M2 keeps only 0.27 to 0.32 V at ss_cold, and M3's room at ff_hot ignored L2's DC
       drop. Widening M3 was offered for ff_hot, where it does not help.
     - low
     - M2 is budgeted at ss_cold and M3 at ff_hot. M3 is twice M2's width (400 um), which lowers
       VGS3, so M2 idles at 0.312 V against a VDsat of 0.245 V at ss_cold. L2 is 1.2 nH, 80 mV of
       DC drop at tt, so M3 keeps 0.63 V of VDS at tt. The tracking replica was not needed.
     - ``op1db`` and ``device_voltage`` of ``signoff run signoff/driver_bg3.toml`` on the
       schematic: +1.3 dBm at ss_hot, +1.7 dBm at ss_cold and +1.9 dBm at ff_hot, and at most
       1.38 V against 1.6 V.
   * - X1
     - The drawn core ran vss1 as one narrow metal1 trunk to a pin at the far left edge, with Rs1
       on a long strap to it. A resistance extraction puts nearly a whole degeneration resistor
       in that path, which the capacitance-only extraction cannot see, and S21 and S11 move with
       it.
     - high
     - The ground returns are redrawn wide, with the vss1 and vss2 pins beside the devices they
       serve. A command bench ``ground_return`` in ``signoff/core.toml`` extracts the
       resistance of both ground nets and prints the resistance from each degeneration resistor
       and replica to its pin.
     - Row ``ground_return`` of ``signoff run signoff/core.toml`` (at most 0.5 ohm): 0.38 ohm
       at worst (the stage-2 replica) and 0.06 ohm from Rs1 and Rs2, against 8.6 ohm from Rs1 and
       52 ohm from the stage-2 replica on the first drawn core. Every row on the redrawn
       extraction, all met (``.ci/run`` at commit 27f6002).
   * - X2
     - At ff_cold M1's VDS passes the 1.95 V rating at inputs below the datasheet's largest
       (+2 dBm at 3.96 GHz). The device-voltage row read only the first step past P1dB and took
       the signed maximum.
     - high
     - The device voltages are read as magnitudes on every terminal pair, the body included, up
       to the datasheet's largest input at every corner.
     - Project rows ``device_voltage``, ``device_voltage_body`` and ``body_forward_bias`` at every
       corner, and their power-up twins. The datasheet's largest input came down from +2 to
       -6 dBm, where M1's VDS reads 1.94 V at ff_cold (2.16 V at +2 dBm). ``.ci/run`` at commit
       27f6002.
   * - X3
     - Band group 3. M3's body is on vss1, so its drain-to-body voltage is VDS2 + VDS3, which
       passes the 1.6 V safe-operating-area limit of the SG13G2 model library near P1dB. The
       row watched VDS and VDG only.
     - high
     - M3 sits in an isolated p-well over nBuLay (the kit's isolated NMOS) with its body on casc,
       so its drain-to-body voltage is its VDS. The kit's process specification gives the n+ to
       p-well breakdown only as a 12 V process-control target, which does not replace the 1.6 V.
       The well's junctions, which the capacitance extraction leaves out, are added by the well
       bench from the kit's isolbox model.
     - Project rows ``device_voltage_body`` and ``powerup_device_voltage_body`` of
       signoff/driver_bg3.toml on the extraction at every corner, up to -6 dBm (1.42 V at
       ff_cold, M1's drain to body, with M3's at 1.24 V, ``.ci/run`` at commit c5592ba), and the
       well rows.
   * - X4
     - Band group 3. The rppd legs of Rs1 and Rs2 are shorter than the kit's 0.50 um minimum
       (Rppd.e), so the core cannot be drawn as simulated.
     - high
     - Legs of l = 0.5 um widened to 27 um (Rs1) and 32.8 um (Rs2) to keep their values. The
       replicas' resistors were already 0.6 um long. Every row rechecked on the schematic at
       five corners and 16 samples before drawing.
     - DRC of signoff/core_bg3.toml on the drawn core.
   * - X5
     - The replicas sit alone in their own rings with no dummy fingers, so their stress differs
       from that of the RF devices and the drain currents move away from the mirror ratios.
       Magic writes no sa or sb, so no extracted run can show it.
     - medium
     - Dummy fingers on continuous diffusion at both ends of every replica and RF device.
     - The drain currents ``id1_ma`` and ``id2_ma`` that the power bench prints (M1 4.76 to
       5.34 mA and M2 8.99 to 9.83 mA over 16 samples at tt), and doc/plots/core_layout.png.
       No extracted run shows the stress effect itself, because Magic writes no sa or sb.
   * - X6
     - The bottom plates of Cf1 and Cc sit on D1 and that of Cf2 on D2. From schematic to
       extraction S21 falls at the high band edge, S22 rises, and the ripple within band 3
       grows past the error budget's allowance at every corner but ff_hot.
     - medium
     - Each feedback branch is reversed so that its capacitor sits at the gate (G1, Cf1, Rf1, D1
       and G2, Cf2, Rf2, D2). The plates of Cc and Cf2 on the interstage node are counted when
       L1 is tuned, and L1, L2 and Lm are re-centred on the extraction.
     - The ripple ``flatness_db`` that the sparam bench prints at every corner, with one figure
       for each band: 0.72 dB at tt, met at tt, ss_hot and ff_hot, and 1.08 dB at ss_cold after
       fourteen inductor sets were tried (doc/design_notes.md). Not met at every corner, so it
       has no row.
   * - Y5
     - The first fix for X6 moved the bottom plates of Cf1 and Cf2 off the drains. At RF a 5 to
       6 pF capacitor ties its two plates together, so the move hardly changes the drain's load.
     - high
     - Dropped for the reversed feedback branches of X6.
     - As X6.
   * - X7
     - The integration model had no bond or pad on the RF pins. Adding them lowers S21 at
       ss_hot, and more so with X1's trunk.
     - medium
     - A bond and a pad on each RF pin in the package bench, which the datasheet states.
     - The package rows at every corner (``package_s21_min``, ``package_s11_max``,
       ``package_s22_max``, ``package_k_min``, ``package_delta_max`` and
       ``package_quiet_output``): S21 11.4 dB and K 3.53 at worst (``.ci/run`` at commit
       27f6002). Band group 3 has no bond or pad yet (pending row band-group-3-rf-pins).
   * - X8
     - 13 of 43 slips in the measurement and model code passed every test. The serious ones were
       a dropped conjugate on a complex residue in the S21 fit, S12 read as S21 by the model
       bench, min for max in the noise figure's worst point, onoise over R in place of onoise
       squared over R in the model's noise, and a flatness window that missed the band's edge
       points. The minor ones were fit_errors' band window, a right-half-plane pole accepted on
       load, the spectrum plot's worst corner and a repeated Touchstone frequency accepted.
     - medium
     - A test with a known answer for each slip, in both orders where a worst is picked.
     - pytest: ``tests/test_model_fit.py`` (a Q = 2 resonance with a complex residue over the
       whole fit range, fit_errors' window, unstable poles on load),
       ``tests/test_model_bench_runs.py`` (S21 against S12, the noise worsts at either band
       edge, the measure step run to the end with its saved noise table),
       ``tests/test_flatness.py``, ``tests/test_evm_worst.py`` and ``tests/test_touchstone.py``.
       The runs of each test against its slip are not recorded.
   * - X9
     - Claims that no run backed. The datasheet said the 1 us ramp was covered for device
       voltages, this table said who did the work and that each V6 test failed on its slip, the
       error budget's eight-seed figure was not what its generator runs, the README listed IHP
       for the tables only, left out KLayout and netgen and presented DRC as complete, and
       doc/cw.md did not say that it ran on the schematic without wire loads. Two bench
       comments said that the bias nodes stay at their idle value through a tone.
     - low
     - doc/datasheet.md names the 10 ns power-up as the run that records device voltages. This
       table says what was run and that V6's runs against the slips were not recorded.
       doc/error_budget.md takes its figures from the output of ``make budget``. README.md
       lists every tool and kit and the DRC rules that are not run. doc/cw.md states its
       netlist. The comments in benches/compression.spice and benches/model/tones.spice now say
       that the tone pulls G2 down and Rb2 brings it back over 100 to 250 ns.
     - Reading.
   * - X10
     - Band group 3. The estimated wire loads on the RF nodes are about half of what the
       band-group-1 extraction shows on devices of the same size, with none at the cascode node.
     - low
     - Raised to 60 to 100 fF before drawing and every row rechecked on the schematic, then
       replaced by the extraction of the drawn core.
     - Every row of signoff/driver_bg3.toml on the extraction.
   * - Z1
     - The metal between the RF sources and their degeneration resistors was in no row: 1.32 ohm
       on Rs1 (13 %) and 0.86 ohm on Rs2 (18 %), worth 0.7 dB of S21 at ss_hot and tt. Each
       source stripe reached a 0.8 um metal2 bar through one via1.
     - medium
     - Source plates under M1, M2 and both replicas, with a via column on every source stripe.
       chroma_span.ground_return gives the metal from each device's source terminals to its
       legs, with the n-diffusion contacts left to the device model, and the project row
       source_metal holds it to 5 % of the degeneration. Both metal figures were added in series
       to the extraction once (design notes).
     - ``signoff run signoff/core.toml``: source_metal 2.79 % (M2, 0.135 ohm), M1 2.04 %
       (0.197 ohm), ground_return 0.378 ohm. S21 with the metal in series 13.32 dB at tt and
       10.75 dB at ss_hot. ``tests/test_ground_return.py``.
   * - Z2
     - M1's VDS at the largest input sat 6 to 12 mV under 1.95 V at ff_cold and its low-supply
       crossing, with no mismatch sample at a fast corner and no compression in ``make
       crossings``.
     - medium
     - Device-voltage rows over 16 mismatch samples at ff_cold in both driver configurations,
       and compression in ``make crossings``. On the core of commit 67252ad 8 of the 16 samples
       passed 1.95 V. With the shorter Rf2 M1's drain swings less, and -6 dBm holds everywhere.
     - device_voltage_mismatch: 1.880 V at worst. doc/crossings.md: 1.869 V at worst
       (ss_cold_1v98_high). The datasheet names the sample as the case nearest the rating.
   * - Z3
     - S22 fell to -5.66 dB at ss_hot with the redraw, where D2 sees about 101 ohm.
     - medium
     - Rf2 shortened from l = 8 to 5.4, L2 from 5 to 12 nH, Lm from 2.2 to 3.3 nH and Cm from a
       15.7 to a 13 um square, with stage 2 kept at 100 fingers and 9.4 mA. Six recorded
       attempts are in the design notes. -9 dB was not reached with the ripple at most 1.1 dB
       and S21 at ss_hot at least 10.7 dB.
     - Project row s22_match (at most -8 dB): -8.37 dB at ss_hot. Ripple 1.02 dB and S11
       -7.26 dB at ss_cold, S21 at ss_hot 10.87 dB, OP1dB at ss_hot +2.11 dBm, 27.4 mW at tt.
   * - Z4
     - The model files, doc/evm.md, doc/cw.md and doc/crossings.md came from the first drawn
       core, and the tt model was 0.5 to 0.85 dB high against the current extraction.
     - medium
     - ``make model``, ``make evm``, ``make cw`` (now on the extraction) and ``make crossings``
       rerun on the core of commit bb58da9, each record naming it. After the sign-off,
       ``make test`` compares model/tt.txt and model/bg3/tt.txt with the fit that the same
       run's model bench made (chroma_span.model_current, 0.1 dB and 2 degrees at the band
       centres).
     - The model-current step of ``make test``, ``tests/test_model_current.py``.
   * - Z5
     - 12 of 37 slips in the measurement and model code passed every test, among them the
       model's drive divided by the complex S21, s21_error_db without its magnitude, the
       forward body bias over every step and DC power from the last supply sample.
     - medium
     - A test with a known answer for each slip, numpy's ComplexWarning as an error in
       pytest.ini, and an S21 fit that raises its order until it fits, so that its answer no
       longer hangs on the BLAS kernel.
     - pytest, including ``tests/test_model.py``, ``test_model_bench_runs.py``,
       ``test_compression.py``, ``test_power.py``, ``test_power_up.py``,
       ``test_ground_return.py``, ``test_touchstone.py``, ``test_ofdm.py`` and ``test_evm.py``.
       Each new test was seen to fail with its slip applied to a working copy. The suite passes
       under OPENBLAS_CORETYPE Haswell, Prescott, Sandybridge, Nehalem and Zen. SkylakeX was
       not run, since this machine has no AVX-512.
   * - Z6
     - The body row's 3.9 V read like a rating, and M3's VGB of 2.0 V at ff_cold was not
       explained.
     - low
     - The 3.9 V is called the bound that the documented ranges imply, and M3's VGB is
       explained, in signoff/driver.toml and the datasheet.
     - Reading.
   * - Z7
     - Replica 1 has three active fingers, so its right-hand dummy sat on its drain and gate
       node.
     - low
     - The dummy's far side and gate go to the source, which makes it an off device that
       netlist/bias.spice now carries.
     - LVS of ``signoff run signoff/core.toml`` and the extracted netlist (xbias_replica1 to
       xbias_rsource1, gate on xbias_rsource1).
   * - Z8
     - Rs1, Rs2, Rcm and Rdamp are legs 30.16 um wide and 0.51 um long whose value is mostly the
       contact head, whose spread at that width the kit does not characterise.
     - low
     - Left as drawn, with the risk stated in the datasheet.
     - Reading.
   * - D1
     - The documents overstated the ground sweep without RF pads and bonds, an off-die rfin
       source, separate down-bonds and a power-up without iref.
     - medium
     - Each statement corrected, the failing cases named.
     - Reading of README.md and doc/datasheet.md.
   * - D2
     - The Metal4 combs of band group 3 left 0.22 um between straps 0.68 um wide that run side
       by side over 2.9 um, at 66 places, against the 0.24 um of M4.e. The kit's KLayout deck, as
       the sign-off runs it, reported none of them.
     - high
     - The straps are 0.66 um wide. ``make test`` runs ``make wide-space``, which checks M1.e,
       M1.f, Mn.e and Mn.f on the band-group-3 GDS with layout/bg3/wide_space.py and fails on
       any place that breaks one.
     - ``make wide-space`` (no place on Metal1 to Metal5), tests/test_wide_space.py, and DRC and
       LVS of ``signoff run signoff/core_bg3.toml``.
