Design failures
===============

Each entry is a failure met while designing the channel, with its cause and the fix now in the design.

LNA
---

CE bias from a fixed voltage
   A fixed vb_ce set the CE current to 4.2 mA at ss_hot and 8.9 mA at ff_cold, which broke S11 and flatness.
   The exponential Vbe law leaves no room for a fixed base voltage with 5 ohm of degeneration. The bias cell now
   builds vb_ce from a replica of the CE at the same current density.

Follower footer too narrow
   A 20 um footer had enough on-resistance at ss_hot to starve the follower tail. The footer is 60 um (ng=4).

Load resistors in rsil
   rsil moves by about 3100 ppm/K, so the loads and with them the peaking moved with temperature. Flatness reached
   1.72 dB at ss_hot and 1.19 dB at ff_cold. The loads are rppd (about 170 ppm/K), which keeps every corner under
   1 dB, at the cost of gain at the hot corners.

Coil model constant
   ngspice parameter expressions have no pi, so the coil's series resistance read as an unknown parameter. The coil
   model writes the constant out.

CE collector pulled down at release
   At wake-up the 100 kohm bleed on each CE collector acted at once, while the steering rails still climbed from
   vmid through the gain_switch switches. The collector fell to about 0.9 V and the idle dump units saw vcc - 0.9 V,
   1.598 V at tt and 1.685 V at ff_cold. The bleed switches now take an enable delayed by about 10 ns behind pdb.

CE current settling at 239 ns
   The 2 kohm base feed charged the input coupling and the two C_f, whose share the stage gain multiplies, about
   45 pF in all. The feed is 400 ohm, with the replica feeds in the bias cell scaled to match, and the slowest tail
   now settles in 98 to 169 ns. The lower feed costs about 0.13 of noise factor.

CE replica sized for the old degeneration
   The replica emitter resistors stayed at 16 times the first 5.1 ohm plan after the CE went to 3 ohm, which ran the
   CE about 20% hot. With the IF buffer raised by the new vb_buf, power reached 123 mW at ff_cold in a trial run.
   The replica resistors are 48 ohm (16 x 3 ohm) and the follower tail is 360 ohm.

Follower Vce in deep compression
   With the input stepped to -12 dBm, 7 to 10 dB past the 1 dB point, the follower devices reached 1.66 V at tt and
   1.71 V at ss_cold and ff_cold, with the collector on vcc and the emitter swinging low. Each collector now sits
   behind 60 ohm with a 4 pF bypass, which takes 0.2 V off the quiescent Vce, and the sweep stays under 1.56 V.

Follower edge on the mixer's RF bases at release
   With the footers on pdb, the follower outputs fell about 0.8 V in 0.5 ns at release, while vb_mix was still near
   ground. C13 and C14 passed the edge to the mixer's RF bases, which reached -0.57 to -0.72 V in the wakeup bench
   (ff_hot, ss_hot, tt and ff_cold), so the drains of the hold switches on those nodes conducted to the substrate.
   The footer gates now ramp through 60 kohm and 1 pF (about 75 ns). The outputs fall 18 to 35 ns after release,
   over a few ns, and the lowest npn13G2 terminal after release is -0.02 to -0.04 V, in the bias cell. A 40 kohm
   ramp (about 50 ns) also held the RF bases above ground, but the wake-up run at ss_hot lost its operating point
   (gmin and source stepping failed), while the same run with 60 kohm converged. The slower ramp costs some margin.
   The follower tails at ss_hot settle in 143 ns instead of 125 ns, and the mixer's RF pair reaches 1.546 V at
   ff_hot instead of 1.526 V, because the RF bases rise later.

Input network with every parasitic
   Cin was a cap_cmim outside the drawn core, with no bottom plate in the kit's model, and the coils and their
   routes carried no capacitance. Drawn into the core, Cin put 54 fF from in to the substrate on top of the 150 fF
   of C1, and core_s11 read -6.42 dB at ss_hot against -7. With the coil windings and the routes loaded as well
   (a 57 fF plate estimate on in and 24 fF on each coil terminal at the time) the lna bench at ss_hot read s11
   -4.87 dB and a flatness of 2.51 dB. The retune was worked on the lna deck at codes 15 and 0 on the extracted
   core, each row the worst of the five corners unless it names one. The s11 shift between codes stays near 0.01, so the
   two codes stand for all sixteen.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Worst s11
        - Worst flatness
      * - C1 at 10 um, L1 300 pH, peaking 250 pH (as it was)
        - -4.87 dB (ss_hot)
        - 2.51 dB (ss_hot)
      * - C1 at 5 um
        - -8.02 dB (ss_hot, that corner alone)
        - 1.60 dB (ss_hot, that corner alone)
      * - C1 removed, L1 at 500 pH
        - -11.98 dB (ss_hot, that corner alone)
        - 1.29 dB (ss_hot, that corner alone)
      * - C1 removed, L1 at 500 pH, peaking 350 pH
        - -12.36 dB (ss_hot)
        - 1.79 dB (ff_cold, flatness referred to the pin)
      * - C1 removed, L1 at 400 pH, peaking 450 pH
        - -11.73 dB (ss_hot)
        - 1.22 dB (ss_cold)
      * - C1 removed, L1 at 400 pH, peaking 550 pH
        - -12.19 dB (ss_hot)
        - 0.98 dB (ss_cold)

   C1 only ever cost match once the plate was there, because Cin's bottom plate and the coil terminal already
   form the pad-side shunt of the pi network. A longer L1 raised the pin voltage at the top of the band, which
   tilts the gain referred to the pin, and longer peaking coils lifted the top of the band back. The design takes
   the last row: C1 is gone, L1 is 400 pH and the peaking coils are 550 pH. The whole lna bench then gave s11 of
   -12.34 dB and a flatness of 1.02 dB (ss_cold), and core_s11 -12.34 dB.

