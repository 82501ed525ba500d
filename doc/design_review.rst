Design review
=============

The plan of the channel was reviewed before design work by readers who had no part in it and worked from the
specification and the plan alone, by hand and without simulation. A second reading of the plan added four cases
(S1 to S4). The first landed channel was then read again as netlists and waveforms, with a few runs of its own
(L1 to L5), and the channel was run at six crossings of the specification's ranges that the locked corners leave
out (X1, X2). The signed-off channel was read once more, with runs through transitions and input levels that no
bench covered (B1 to B8), and later runs of power-down entered from operation and of releases after a held power-on added B9 and B10. The table keeps each case that held, the fix now in the design, and the bench, row or test
that covers it. A case whose cover is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - npn tails under the follower and IF buffer start wake-up with the supply across them, because power-down
       parks their emitters at vcc.
     - serious
     - rppd tails switched by sg13_hv NMOS footers in the follower and the IF buffer.
     - wakeup bench, row vce_wakeup (every npn13G2 from the first step after release, worst device named).
   * - R2
     - A model without FB1's feedforward, (a g_m - 1/R_f) R_L', misses the low codes by up to 1.8 dB.
     - serious
     - The model's gain law carries the feedforward term, with g_m, R_f and R_L' fitted from block runs at the
       same corner (codes 1 and 15).
     - model bench over codes 1 to 15 at every corner, row model_agreement; the unit test in tests/test_model.py
       runs the compiled model at a = 1/15, g_m = 0.232 S and R_f = 350 ohm and reads 0.815 of a g_m R_L'. The
       planted fault bit0_on_main1 moves the law by 4 dB and fails the row. The plan's single transient with a
       3 ns slot a code could not be used, because a code step takes about 10 ns to settle (see the design
       failures), so each code runs from its own operating point.
   * - R3
     - Unbypassed steering bases with equal switches break the split by emitter area, and code 8 falls below code 7.
     - serious
     - Each steering base line is bypassed, and bypass and switch both scale with the bit weight. The bypass
       capacitors sit in lna_bypass, the leaf placed beside the drawn core.
     - lna bench with gain_switch and bias as transistors, rows gain_monotonic and gain_monotonic_mismatch; the
       post command also prints the smallest step at 12 GHz.
   * - R4
     - A follower load capacitor of 1.3 to 2.3 pF cuts the follower off every cycle at 12 GHz.
     - serious
     - C_L of 0.5 pF at most, with the peaking coils doing most of the lift.
     - conversion bench at every RF point prints the gain at -40 dBm (cg_db) and at -30 dBm (cg_m30_db); in the
       clean-clone CI run of 5ec332e they agree within 0.15 dB (0.141 dB at ff_cold, 12 GHz). `make
       linearity-sweep` runs the linearity bench at 2 and 12 GHz on the transistors and over the band on the model
       (doc/linearity_sweep.rst).
   * - R5
     - The DC hold was worked at one corner and one code, and missed idle steering devices and the follower tail.
     - serious
     - The CE collector is held at vcc - 1.3 V by a replica, and the DC plan is worked at both cold and hot ends.
     - conversion bench, row vce_operation, over codes 15 and 0 and the steps between them; linearity bench,
       project row vce_linearity, over the input sweep to -12 dBm. The follower collectors sit behind 60 ohm so
       that the deepest step stays under 1.6 V.
   * - R6
     - A rails-first wake-up lifts the CE collector above 1.6 V while the CE is still starting.
     - serious
     - The on rail is regulated so that a replica steering unit's emitter sits on a 0.52 vcc reference, which put
       the CE collector 1.24 to 1.34 V below vcc over the corners in the bias cell's block runs, and in power-down the CE collector, the steering bases and the rails are held together at the
       keeper level.
     - wakeup bench, row vce_wakeup.
   * - R7
     - Opening the iref path in power-down leaves a driven node open.
     - serious
     - In power-down iref is diverted into a dummy that holds the pin near its operating voltage.
     - powerdown bench with a 100 uA source of 1 Mohm and 2 pF, printing the pin voltage (iref_pin_v);
       wakeup bench with the same source.
   * - R8
     - A running LO swings the quad bases by 0.15 V in power-down when only the hold switches join them.
     - serious
     - An sg13_hv NMOS of about 10 ohm shorts the LO port ahead of its coupling capacitors in power-down.
     - powerdown bench with the LO at 3 and 13 GHz, row powerdown_base_hold.
   * - R9
     - A 0.3 V mixer load drop caps the output 1 dB point below 0 dBm.
     - moderate
     - The mixer is AC-coupled to the IF buffer, so its load drop is free of the buffer's bias.
     - linearity bench at every corner (row op1db, a stretch row), which prints the largest Vce and its device
       at every input level. The row is still missed at four of the five corners; the datasheet gives the
       figures and the stage that compresses first.
   * - R10
     - The LNA's gain and noise budgets described two different designs.
     - moderate
     - One design point, with the noise budget carried at 105 C.
     - noise bench at every corner, printing each contributor (row noise_figure).
   * - R11
     - The CPU budget rested on no measured step cost.
     - moderate
     - The README records the CI run's wall and CPU time and each bench's share of it. The benches read one IF
       period where a whole number of periods of every tone fits in it, the stability bench drives both modes in
       each run, and the kick bench takes steps of up to 0.5 ns. The channel's benches run without the direct
       operating-point attempt and with trtol=20 (linearity and kick at trtol=7), and all but the noise bench
       under KLU. This brought CI from 147 CPU-minutes to the figure the README gives.
     - README, section "Verification".
   * - S1
     - In power-down the steering collectors sit at vcc while their emitters are held low, so wake-up starts with
       the full supply across each steering device; dividers cut at the top pull the quad and buffer bases low.
     - serious
     - In power-down the CE collectors, the steering rails and the quad bases are held at the keeper level vmid
       (about vcc/2, from a 5 Mohm divider), and the buffer bases are pulled to vcc. A bleed on each CE
       collector, enabled through an RC delay after release, keeps the steering emitters from floating up.
     - powerdown bench, project row vce_powerdown; wakeup bench, row vce_wakeup.
   * - S2
     - Flatness taken from the pin voltage hides a slope that input mismatch puts on the conversion gain.
     - moderate
     - flatness_db is the worse of the pin-referred and the source-referred flatness.
     - lna bench post command (flatness_gpin_db, flatness_gemf_db); test lna_figures_known.
   * - S3
     - Output and dump nodes with different loads move the input match with the code.
     - moderate
     - The dump node has the same peaking coil and an equal load.
     - lna bench, project row s11_code_shift on the largest complex S11 change between any two codes.
   * - S4
     - A code step from 15 to 0 moves the mixer bias through the coupling capacitors and can lift a buffer above
       1.6 V.
     - moderate
     - The mixer's RF coupling is 0.5 pF, so a common-mode step reaches the buffer smaller. In the channel the
       LNA output moves only as fast as the steering base lines, which their bypass capacitors slow down.
     - conversion bench, which steps the code 15 to 0 and back with 50 ps edges while converting, inside
       vce_max_v (row vce_operation).
   * - L1
     - The leaf schematics were written by a program, with a label on every pin and no wires, so the topology could
       not be read from the drawing, and the script rather than the schematic was the source.
     - moderate
     - lna_core is drawn in xschem (supply on top, steering units as instance arrays, wires between devices). Before
       any change its netlist was compared with the script's: netgen with the kit's setup reported "Circuits match
       uniquely", and the two device lists with their nets and parameters were identical. The new leaf
       lna_bypass was drawn directly. gain_switch, follower, mixer, if_buffer and bias are still written by their
       scripts, which the [[rebuilt]] check holds to the committed files.
     - The comparison is recorded in the commit that retired xschem/lna_core.py; LVS of lna_core in
       signoff/lna_core.toml; every channel bench. The other five cells are on the pending list.
   * - L2
     - Start-up from power-on was not shown, and a transient operating point of the lna bench left some codes tens
       of dB low at the fast corners.
     - serious
     - No circuit change. The low codes came from the bench's transient operating point, which ends before vmid
       settles (doc/failures.rst). From a supply ramp with every capacitor empty the channel converts at every
       corner with each tail within 1.3% of its DC operating point (1.21% at ss_hot with the 10 ns ramp, since the
       power-on hold of B5 delays the wake-up).
     - startup bench, 10 ns and 1 us ramps at every corner, rows startup_gain and startup_settling; the power-on
       Vce rows are under B5.
   * - L3
     - The bias cell's on-rail, CE line and vb_mix loops and the steering base lines are feedback paths that no
       S-parameter at the ports can show.
     - serious
     - A 10 uA kick into each node at every corner. The vb_mix loop overshot its final step by up to 68% with a
       decay ratio of up to 18%. A 500 ohm resistor in series with its 2 pF puts a zero near 160 MHz and brings the
       decay ratio under 6%.
     - kick bench, rows kick_ring and kick_ringdown; stability bench, rows stability and stability_common_mode over
       every code.
   * - L4
     - The kit's npn13G2 PCell stops at ten emitters, and the CE had 16 a side.
     - moderate
     - Four Nx=4 devices a side, interleaved p n n p over n p p n in the layout, and the schematic changed to match.
     - LVS of lna_core in signoff/lna_core.toml.
   * - L5
     - LO leakage at the IF output is set by mismatch and falls into two groups over the ten samples, the worst at
       -26 dBm.
     - moderate
     - The mechanism is the DC imbalance of the mixer's RF pair, which the quad commutes to the LO frequency; the
       kit draws a 10 % area sigma for every npn13G2 instance, whatever its size. The RF devices are now
       one-emitter units, eight a side, each side on its own split tail of 64 rppd units, with the degeneration
       coupled through 5 pF, and 0.2 pF across the mixer loads puts a pole under the LO. Gain and output 1 dB
       point were kept by retuning the loads and degeneration. Four units on 32 tail units and 0.1 pF held the
       samples under -45 dBm until the input capacitors went into the core and the draws changed (see the design
       failures).
     - conversion bench, the reported row lo_leakage and the project row lo_leakage_gate, which fails any of the
       ten samples at tt and 7 GHz above -45 dBm. The bench also prints the LO at the mixer output, the RF emitter
       offset and the LO at the quad emitters for every sample.
   * - X1
     - The locked corners pair slow devices with the low supply and fast ones with the high supply. The other
       pairings, and passives that move apart from the bipolars, were not run.
     - moderate
     - Every row was met at the six crossings (doc/crossed_corners.rst). They are the worse case for most rows,
       such as noise figure (4.74 dB with slow bipolars and fast passives at 105 C) and Vce in operation (1.52 V
       with slow devices at the high supply and 105 C). Three runs first stopped in the solver, and a 1 Tohm
       shunt on every node with a fade-in of the start-up signals cured them (doc/failures.rst).
     - ``make crossed``, outside CI; the figures are recorded in doc/crossed_corners.rst.
   * - X2
     - With a 10 ns supply ramp, steering devices of the LNA core see up to 2.6 V between collector and emitter
       (above 1.6 V until 31 ns at tt), while the CE collector is still near ground and the output and dump nodes
       follow vcc.
     - moderate
     - Taken up as B5 below: the power-on hold, with the currents now examined. With a 1 us ramp the largest Vce was
       1.40 V at the locked corners and 1.47 V at the crossings, before the hold; the crossings were not run again.
     - startup bench, rows startup_vce, startup_stress_current and startup_vce_fast_ramp.
   * - B1
     - The input capacitors sit outside the drawn core as cap_cmim, which has no bottom plate in the kit's model,
       and the coil terminals and their routes carry no capacitance. With 57 fF on each input and 20 fF on each
       base, s11 reads -6.29 dB at ss_hot.
     - serious
     - Cin and the dump dummies are drawn in lna_core, with Cin's bottom plate (48 fF to the substrate) on in, where
       it is the pad-side shunt of the pi network, so C1 is gone. Every coil carries the substrate capacitance of
       its winding and every route between the core and a coil 10 fF (estimates in the README). L1 is 400 pH and
       the peaking coils 550 pH. The attempts are in the design failures.
     - s11 and s11_code_shift of the lna bench and core_s11, every corner and code on the extracted core with
       these loads.
   * - B2
     - The follower and IF buffer tail resistors carry 1.5 to 1.9 mA per um of rppd width against 1.2 mA per um in
       the SG13G2 Process Specification, section 2.8.
     - serious
     - Not built yet. The same squares at a width that carries the current.
     - To be a project row on the largest current density of every rppd and rsil, with the signal running.
   * - B3
     - About 2 ns after release the follower outputs fall 0.8 V in 0.5 ns, which drives the mixer's RF bases to
       -0.68 V at tt, and a quad device reaches 1.522 V at ff_hot while the RF pair is still off.
     - serious
     - The follower footers ramp on through 60 kohm and 1 pF (about 75 ns), so the follower outputs fall over a few ns,
       with vb_mix already rising, instead of 0.8 V in 0.5 ns. The quad emitters reach vmid through 15 kohm
       instead of 1 Mohm, which keeps them near vmid while the RF pair is still off, so a quad that comes up
       first no longer lifts them. Holding vb_quad low for 20 ns after release was tried and left out (see the
       design failures).
     - wakeup bench, project row terminal_wakeup (lowest npn13G2 terminal after release, at least -0.2 V) beside
       vce_wakeup; the transition bench below.
   * - B4
     - mu is lowest at exactly 100 GHz, the top of the sweep, and still falling there.
     - moderate
     - None to the circuit. mu does not turn upward, because above the band where the two-port has gain (to 83 GHz)
       it is passive and mu tends to 1 as the follower port becomes a nearly lossless capacitance. The sweep runs
       to 398 GHz.
     - stability bench, rows stability and stability_common_mode over the whole run, with the lowest mu where the
       two-port has gain printed with its frequency; measure.tcl refuses a run with gain in its top half decade,
       and its tests in tests/run.tcl.
   * - B5
     - During the 10 ns power-on ramp the steering units see up to 2.61 V against a BVCEO of 1.4 V at its minimum
       (SG13G2 Process Specification, section 3.1), and their currents were never examined.
     - serious
     - The main units carried 5 uA to 1 mA above 1.6 V with the 10 ns ramp. A power-on hold (1 pF from vcc with
       30 kohm to ground, into the pd input NOR) now keeps the channel in power-down until 36 to 47 ns after the start
       of a 10 ns ramp, and the slow rail's header stays off through the ramp. Every npn13G2 above 1.6 V then carries
       leakage only. Idle steering units still see up to 2.59 V during the 10 ns ramp, because the ramp drives the CE
       pair on through the feedback capacitors. That figure stays open in signoff/pending.
     - startup bench at both ramps and every corner, which prints the worst Vce with its device's current from a
       lone-device operating point: project rows startup_stress_current (at most 1 uA above 1.6 V), startup_vce
       (1 us ramp, at most 1.6 V), terminal_startup, and startup_vce_fast_ramp (10 ns ramp, reported).
   * - B6
     - Entering power-down takes the bias cell's cascodes to 1.93 to 2.33 V for about 4 ns, and a release 40 ns
       after entry leaves the mixer's RF units at up to 1.666 V at ff_cold.
     - serious
     - The fast rail's header is switched off at once by a PMOS on pdn, and the cascode and reference holds wait
       for the rail to collapse (a NOR of pdn and vswf), so each cascode's collector falls with its base; the
       cascodes' emitters have holds of their own. The steering lines and the quad bases, which are parked on vmid,
       lifted it to 1.65 V; a 400 ohm divider now holds vmid at vcc/2 for at least 70 ns after pd rises. MQK is
       20 um, the quad keepers 15 kohm, and the shunt's base hold 20 um.
     - transition bench at every corner: from conversion, pd high for 10 ns, released, asserted again 40 ns into the
       wake-up for 40 ns, released, 80 ns of conversion, 110 ns of power-down (past the entry window at tt and ff),
       released, 180 ns of conversion; project rows vce_transition (at most 1.6 V), terminal_transition (at least
       -0.2 V) and gain_transition (at most 0.1 dB from the gain before the first power-down).
   * - B7
     - 0 dBm at 7 GHz takes the follower devices to 1.889 V at tt and steering units to about 1.66 V. At 2 GHz,
       code 15 and ss_cold, -12 dBm already takes a follower device to 1.61 V.
     - serious
     - Not built yet. A stated damage-free input level of at least 0 dBm, held by the design, and an absolute
       maximum ratings table in the datasheet.
     - To be the linearity bench's steps carried on to 0 dBm with every Vce under 1.6 V, and the recovery after
       the burst.
   * - B8
     - pd held high through a 1 us power-on and released 100 ns later puts 2.10 to 2.42 V across idle steering
       units.
     - serious
     - An inverter on vmid restarts the 400 ohm window while vmid is low, and a rising supply holds it on.
     - held_power_on bench, row held_power_on_vce.
   * - B9
     - Power-down entered from operation never ends at ss_cold: the vmid detector restarts the window every 230 ns.
     - serious
     - Hysteresis in the detector once vmid has arrived; sharp window switch edges.
     - entry bench, rows entry_current and entry_current_hot.
   * - B10
     - Released 20 ns after a held 1.35 us ramp, vmid is at 0.36 vcc and the quad reaches 1.71 V (ff_hot).
     - serious
     - A rising supply holds the window on.
     - held_power_on bench, row held_power_on_vce_late.
