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

``tclsh sweeps/crossed.tcl [OUT] [RUN ...]`` runs every bench at every corner of that file, three ``signoff sim`` runs
at a time with one core each, and writes ``OUT/table.md`` (default ``build/crossed``). A run is named as in the script
(``lna``, ``conversion_12ghz``, ``startup_10ns``), and each run's printout is kept as ``OUT/RUN_CORNER.txt``. The
conversion bench runs at 2 and 12 GHz only, and the start-up bench, where ``benches/startup.sp`` exists, at its 10 ns
and 1 us ramps. The script exits with 1 when any row is missed or could not be measured.

Note that ``--corner`` replaces the corners of every row, so signoff also judges power and function_typical at the
crossings, although the specification sets both at tt only. Those figures are given below for reference. The
powerdown_current row keeps its own 105 C and 2.625 V, so at every crossing it is measured there, with the corner's
process and passives.

Results
-------

The figures come from one run of ``sweeps/crossed.tcl`` on 2026-12-20 (started 05:36 UTC, 48 runs, 31 min 26 s of wall
time on three cores), in a checkout of commit 9971e24. The circuits of that commit and every bench except start-up are
the same as in commit f744b52. The only difference is that ``benches/host.sp`` takes the iref source from
``benches/reference.sp``. The start-up bench and its three project rows are the version committed in 9971e24, which
is still being written.

Every figure is from the schematics. The LNA core has no layout in ``signoff/pegrin.toml`` in that run, and at this
commit the core's schematic no longer carries estimated wire loads, which its extraction is to supply. The rows are
those of ``signoff/pegrin.limits.toml`` and the project's own rows in ``signoff/pegrin.toml``.

.. list-table::
   :header-rows: 1
   :widths: 22 11 9 9 9 9 9 9 9

   * - Row
     - Limit
     - ss_high_hot
     - ff_low_cold
     - ss_bcs_cold
     - ss_bcs_hot
     - ff_wcs_cold
     - ff_wcs_hot
     - Status
   * - conversion_gain, 2 GHz
     - at least 12 dB
     - 18.55
     - 21.99
     - 19.07
     - 15.60
     - 24.61
     - 21.09
     - met
   * - conversion_gain, 12 GHz
     - at least 12 dB
     - 18.14
     - 22.37
     - 19.31
     - 15.63
     - 24.71
     - 20.90
     - met
   * - flatness
     - at most 1.5 dB
     - 0.24
     - 0.36
     - 0.40
     - 0.63
     - 0.34
     - 0.15
     - met
   * - s11
     - at most -7 dB
     - -10.52
     - -15.12
     - -15.89
     - -14.46
     - -17.12
     - -11.64
     - met
   * - gain_range
     - at least 12 dB
     - 26.68
     - 25.72
     - 26.26
     - 27.45
     - 25.25
     - 26.26
     - met
   * - gain_monotonic
     - at least 0 dB
     - 0.627
     - 0.621
     - 0.620
     - 0.625
     - 0.624
     - 0.626
     - met
   * - noise_figure
     - at most 5 dB
     - 4.38
     - 2.49
     - 3.05
     - 4.70
     - 2.29
     - 3.77
     - met
   * - powerdown_current (105 C, 2.625 V)
     - at most 2 uA
     - 0.48
     - 0.61
     - 0.58
     - 0.58
     - 0.50
     - 0.50
     - met
   * - powerdown_base_hold
     - at most 0.05 V
     - 0.035
     - 0.021
     - 0.024
     - 0.038
     - 0.020
     - 0.031
     - met
   * - vce_operation, 2 GHz
     - at most 1.6 V
     - 1.520
     - 1.341
     - 1.381
     - 1.416
     - 1.448
     - 1.439
     - met
   * - vce_operation, 12 GHz
     - at most 1.6 V
     - 1.521
     - 1.341
     - 1.381
     - 1.416
     - 1.448
     - 1.440
     - met
   * - vce_wakeup
     - at most 1.6 V
     - 1.530
     - 1.359
     - 1.368
     - 1.399
     - 1.488
     - 1.527
     - met
   * - function_corners
     - at least 12 dB
     - 18.56
     - 21.99
     - 19.07
     - 15.59
     - 24.61
     - 21.09
     - met
   * - wakeup_time (stretch)
     - at most 200 ns
     - 134.7
     - 120.2
     - 113.8
     - 95.3
     - 172.1
     - 142.8
     - met
   * - power, 2 GHz
     - at most 120 mW
     - 98.8
     - 91.7
     - 88.4
     - 89.2
     - 101.7
     - 104.4
     - for reference (binds at tt)
   * - power, 12 GHz
     - at most 120 mW
     - 98.8
     - 91.7
     - 88.4
     - 89.2
     - 101.7
     - 104.4
     - for reference (binds at tt)
   * - vce_powerdown (project)
     - at most 1.6 V
     - 1.313
     - 1.188
     - 1.188
     - 1.188
     - 1.313
     - 1.317
     - met
   * - s11_code_shift (project)
     - at most 0.05
     - 0.0101
     - 0.0086
     - 0.0066
     - 0.0064
     - 0.0157
     - 0.0130
     - met
   * - startup_gain, 10 ns (project)
     - at least 12 dB
     - 18.55
     - 21.99
     - 19.08
     - 15.60
     - 24.61
     - 21.09
     - met
   * - startup_gain, 1 us (project)
     - at least 12 dB
     - 18.55
     - 21.99
     - 19.08
     - 15.59
     - 24.61
     - 21.09
     - met
   * - startup_settling, 10 ns (project)
     - at most 2 %
     - 0.020
     - 0.049
     - 0.033
     - 0.025
     - 0.100
     - 0.038
     - met
   * - startup_settling, 1 us (project)
     - at most 2 %
     - 0.022
     - 0.049
     - 0.033
     - 0.025
     - 0.046
     - 0.040
     - met
   * - startup_vce, 10 ns (project)
     - reported
     - 2.615
     - 2.360
     - 2.361
     - 2.369
     - 2.608
     - 2.610
     - reported
   * - startup_vce, 1 us (project)
     - reported
     - 1.453
     - 1.353
     - 1.386
     - 1.353
     - 1.487
     - 1.371
     - reported