Dump dummy on the C_f plate
   The first drawing tied each dump dummy capacitor to the dump C_f plate. The planted fault fb2_from_output
   moves that plate onto out, so the fault would have moved the dummy too in the layout alone and failed LVS,
   which the fault must not. Reading the patch found it before any run. The dummy is tied to the dump collector
   bus instead.

Mixer and IF buffer
-------------------

The figures in this section and the next come from block test benches run while designing, which are not part of
the project; the channel benches now hold the fixed designs.

Low conversion gain in the first cut
   The mixer gave 4.3 dB and the buffer -2.7 dB. The npn13G2 card carries an emitter resistance of 7.13 ohm x 4/Nx,
   14 ohm in an Nx=2 RF pair. The RF pair has four emitters and 24 ohm of degeneration, and the buffer ten emitters.

RF pair at 1.64 V on wake-up
   With vb_quad at vcc - 0.6 V the quad lifted the RF collectors while the RF pair was still off (ff_hot). The quad
   emitters have 1 Mohm keepers to vmid, and vb_quad follows Vbe + 0.44 vcc.

Quad at 1.57 V as the RF pair turns on
   At tens of microamps the loads have not dropped, so the quad sees vcc - vb_quad + Vbe (ff_cold). The same
   vb_quad law, which is higher at the cold fast corner, fixes it.

Keeper capacitance at the quad emitters
   A single long rppd keeper put about 90 fF on each quad emitter and cost 1.2 dB at 12 GHz. A 50 kohm section now
   sits at the emitter, with the long part behind it.

Quad base hold in power-down
   With each emitter node held to one base only, the quad Vbe reached 0.052 V with the LO at 3 GHz (ff_hot). Every
   base has its own switch to its own emitter, and the LO short is 250 um wide.

Hold-switch charge at release
   2 um quad hold switches kicked the small quad emitter nodes down by 0.2 V at release, and a quad reached 1.53 V.
   The switches are 0.5 um.

Buffer overstress in deep compression
   With vb_buf at vcc - 0.25 V a buffer reached 1.63 V when the mixer was driven far into compression (ff_cold).
   vb_buf is vcc - 0.15 V.

Fast common-mode steps at the mixer input
   A 0.45 V step in 100 ps at the mixer input drove a buffer to 1.73 V at ff_cold in a block test. The RF coupling
   capacitor went from 1 pF to 0.5 pF, at 0.35 dB of gain. In the channel the step is slowed by the steering line
   bypass, and the conversion bench, which switches the code with 50 ps edges, stays under 1.47 V.

