Crossed corners
===============

Pegrin converts a 2 to 12 GHz differential input to a 1 GHz IF with a gain set by a 4-bit code. The locked corners
pair slow devices with the low supply and fast devices with the high supply, at -40 C and at 105 C. The
specification allows 2.375 to 2.625 V at any temperature from -40 to 105 C, so the other pairings are legal too, and
the kit lets the bipolar corner (hbt) move apart from the resistor and capacitor corners. We ran six such crossings by
hand, outside CI, on the benches the channel already has.

What the crossings stress
-------------------------

The CE collector is held at vcc - 1.3 V and the follower and quad levels follow vcc, so the collector-emitter voltages
grow with the supply while Vbe falls with temperature. Slow devices at the high supply and 105 C (ss_high_hot) are
therefore the closest to the 1.6 V check of npn13G2, in operation and at wake-up.

Gain and noise are set by the bipolar transconductance together with the rppd loads and the feedback resistors. Slow
bipolars with low-value passives at the low supply and 105 C (ss_bcs_hot) give the smallest loads, the lowest gain
and the highest noise figure of the sweep. Fast bipolars with high-value passives (ff_wcs) give the highest gain, and
at -40 C the slowest wake-up.

.. list-table::
   :header-rows: 1

   * - Corner
     - process
     - hbt
     - res, cap
     - vdd
     - temp
   * - ss_high_hot
     - ss
     - wcs
     - wcs
     - 2.625 V
     - 105 C
   * - ff_low_cold
     - ff
     - bcs
     - bcs
     - 2.375 V
     - -40 C
   * - ss_bcs_cold
     - ss
     - wcs
     - bcs
     - 2.375 V
     - -40 C
   * - ss_bcs_hot
     - ss
     - wcs
     - bcs
     - 2.375 V
     - 105 C
   * - ff_wcs_cold
     - ff
     - bcs
     - wcs
     - 2.625 V
     - -40 C
   * - ff_wcs_hot
     - ff
     - bcs
     - wcs
     - 2.625 V
     - 105 C

Running the sweep
-----------------

``sweeps/crossed.toml`` includes ``signoff/pegrin.toml`` and adds the six corners. Included files add up, so the
benches, cells, project rows and locked limits come along unchanged, and ``signoff validate`` accepts the result.
CI runs ``signoff run`` only on the configurations in ``signoff/``, so these corners never reach it. One bench at one
corner is run with, for example::

   signoff sim sweeps/crossed.toml lna --corner ss_high_hot --samples 0 -j 1 --out build/crossed/lna_ss_high_hot

``tclsh sweeps/crossed.tcl [OUT] [RUN ...]`` (or ``make crossed``) runs every bench at every corner of that file,
three ``signoff sim`` runs at a time with one core each, and writes ``OUT/table.md`` and the matrix ``OUT/table.rst``
(default ``build/crossed``). A run is named as in the script (``lna``, ``conversion_12ghz``, ``startup_10ns``), and
each run's printout is kept as ``OUT/RUN_CORNER.txt``. ``--tables`` before OUT rebuilds the tables from those
printouts without running anything. The conversion bench runs at 2 and 12 GHz only, and the start-up bench at its
10 ns and 1 us ramps. The script exits with 1 when any row is missed or could not be measured.

Note that ``--corner`` replaces the corners of every row, so signoff also judges power and function_typical at the
crossings, although the specification sets both at tt only. Those figures are given below for reference. The
powerdown_current row keeps its own 105 C and 2.625 V, so at every crossing it is measured there, with the corner's
process and passives.

Results
-------