function_typical reads the same figure as function_corners and binds at tt only, so it is not repeated.

Every row is met at every crossing. To see what the crossings add, we ran the lna, noise, powerdown and wakeup
benches and the conversion bench at 2 and 12 GHz at the five locked corners on the same checkout. The worst figure of
each row compares as follows.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst crossing
     - Worst locked corner
     - New worst case
   * - conversion_gain
     - 15.60 dB at ss_bcs_hot, 2 GHz
     - 17.67 dB at ss_hot, 12 GHz
     - yes
   * - flatness
     - 0.63 dB at ss_bcs_hot
     - 0.56 dB at ff_hot
     - yes
   * - s11
     - -10.52 dB at ss_high_hot
     - -10.25 dB at ss_hot
     - no
   * - gain_range
     - 25.25 dB at ff_wcs_cold
     - 25.63 dB at ff_cold
     - yes
   * - gain_monotonic
     - 0.620 dB at ss_bcs_cold
     - 0.618 dB at ss_cold
     - no
   * - noise_figure
     - 4.70 dB at ss_bcs_hot
     - 4.43 dB at ss_hot
     - yes
   * - powerdown_current
     - 0.61 uA at ff_low_cold
     - 0.61 uA at ff_cold
     - same condition
   * - powerdown_base_hold
     - 0.038 V at ss_bcs_hot
     - 0.038 V at ss_hot
     - no
   * - vce_operation
     - 1.521 V at ss_high_hot, 12 GHz
     - 1.459 V at ff_cold, 2 GHz
     - yes
   * - vce_wakeup
     - 1.530 V at ss_high_hot
     - 1.522 V at ff_hot
     - yes
   * - function_corners
     - 15.59 dB at ss_bcs_hot
     - 18.18 dB at ss_hot
     - yes
   * - wakeup_time
     - 172.1 ns at ff_wcs_cold
     - 168.2 ns at ss_cold
     - yes
   * - vce_powerdown
     - 1.317 V at ff_wcs_hot
     - 1.316 V at ff_hot
     - by 1 mV
   * - s11_code_shift
     - 0.0157 at ff_wcs_cold
     - 0.0120 at ss_cold
     - yes

The crossings are worse for nine of the fourteen rows, and vce_powerdown by 1 mV, although every figure keeps its
margin. The smallest margins of the sweep are the noise figure at ss_bcs_hot (0.30 dB, with the core's wire loads not
yet in it), vce_wakeup and vce_operation at ss_high_hot (0.07 and 0.08 V), and wakeup_time at ff_wcs_cold (28 ns,
stretch). The two ss_bcs corners and ss_high_hot are the ones to keep in mind once the extracted core replaces its
schematic. The powerdown_current row is measured at 105 C and 2.625 V at every corner, so ff_low_cold and ff_cold run
the same condition there.

On the 10 ns power-on ramp, startup_vce reaches 2.36 to 2.62 V, on the bit-0 steering devices of the LNA core (xqm0,
xqd0). At ss_high_hot the CE collector stays within 0.02 V of ground until about 20 ns while the output and dump
nodes already follow vcc, and the steering devices stay above 1.6 V until about 40 ns. No row limits this figure.
On the 1 us ramp it stays at 1.35 to 1.49 V.

Benches not run
---------------

- conversion at 7 GHz, where the power row is set.
- The mismatch rows gain_monotonic_mismatch and lo_leakage, left out by ``--samples 0``.
- stability, model_agreement and op1db, which have no bench at this commit.
- The drawn LNA core and its own configuration, ``signoff/lna_core.toml``, which came later (commit f744b52).

Operating point at an earlier commit
------------------------------------

An earlier lna run at ss_high_hot, on commit 9627774 before the core was split for layout, lost the operating point at
codes 3 and 7. ngspice reached NaN in the self-heating network of the bias cell's reference device (xbias.xqref)
through gmin stepping, source stepping and the transient operating point, so signoff left every lna row unmeasured.
In a separate deck at that corner, code 2 converged from the bench's starting guesses, but a DC sweep starting at the
same code 2 failed, which points to the solver's starting point rather than a missing operating point. The circuits of
9971e24 converge at every code at all six crossings.