LO leakage from the RF pair's DC imbalance
   In the ten-sample mismatch run at tt and 7 GHz the LO at the IF output read -40.7 to -25.8 dBm. The kit draws the
   area of every npn13G2 instance with a 10 % sigma whatever its size, so the single Nx=4 RF devices differed in Vbe by
   several mV. Over the 24 ohm degeneration that set up to 0.35 mA of DC imbalance between the two quad pairs, and the
   quad commutes it to the LO frequency. The emitter offset tracked the leakage sample by sample (about 3.8 mV of LO at
   the mixer per mV), and a 3 mV offset put in by hand gave -38.9 dBm. A Vbe offset put into one quad device gave almost
   nothing. Each RF device is now four one-emitter units, each emitter has its own 106 ohm tail of 32 rppd units (the
   sheet resistance is drawn per instance too), and the RF degeneration meets across a 5 pF capacitor. A 0.1 pF
   capacitor across the loads puts a pole near 2 GHz under the LO, and the loads and degeneration were retuned so that
   gain and output 1 dB point stay where they were. The ten samples then read -46.3 dBm at worst (the
   datasheet's run of e5aff0d). The unequal quad still shows as LO at the quad emitters and adds a part that varies
   from sample to sample; the conversion bench prints both parts. The present mixer is in the note on the LO leakage
   gate.

LO leakage gate after the core was redrawn
   Drawing Cin and the dump dummies into lna_core added devices ahead of the mixer in the netlist, so every
   mismatch sample drew new values for the mixer, and the new project row lo_leakage_gate read -42.3 dBm in sample
   4 (RF emitter offset 5.5 mV) against -45. The ten samples of the conversion bench at tt gave these worst figures:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Worst sample
        - Gain at tt, 7 GHz
      * - four units and 32 tail units a side, 0.1 pF across the loads (as it was)
        - -42.27 dBm
        - 21.65 dB
      * - the same with 0.2 pF
        - -45.42 dBm
        - 20.60 dB
      * - eight units and 64 tail units a side, 0.1 pF
        - -44.96 dBm
        - 22.99 dB
      * - eight units and 64 tail units a side, 0.2 pF
        - -48.13 dBm
        - 21.94 dB

   The design takes the last row. Eight units halve the variance of the pair's Vbe mismatch for the same current,
   and the load pole near 1.2 GHz takes a further 3 dB off the LO at 8 GHz, at about 1 dB of IF gain.
   With the retuned input network as well, the whole channel's output 1 dB point (a stretch row) read 0.1 to 1.1 dB
   lower than before, -3.50 dBm at ss_hot.

Bias cell
---------

iref pass switch
   A lone PMOS pass switch, with its body at vcc and the pin near 1.2 V, barely conducted. The pin rose to 1.72 V and
   iref fell to 85 uA. An NMOS on pdb now sits beside it.

CE current overshoot at start-up
   The CE current spiked to 9 to 14 mA in the first 10 to 40 ns. The CE loop wound up because the replica gives no
   feedback near zero current, and a shunt with its base kicked high lifted vb_ce. A diode-connected replica sits on
   vb_ce, the shunt is held on until the slow internal rail is up, and the rail is split into a fast and a slow part.

Error-pair offset over corners
   The error pair's load current did not track its resistor tail, and the CE current read 7.0 mA at ff_hot and
   5.1 mA at ss_cold. The load is fed from a node that tracks the tail.

Cascode Vce at release
   A cascode and an error-pair device reached 1.76 to 2.06 V in the first nanosecond as the internal rail jumped.
   The pair's collector moved onto an existing cascode, and the rail turn-on is slowed by a gate RC.

vb_quad spread over corners
   A first vb_quad source missed its law by -60 to +48 mV over the corners, because the diode current moved the
   divider tap and base current mattered at the slow corners. A 1.2 Vbe multiplier, a stiffer divider and a
   re-centred tap bring it within -30 to +26 mV.

vb_mix loop overshoot
   A 10 uA kick into vb_mix overshot its final step by 29 to 68% over the corners, and the first kick measure read
   that as ringing. The waveforms show one overshoot and a second swing of 9 to 18% of it, the decay of a loop with
   a damping ratio near 0.5, because the node's 2 pF takes the kick before the shunt regulator answers. A 500 ohm
   resistor in series with the capacitor adds a zero near 160 MHz, and the second swing falls to 0.2 to 5.5% in the
   README's run. The kick bench now reports that decay ratio as the ring.

Cascodes at power-down entry
   With the channel converting, pd rising pulled the cascode base line vcas and vref to ground at once, while the
   fast rail vswf, on which the cascodes' collectors sit, took some 5 ns to collapse through its gate RC. QCA and
   QCB reached 1.93 to 2.33 V for about 4 ns. A PMOS on pdn now pulls the fast header's gate up at once, and the
   holds of vcas and vref wait for the rail through a NOR of pdn and vswf. Holding them on a plain inverter of vswf
   kept the entry right but reversed the release, because the bases then stayed down while the rail came up, and QCA
   reached 1.67 V at ff_cold. The cascodes' emitters, which float once both devices are off, sat at -0.3 V for the
   whole power-down, and now have holds of their own on the same NOR.

Slow rail off at once on entry
   The slow rail's gate was pulled up by a PMOS on pdn as well, to collapse vsw with vswf. CBSH, the 1.4 pF from bsh
   to vsw, then pulled bsh, the shunt's base and QC's collector, to -0.44 V. The slow rail keeps its RC on entry,
   where no device it feeds passed 1.2 V in a transition run of the first circuit at tt. Even so, a power-down
   asserted 50 ns into a wake-up pulled bsh to -0.34 to -0.38 V as vsw fell, in the first circuit as well, past the
   1 um hold. That hold is now 20 um wide.

vmid lifted at entry
   In power-down the steering lines (6.5 pF of bypass at up to 2.2 V), v_on, v_off and the quad bases (2 pF at 2 V)
   are parked on vmid, which is a 2.5 Mohm divider with 2 pF. With pd high for 40 ns at ff_cold their charge lifted
   vmid from 1.16 to 1.65 V, which then decayed over microseconds, and the CE pair and the mixer's RF pair, whose
   collectors sit on vmid, reached 1.65 to 1.67 V. A divider of 400 ohm a side now holds vmid at vcc/2 for about
   70 ns after pd rises, timed by 100 kohm and 1 pF. Attempts on the way, in shortened transition runs at ff_cold:
   600 ohm with equal PMOS and NMOS switches set vmid at 1.15 V, because the PMOS pair had twice the resistance of
   the NMOS pair. Switches on pdb and pdx, whose edges take 1.5 ns to drive 1.5 pF of gates, opened one side before
   the other and moved vmid by 0.3 V at both edges; the divider's own switches now take a fast local copy of pd.
   1 kohm a side left vmid at 1.45 V. In the first full run the bottom switch sat on the slow first inverter after
   the RC, so at the end of the window it opened before the top one, and vmid jumped to about 2 V 90 ns into power-
   down, taking the RF pair to 2.07 V. Both switches now take sharp edges from a chain of three inverters.

Quad emitters lifted at entry
   As the RF pair turned off, the quad emitters rose toward vb_quad less a small Vbe, to 1.6 V at ff_cold, before
   vb_quad had come down. MQK is now 20 um, and the quad emitters reach vmid through 15 kohm instead of 1 Mohm.
   The keepers draw enough current to hold the emitters a full Vbe below vb_quad, and the RF pair now stays at or
   under 1.51 V at entry. Wider quad base holds (2 um in place of 0.5 um) tied the emitters to the
   bases, which come down through R5 and C7 a nanosecond behind vb_quad, and made it worse. Switching the quad header
   and MQK from a fast local copy of pd closed MQK while the header still conducted, which tied vcc to vmid through
   6 kohm and lifted vmid to 1.96 V.

vb_quad held low after release
   To make vb_quad rise behind the RF pair's current, a 20 ns pulse from the pdb edge (66 kohm and 0.3 pF) pulled
   the divider tap qtap down through 1.6 kohm, and held vb_quad 0.2 V low until the RF pair started. The RF pair's
   peak on wake-up fell by 0.03 to 0.09 V, but the quad's at ff_cold did not move, and the pulse node swings nearly
   a whole supply below ground when pd rises, which puts up to 3.9 V across the switch's gate. A clamp on that node
   cost the wake-up bench its operating point at ss_hot, and a capacitor on vb_quad large enough to follow vb_mix
   (5 to 10 pF) would dump several pC into vmid at entry. Neither went in. The stronger quad keepers above do the
   same job from vmid.

Power-on with pd low
   With a 10 ns supply ramp the main steering units switched on while the CE collectors were still near ground, at
   Vce of 1.6 to 2.55 V, and carried 5 uA (ss_cold) to about 1 mA (ff_hot) by the lone-device figure of the startup
   bench. The input inverter is now a NOR with a power-on hold. Its first pull-down was 1 um, which left pdn at 0.4 to
   0.7 V while vcc passed 1 V, so the slow rail's header came on with the supply and vb_ce rose to 0.7 V. The
   pull-down is now 4 um and the slow rail's gate capacitor goes to vcc, so the header stays off through a fast
   ramp. Every npn13G2 above 1.6 V then carries leakage only (58 pA at most), but idle steering units still see up to
   2.59 V, because the ramp itself drives about 1 mA into each CE base through the feedback capacitors, the CE pair
   pulls its collectors to ground, and vmid, which carries the steering lines, lags the ramp. Holding that under
   1.6 V needs a stronger base hold in the drawn core or vmid and the lines split capacitively between vcc and
   ground. The 1 us ramp stays under 1.39 V.

Power-on hold in the operating point
   The first power-on hold was an inverter on 60 kohm and 1 pF from vcc, which held pd for about 40 ns after a fast
   ramp. In the operating point its input sits at vcc through 60 kohm, and the solver's gmin steps, which put 10 mS
   on every node at first, pulled it to ground, so the early steps solved a channel held in power-down that later
   flipped to converting. Dynamic gmin stepping then failed on a NaN in the self-heating network and the slower true
   gmin stepping took over. An operating point of the lna bench at tt took 4.2 s of CPU against 2.4 s with the
   hold in its present form, and CI took 92 CPU-minutes. The hold is now 1 pF from vcc with resistance to ground, a
   node that sits at ground in the operating point and at every gmin step. With 60 kohm there the release came at
   about 75 ns, and the wake-up from that
   half-settled power-down took the mixer's RF pair to 1.615 V at 3 uA at ff_hot; 30 kohm releases at about 40 ns.
   The operating points also needed guesses for the new logic nodes: without them the lna and stability benches
   lost their operating points at ss_hot and ff_cold, the model bench at the same corners and the linearity bench
   at tt and ff_hot.

vmid low after a power-on with pd held high
   With pd held high through a 1 us supply ramp and released 100 ns after it, idle steering units reached 2.10 V at
   tt and 2.42 V at ff_cold. The entry window had run while the supply was still low, so vmid came only from the
   5 Mohm divider, which needs several microseconds to charge the parked lines (vmid was 0.42 V at tt at the
   release). Three attempts, in held power-on runs at every corner:

   - vmid's 2 pF capacitor moved to vcc and enlarged. vmid tracked the ramp only until the steering lines joined it
     through the gain switch's PMOS, whose threshold moves with the corner: 60 um a side left vmid at 1.02 V and the
     steering units at 1.62 V at ff_hot, and 80 um lifted vmid above vcc/2 at ss_cold (1.36 V, 1.59 V across a
     steering unit).
   - A class-AB follower on vmid from a divider with an NMOS and a PMOS diode. The two sg13_hv thresholds with body
     effect took nearly the whole supply, the chain carried about 16 nA, and vmid reached 0.32 to 0.66 V.
   - A long-channel inverter on vmid (PMOS 0.5/20 um, NMOS 0.5/30 um), which trips at 0.44 to 0.47 vcc at every
     corner, holds the entry delay at zero while vmid is below that. The 400 ohm divider then runs until vmid is
     back and for 70 ns after, and the largest Vce after the release is 1.37 to 1.48 V. It added 0.18 uA to the
     power-down current, and the powerdown bench needed starting guesses for vmid and the inverter's output, without
     which its operating point at ss_hot ran into the self-heating NaN. The detector is still in the design; the
     release timings of the last note in this section added a hold of the window while the supply rises.

Power-down from operation restarting at ss_cold
   With the vmid detector in place, a power-down entered from operation never ended at ss_cold: from 5 to 10 us after
   pd rose the supply drew 988 uA on average, with peaks of 2.09 mA. In operation vmid sits at the quad emitters'
   level, about 0.4 vcc, so every entry starts with the detector holding the window open. At ss_cold the window's
   PMOS half is the weaker and holds vmid at 0.485 vcc, just above the detector's trip of 0.468 vcc, and as the
   window closed its PMOS half opened about 1 ns before its NMOS half, which took vmid down by 0.033 vcc, below the
   trip again. The detector had no hysteresis and started the window again every 230 ns. No bench read the supply
   current after an entry from operation; the entry bench does now. Three attempts, each run at every corner:

   - Hysteresis alone: a 0.5/10 um NMOS beside the inverter's, switched in once vmid has arrived, lowers the trip by
     0.07 to 0.10 vcc. Every entry settled, but during a held power-on vmid then lagged the ramp that much further
     before the window started again. Released at 0.354 vcc at ff_hot, the held row read 1.72 V.
   - Sharper edges on the window's switches (drivers four times as wide), alone and with 0.02 vcc of hysteresis.
     Alone (entry runs of 600 ns), the close still took 0.017 vcc off vmid at ss_cold, to the trip itself; driving the
     PMOS half from a third inverter, so that it opens last, lifted vmid by 0.02 to 0.07 vcc instead. With 0.02 vcc of
     hysteresis a held power-on was released at 0.37 vcc at ff_hot and the held row read 1.68 V.
   - Drivers of 16/8 um for the PMOS half's gate and 12 um for the NMOS half's, so that the close moves vmid by -0.012
     to +0.013 vcc over the corners, and 0.012 to 0.016 vcc of hysteresis from a 0.5/150 um NMOS whose switch sits on
     the drain side (with the long device there, it loaded the detector's output and the window ran 600 ns at
     ss_cold). Every entry ends. The drivers are still in the design; the hysteresis is now a PMOS in series with
     the detector's (last note in this section).

A floating node in the hysteresis stack
   The hysteresis was first switched in by a third NMOS in its stack, gated by pdx. In operation both switches of
   the stack were off and its two inner nodes floated, and a clean-clone CI run lost the operating point in the
   self-heating NaN at tt in the powerdown and wakeup benches and at ff_hot in the stability and model benches. An
   enable from a NOR with pdb, with the long NMOS to ground, left no node of the stack floating but lost the
   power-down operating point at ss_hot with each of thirteen sets of starting guesses and with Sparse. The stack
   went back to its pdx switch, with starting guesses for its two inner nodes in both states. The lna benches'
   starting guess for the detector's output had been 0, its power-down state; in operation it sits at vdd (2.35 V in
   an operating point at ff_hot), and the guess became vdd. The stack was replaced by the PMOS of the next note.