The figures come from one run of ``sweeps/crossed.tcl`` on 2026-12-20 (started 12:37 UTC, 48 runs, seven at a time
with SLOTS=7, 623 s of wall time) in a clean clone of commit 8e3ba50, whose circuits are those of the datasheet's run.
In that run the lna bench at ss_high_hot lost its operating point (see below), so the six lna runs were repeated on
commit fc796cc, which only adds starting guesses to the lna bench's circuit; at the five locked corners those guesses
leave every lna and noise figure unchanged to 1e-8. lna_core is simulated from its extraction, and the other blocks
are schematics. The table below is the ``table.rst`` that ``sweeps/crossed.tcl --tables`` rebuilt from the printouts
of all 48 runs. Conditions follow each row's name. The power and function_typical rows bind at tt only and are given
here for reference, and the startup_vce row has no limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_high_hot
     - ff_low_cold
     - ss_bcs_cold
     - ss_bcs_hot
     - ff_wcs_cold
     - ff_wcs_hot
   * - vce_wakeup rf_ghz=2
     - at most 1.6 V
     - 1.528
     - 1.357
     - 1.372
     - 1.397
     - 1.487
     - 1.525
   * - function_typical rf_ghz=2
     - at least 12 dB
     - 18.98
     - 23.18
     - 20.19
     - 16.51
     - 25.3
     - 21.59
   * - function_corners rf_ghz=2
     - at least 12 dB
     - 18.98
     - 23.18
     - 20.19
     - 16.51
     - 25.3
     - 21.59
   * - wakeup_time rf_ghz=2
     - at most 200 ns
     - 134.9
     - 120.5
     - 114.2
     - 95.6
     - 172.3
     - 143.1
   * - conversion_gain rf_ghz=2.0
     - at least 12 dB
     - 18.99
     - 23.19
     - 20.19
     - 16.5
     - 25.3
     - 21.58
   * - power rf_ghz=2.0
     - at most 120 mW
     - 98.51
     - 91.93
     - 88.57
     - 89.18
     - 101.6
     - 104.1
   * - vce_operation rf_ghz=2.0
     - at most 1.6 V
     - 1.521
     - 1.341
     - 1.381
     - 1.416
     - 1.448
     - 1.44
   * - conversion_gain rf_ghz=12.0
     - at least 12 dB
     - 18.32
     - 23.82
     - 20.58
     - 16.64
     - 25.43
     - 21.25
   * - power rf_ghz=12.0
     - at most 120 mW
     - 98.52
     - 91.93
     - 88.57
     - 89.19
     - 101.6
     - 104.1
   * - vce_operation rf_ghz=12.0
     - at most 1.6 V
     - 1.521
     - 1.341
     - 1.381
     - 1.416
     - 1.447
     - 1.44
   * - flatness
     - at most 1.5 dB
     - 0.6094
     - 0.529
     - 0.3008
     - 0.207
     - 1.018
     - 0.6141
   * - s11
     - at most -7 dB
     - -8.597
     - -15.47
     - -16.21
     - -12.42
     - -13.64
     - -9.622
   * - gain_range
     - at least 12 dB
     - 25.83
     - 25.29
     - 25.76
     - 26.84
     - 24.62
     - 25.47
   * - gain_monotonic
     - at least 0 dB
     - 0.6314
     - 0.6227
     - 0.6235
     - 0.629
     - 0.6246
     - 0.628
   * - s11_code_shift
     - at most 0.05
     - 0.01303
     - 0.01007
     - 0.0109
     - 0.01113
     - 0.01463
     - 0.0127
   * - powerdown_current temp=105 vdd=2.625
     - at most 2 uA
     - 0.4804
     - 0.6072
     - 0.5861
     - 0.5861
     - 0.5015
     - 0.5015
   * - powerdown_base_hold
     - at most 0.05 V
     - 0.03509
     - 0.02104
     - 0.02373
     - 0.03769
     - 0.01973
     - 0.03117
   * - vce_powerdown
     - at most 1.6 V
     - 1.313
     - 1.188
     - 1.188
     - 1.189
     - 1.313
     - 1.317
   * - noise_figure
     - at most 5 dB
     - 4.438
     - 2.506
     - 3.082
     - 4.74
     - 2.309
     - 3.807
   * - startup_gain ramp_ns=10.0 rf_ghz=2
     - at least 12 dB
     - 18.99
     - 23.18
     - 20.18
     - 16.51
     - 25.3
     - 21.58
   * - startup_settling ramp_ns=10.0 rf_ghz=2
     - at most 2 %
     - 0.05059
     - 0.09746
     - 0.06848
     - 0.05578
     - 0.1029
     - 0.07988
   * - startup_vce ramp_ns=10.0 rf_ghz=2
     - no limit V
     - 2.615
     - 2.359
     - 2.36
     - 2.368
     - 2.608
     - 2.609
   * - startup_gain ramp_ns=1000.0 rf_ghz=2
     - at least 12 dB
     - 18.99
     - 23.18
     - 20.18
     - 16.51
     - 25.3
     - 21.58
   * - startup_settling ramp_ns=1000.0 rf_ghz=2
     - at most 2 %
     - 0.05169
     - 0.09754
     - 0.06842
     - 0.05593
     - 0.09186
     - 0.08118
   * - startup_vce ramp_ns=1000.0 rf_ghz=2
     - no limit V
     - 1.451
     - 1.229
     - 1.389
     - 1.352
     - 1.323
     - 1.347

