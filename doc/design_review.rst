Design review
=============

The plan was reviewed before design work by reviewers who had no part in it (findings R1 to
R12). A second reading of the plan and the specification raised case S1. The table keeps the
failing case, its severity, the fix or the reason for none, and the test or run that covers it.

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
     - The locked corners in every ``signoff run``. The crossings are not run yet.
   * - R2
     - A short Rb1 as the planted fault moves S21 by 0.1 to 0.4 dB and catches nothing.
     - high
     - The circuit fault became Cf1 at a tenth of its value, aimed at S11.
     - ``tests/faults/cf1_tenth.patch``. With Rf1 = 314 ohm the slip lifts S11 only to -7.92 dB
       at ss_hot (signoff run, fault copy), so it is not caught and is listed as a miss in ``signoff/pending``.
       ``tests/faults/cin_tenth.patch`` (S11 -2.64 dB at ff_hot) is caught.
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
     - ``s11_max`` at every corner, on the schematic (worst -9.46 dB at ss_cold, signoff run).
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
     - Project row ``device_voltage`` at every corner (worst 1.71 V at ff_cold, signoff run, schematic).
   * - R7
     - Cm at the port side needs 7.5 mA of fundamental current at -3 dBm.
     - medium
     - Cm (0.5 pF) at D2 with Lm = 1.5 nH, so the drain sees about 65 ohm
       at 3.96 GHz (hand calculation) rather than the 25 ohm of Cm at the port.
     - ``op1db`` at every corner and over mismatch (worst +2.64 dBm at ss_hot, signoff run, schematic).
   * - R8
     - Extracted compression runs could exceed the CI time.
     - medium
     - Compression runs 30 cycles at 40 points a cycle (1,200 output points).
     - One extracted run at tt takes 1 min 48 s against 6 s on the schematic (signoff sim, with
       the cascode probe renamed to the extracted net xstage2_casc).
   * - R9
     - A 13 dB typical target leaves about 9.4 dB at ss_hot.
     - medium
     - Typical S21 target of 14.5 dB at the worst in-band frequency.
     - ``s21_min`` at ss_hot (15.6 dB, signoff run, schematic).
   * - R10
     - Three tones together put third-order products on the measured bins.
     - low
     - One tone at each band centre, each in its own run.
     - The function bench, and ``tests/test_function.py`` with a known answer.
   * - R11
     - abs(delta) below 0.9 cannot hold at 0.1 GHz.
     - low
     - abs(delta) is budgeted at 0.9 in band and below 1 everywhere.
     - ``delta_max`` at every corner (worst 0.915 at ff_hot, signoff run, schematic).
   * - R12
     - res_high_po's head alone is 345.8/(w + 0.16) ohm, and M2 sits near its replica's drain
       voltage.
     - low
     - Noted in the plan. Both feedback resistors use w = 2.85 um.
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