Held power-on released while vmid lagged the ramp
   With pd held high through a 1.35 us supply ramp and released 20 ns after it, the mixer's quad device XQ6 reached
   1.709 V at ff_hot, with vmid at 0.359 vcc at the release. With pd high and the window closed, vmid is held only by
   the 5 Mohm divider and falls as a fraction of vcc while the supply rises. The detector's DC trip was 0.427 vcc at
   ff_hot once vmid had arrived, but it started the window again only at 0.365 vcc, about 180 ns later. Its output
   carried the channels of the 0.5/30 um NMOS and, through the hysteresis switch, of the 0.5/150 um NMOS, and it was
   charged by 0.1 to 0.2 uA. The node between that switch and the long NMOS floated while the switch was off, and the
   kit's quasi-static MOS model put it at up to 15.75 V in that run: the long device's channel charge landed on a
   drain with a few femtofarads of its own. The held row took one timing, and 24 releases outside CI after 0.7, 1 and
   1.5 us ramps had stepped over the failing band. A second held row now takes this timing. Attempts, each first run
   in the failing case:

   - 4 and 8 pF from vcc to vmid, so that vmid would follow the ramp. The case read 1.517 and 1.561 V. vmid first
     followed 59 and 74 % of the ramp, and only 17 to 41 % once the keepers had joined the lines to it, so the share
     could not be set to a half. Not pursued.
   - 2 pF from vcc with 2.5 Mohm to ground (5 us), on a 4 um NMOS that holds the entry delay at zero while the supply
     rises. With the NMOS hysteresis the case read 1.430 V. With a 0.5/6 um PMOS hysteresis below the detector's
     0.5/20 um PMOS, 174 releases at ff_cold and ff_hot gave at most 1.500 V: ramps of 0.6 to 2 us, each released 5,
     20 and 100 ns after it. Ramps of 19 to 30 us were too slow for the 5 us hold. The window ran for only 5 to 7 % of
     such a ramp at ff_hot. During a 20 us ramp at ff_cold, vmid fell to 0.34 vcc when the window closed at 1.5 V of
     supply.
   - 6 pF with the same 2.5 Mohm (15 us), a 10 um NMOS and a 0.5/5 um PMOS below the 0.5/20 um. The node between the
     PMOS, the long device's drain, went to -5.9 V during a 10 ns ramp at tt.
   - The same hold with the 0.5/5 um PMOS above the 0.5/20 um, so that the long device's source is on the inner node
     lowp. The 252 releases passed, but with pd held 40 us after a 1 us ramp the hold let go over about a microsecond,
     16 to 22 us after the ramp. entry_ramp crossed the first driver's threshold twice, and the window's close took
     vmid to 0.86 vcc at ff_cold and 0.90 vcc at ff_hot for a few nanoseconds.
   - The design now: the same, with two inverters between rising and MDLYS. The first is a 0.5/10 um PMOS against a
     2 um NMOS and trips at 0.5 to 0.7 V, so the hold ends at one edge and entry_ramp rises through its RC. MDLYS, now
     driven at full swing, is 1 um like MDLYM (see Power-down operating point after the hold's inverters, under
     Benches). The close then moves vmid as an entry's does: within 0.450 to 0.570 vcc for a few ns. Two switches
     short the 5 um device while vmid is low (vmid_ok) and in operation (pdx). The trips are 0.439 to 0.466 vcc as
     vmid rises and 0.424 to 0.457 vcc as it falls, from DC sweeps of the detector alone at the five corners. In 263
     held releases outside CI (ramps of 10 ns to 45 us), no node of the detector or of the hold went more than 0.26 V
     past a rail. lowp goes farthest, 0.252 V above vcc at ss_cold early in a 10 us ramp, at about 1 V of supply,
     where its devices are below threshold.