Every row is met at every crossing. The worst figure of each row compares with the worst of the five locked corners
in the datasheet's run (commit 8e3ba50) as follows.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst crossing
     - Worst locked corner
   * - conversion_gain
     - 16.50 dB at ss_bcs_hot, 2 GHz
     - 17.82 dB at ss_hot, 12 GHz
   * - flatness
     - 1.02 dB at ff_wcs_cold
     - 0.835 dB at ss_cold
   * - s11
     - -8.60 dB at ss_high_hot
     - -8.37 dB at ss_hot
   * - gain_range
     - 24.62 dB at ff_wcs_cold
     - 25.07 dB at ss_cold
   * - gain_monotonic
     - 0.623 dB at ff_low_cold
     - 0.621 dB at ss_cold
   * - noise_figure
     - 4.74 dB at ss_bcs_hot
     - 4.49 dB at ss_hot
   * - powerdown_current
     - 0.607 uA at ff_low_cold
     - 0.607 uA at ff_cold
   * - powerdown_base_hold
     - 0.0377 V at ss_bcs_hot
     - 0.0379 V at ss_hot
   * - vce_operation
     - 1.52 V at ss_high_hot, 12 GHz
     - 1.46 V at ff_cold, 7 GHz
   * - vce_wakeup
     - 1.53 V at ss_high_hot, 2 GHz
     - 1.52 V at ff_hot, 2 GHz
   * - function_corners
     - 16.51 dB at ss_bcs_hot, 2 GHz
     - 18.60 dB at ss_hot, 2 GHz
   * - wakeup_time
     - 172.3 ns at ff_wcs_cold, 2 GHz
     - 168.5 ns at ss_cold, 2 GHz
   * - vce_powerdown
     - 1.32 V at ff_wcs_hot
     - 1.32 V at ff_hot
   * - s11_code_shift
     - 0.0146 at ff_wcs_cold
     - 0.014 at ss_cold
   * - startup_gain
     - 16.51 dB at ss_bcs_hot, 1000 ns ramp, 2 GHz
     - 18.60 dB at ss_hot, 1000 ns ramp, 2 GHz
   * - startup_settling
     - 0.103 % at ff_wcs_cold, 10 ns ramp, 2 GHz
     - 0.0985 % at ff_cold, 1000 ns ramp, 2 GHz

The crossings are the worse case for most rows, and every figure keeps its margin. The smallest margins are the noise
figure at ss_bcs_hot (0.26 dB), vce_operation and vce_wakeup at ss_high_hot (0.08 and 0.07 V), and S11 at
ss_high_hot (1.6 dB). Slow bipolars with fast passives (the ss_bcs corners) have the smallest loads and so the lowest
gain and the highest noise figure, and fast bipolars with slow passives (the ff_wcs corners) the largest loads, the
highest gain and the most peaking. The powerdown_current row is measured at 105 C and 2.625 V at every corner, so
ff_low_cold and ff_cold run the same condition there.

On the 10 ns power-on ramp startup_vce reaches 2.36 to 2.61 V on steering devices of the LNA core, while the CE
collector is still near ground and the output and dump nodes already follow vcc. On the 1 us ramp it stays at 1.23 to
1.45 V. No row limits this figure.

What did not run at first
-------------------------

No row was missed at a crossing, but runs of the sweeps stopped in the solver. In the first sweeps the lna bench at
ss_high_hot lost its operating point at code 1, and the 1 us power-on run at ss_bcs_hot and then the 10 ns one at
ss_high_hot stalled with "timestep too small" in the IF buffer. Each came from a NaN in the npn13G2 self-heating
network. A 1 Tohm shunt on every node and a 2 ns fade-in of the start-up bench's LO and RF cure all three, at the
crossings and at the locked corners. After the mixer's RF pair was split into units and the follower collectors got
their resistors, the lna bench at ss_high_hot lost its operating point again, at code 15, with the same NaN. Starting
guesses for the follower collectors and the mixer's RF emitters bring it through. doc/failures.rst tells the story.

Benches not run
---------------

- conversion at 7 GHz, where the power row is set.
- The mismatch rows gain_monotonic_mismatch and lo_leakage, left out by ``--samples 0``.
- stability and kick, whose loops the sweep does not cover.
- model and linearity, which run at the locked corners; the model's linearity over the band is in
  doc/linearity_sweep.rst.
- The core bench of ``signoff/lna_core.toml``, which runs at the locked corners only.