Benches
-------

Power-down operating point after the hold's inverters
   With the two inverters driving a 10 um MDLYS, a clean-clone CI run (commit 0c3c4a1) lost the power-down operating
   point at ss_hot in the powerdown and wakeup benches: gmin stepping met a singular matrix at an emitter of the bias
   cell and then the self-heating NaN. Starting guesses for the three new nodes did not help. The operating points of
   the powerdown, wakeup, entry and transition benches (28 decks, every corner and supply case) were then solved on
   their own for each of six small changes. MRSP 4 or 8 um long, MRSN 1 um wide, MDLYS 8 um or MDLYS 1 um each
   solved all 28, while MRHP 2 um wide failed as the design had. MDLYS went to 1 um, since its gate now swings from
   rail to rail and MDLYM does the same work at that size. The solver's path, not the circuit, decides these cases.

Operating point of the lna and noise benches
   Once the bias cell had its second revision, the operating point failed at some codes, corners and mismatch samples:
   ff_hot at code 1 and tt sample 6 with the project's options, and ss_hot once reltol was loosened. The solver's first
   iterations reached a NaN in the npn13G2 self-heating network, after which gmin and source stepping and the transient
   operating point all failed. A looser reltol, a 10 Gohm shunt on every node or a transient operating point from
   power-on each fixed some cases and not others; the last also ended with some codes tens of dB low at ff_cold and
   ff_hot (see the next entry). Starting guesses (.nodeset) for the bias lines, the bias cell's loop nodes and the LNA's
   nodes make every run converge, to the same figures as a plain operating point where that converged (ff_hot to five
   digits).

Low codes after a transient operating point
   The codes that a transient operating point left tens of dB low in the lna bench came from the bench, not from a
   second state of the bias loops. ngspice runs that operating point from a full-supply step with every capacitor
   empty for a fixed time, and hands the last state to the AC analysis without checking that it is a DC solution.
   It was run again (500 ns, with 1 ns and 100 ns steps) on the circuit of that time and on that of commit
   3e74177 at ff_cold. After 500 ns vmid, with its 2.5 us time constant, stood at 0.56 V instead of 1.16 V, and single codes
   moved by up to 1 dB. At ff_hot the same start stopped with "timestep too small". The drop of tens of dB did not
   come back in these runs. Every loop of the bias cell is referred to iref or to the vref divider, and neither
   depends on the loop, so no loop can rest with its current off. The startup bench ramps the supply from zero
   with every capacitor empty, and at every corner the channel converts at the end with every tail within
   0.08% of the DC operating point, so the bias cell needs no start-up path. The benches that run from an
   operating point take it from the starting guesses and a plain DC solve.

Solver failures at crossed corners
   At ss_high_hot the lna bench lost the operating point at code 1 (a NaN in the npn13G2 self-heating network, then
   failed gmin and source stepping), and at ss_bcs_hot the 1 us power-on run stopped at 1.2 us with "timestep too
   small" in the IF buffer. Both ran through with a 1 Tohm shunt on every node (ngspice's rshunt), which now sits
   in the options of every simulation. It draws a few pA a node. The stalled step then came back in the 10 ns
   power-on runs at ss_hot and ss_high_hot, each time a few ps before the LO and RF start at 210 ns, with a NaN in
   the self-heating network of an IF buffer device. Holding the steps to 0.25 ns did not cure it at ss_high_hot.
   The start-up deck now fades both signals in over 2 ns, and every power-on run goes through at the five corners
   and the six crossings with either ramp.

Operating point at ss_high_hot after the mixer split
   Once the mixer's RF pair was split into units and the follower collectors got their resistors, the lna bench at
   the ss_high_hot crossing lost its operating point at code 15, with the same NaN in the self-heating network of a
   steering device. Starting guesses for the follower collectors and the mixer's RF emitters bring it through, and
   at the five locked corners they leave every lna and noise figure unchanged to 1e-8.

Code steps in one transient
   The model bench was to step the code through 1 to 15 in one transient with a 3 ns slot a code. A code step takes
   about 10 ns to settle: the steering lines slew through the gain_switch PMOS into their bypass capacitors (about
   2.5 ns), and the charge they move lifts v_off by 50 mV, which takes about 10 ns to recover. With 3 ns slots
   codes 2 and 4 read 16 and 24 dB low. Each code now runs from its own operating point, all fifteen in one ngspice
   process.

Model transient step
   At the transistors' 6.25 ps maximum step the Gear method read the tanh model's gain 0.05 to 0.12 dB low. The
   model runs at a 2 ps step, where it agrees with its own equations to 0.002 dB.

Start-up reference under KLU
   With the input network retuned, the startup bench's second run, the channel from its DC operating point at full
   supply, lost that operating point at ss_hot at both ramps: dynamic and true gmin stepping and source stepping
   all failed under KLU, and the transient operating point stopped on "timestep too small". The Sparse solver finds
   it at once. The bench selects Sparse for that run alone, after its reset, because a reset restores the options
   of the deck. On the same circuit at tt, the runs under KLU and under Sparse gave the same figures to the printed
   digits (21.305 dB, and tail errors of 0.0184 and 0.0187 % after the 10 ns and 1 us ramps).

Model load shape after the LNA retune
   With L1 at 400 pH, the peaking coils at 550 pH and capacitance on every coil terminal, the LNA output at code 15
   stays within 2 dB from 2 to 20 GHz. A zero and an underdamped pole pair then fit it about equally well, and the
   free least-squares fit of the model's load shape returned a negative zero or pole term at ss_cold, ss_hot and
   ff_cold, so the model bench stopped. Widening the fit to 40 GHz and taking the zero from the output impedance did
   not help. When the free fit is not physical, the zero and the pole frequency are now scanned together on log
   grids from 2 to 200 GHz, with the gain and damping solved linearly at each pair, and the physical fit of least
   residual is kept. The test that a falling response is refused now fails, and stays in as a listed miss.

Stability minimum at the top of the sweep
   mu was lowest at 100 GHz, the top of the sweep, at every corner and code. Run on to 10 THz at codes 0 and 15 it never
   turned upward. Above 50 to 84 GHz (the end of the band where the largest singular value of S exceeds 1) the two-port
   is passive, S21 and S12 vanish, and mu approaches 1/|S22|, which tends to 1 as the follower port becomes a nearly
   lossless capacitance. A rule that refused a lowest mu at the top of the run therefore failed every corner. The bench
   now runs to 398 GHz, prints the lowest mu over the whole run and over the frequencies with gain, and refuses a run
   whose two-port still has gain in its top half decade, since a passive two-port can't fall under 1.

Compression steps
   A first linearity deck with 3 dB steps read the input 1 dB point 0.3 dB low at tt, because the gain curve bends
   sharply there. The steps are 2 dB, and the remaining bias is about 0.06 dB, on the pessimistic side.

Whole-channel operating point under KLU
   With KLU chosen for every bench to cut CI time, the whole channel's operating point at code 15 failed at ss_hot
   in the conversion bench (singular-matrix warnings, then every gmin and source stepping method and the transient
   operating point), and the model bench's channel runs stopped on a failed gmin stepping. The lna benches'
   starting guesses, named as the channel holds them (build/probes/channel_guesses.sp, which make writes from
   benches/lna_load.sp), bring the conversion bench through. The model bench's
   channel then still missed dynamic gmin stepping at one code and found the point by true gmin stepping, which the
   model bench now accepts; it still fails on a failed source stepping or a transient operating point. The guesses
   first sat inside the channel subcircuit, where they broke every power-on run, because a run with uic starts
   from the nodeset levels. They stay at the top of the decks that need them.

Start-up operating point with the power-on hold
   Once the hold was in, the Sparse solver lost the start-up bench's operating point at ff_hot in every stepping
   method, and KLU found it. Repeating a failed KLU run under Sparse inside the deck does not serve, because signoff
   fails any run whose log holds an ngspice error. The run from the operating point now starts from the lna
   benches' guesses, scaled by 1 - power_on so that the power-on run still starts from zero, and Sparse finds the
   point at every corner.

Lone-device current at ff_hot
   The startup bench's post command computes a device current from a one-point operating point of a lone npn13G2.
   At Vce 2.59 V and 105 C the self-heating network of that lone device went to NaN and every stepping method failed.
   The lone deck now carries the same 1 Tohm node shunts as the benches, which add about 10 pA to a leakage figure.

Longer power-on steps
   To save CI time the power-on runs were tried with steps of up to 0.5 ns instead of 0.25 ns. The 10 ns ramp at
   ss_hot then stopped at 6.3 ns with "timestep too small" in an IF buffer device, while the supply was still
   rising. The steps stay at 0.25 ns.

Truncation tolerance in compression
   With trtol=20, which the other transient benches but kick use, the linearity bench read the output 1 dB point about
   0.3 dB lower at ss_cold and 0.25 dB lower at ss_hot than runs with trtol=7. The compressed waveforms carry strong
   harmonics, so the bench keeps trtol=7.

Layout
------

Feedback capacitors with the base on their bottom plate
   The first layout gave the two 50 um C_f of each side one Metal5 bottom plate on the base node. The extraction put
   55 fF from each base to the substrate (91 fF in all), and in the lna bench at tt S11 rose from -15.3 to -11.6 dB
   and the flatness referred to the pin from 0.27 to 1.27 dB. Adding 55 fF to each base of the schematic gave
   0.94 dB, and adding 27 fF to each output and dump node instead gave 0.28 dB. Each feedback branch now runs
   out, C_f, R_f, base, with the bottom plate on the output or dump node, and the base carries 28 fF.

Collector buses under-sized
   The steering rows' out and dump buses were 0.5 um Metal3, good for 1 mA, while each carries up to 6 mA at code
   15 or code 0. Against the limits of the SG13G2 Process Specification, section 2.15 "Maximum Current Densities",
   at 105 C (2 mA/um on Metal2 to Metal5, 0.4 mA a via cut) the buses are now 3.2 um wide over their whole length,
   and the gnd label moved onto the 3.2 um ground line that carries both sides' Re current.

Emitter cuts off the centre
   With the steering units' emitter Via2 drawn as two cuts off the device's centre line, LVS found the bit 3 dump
   units' emitters unconnected. Three cuts, one of them on the centre line, pass.

Schematics
----------

Dangling wires after the split
   Moving the bypass and bleed out of lna_core left short wires behind. xschem wrote a complete netlist but exited
   with status 10 for the undriven nets, make stopped, and a second make took the netlist as up to date. The wires
   are gone, and the Makefile now deletes a target whose recipe fails.
