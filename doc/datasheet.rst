Pegrin receiver channel
=======================

Pegrin is one receiver channel of a monolithic vector network analyser, delivered as a hard macro on IHP SG13G2. It
converts a 2 to 12 GHz differential input to a 1 GHz IF with flat conversion gain. A 4-bit code sets the gain over
about 25 dB without moving the input match, because the current that the code steers away from the output drives a
second shunt-feedback branch into the same LNA input. The channel runs from 2.375 to 2.625 V and from -40 to 105 C,
and has a power-down pin with a defined wake-up.

::

    rf_p/n --[ lna_core ]--peaking--[ follower ]--Cac--[ mixer ]--Cif--[ if_buffer ]-- if_p/n
              Cin, L1 (outside) to the base                               Gilbert cell     EF into 100 ohm
              CE pair, 2 x 4 steering pairs
              FB1 out -> base, FB2 dump -> base                                ^
    code[3:0] --[ gain_switch ]-- steering base lines       lo_p/n --[ 100 ohm termination, pd short ]
    iref, pd  --[ bias ]-- vb_ce, v_on, v_off, vb_mix, vb_quad, vb_buf, vmid, pdx, pdb

The LNA core (lna_core), with its input coupling capacitors, is drawn in KLayout, checked with the kit's DRC and
LVS decks and simulated from its extraction. The follower, mixer, IF buffer, gain switch, bias cell and the bypass
beside the core are xschem schematics with estimated wire loads. The input and peaking coils are lumped models with a
Q of 10 and an estimated winding capacitance, placed outside the drawn core, and each route between a coil and the
core carries an estimated 10 fF.

Every figure on this page comes from one run of the sign-off, named under `Source of the figures`_, and says whether
it comes from the transistors (extracted core, other blocks schematic) or from the Verilog-A model.

Ports
-----

==============  =========  ==========================================================================================
Pin             Direction  Description
==============  =========  ==========================================================================================
rf_p, rf_n      in         RF input, 2 to 12 GHz, 100 ohm differential, AC-coupled on chip (no DC bias needed)
lo_p, lo_n      in         LO at RF + 1 GHz, 0 dBm from a 100 ohm differential source into the on-chip 2 x 50 ohm
                           termination, AC-coupled to the quad; shorted by an NMOS in power-down
if_p, if_n      out        1 GHz IF, emitter followers for a floating 100 ohm differential load; DC level 1.30 to
                           1.65 V over the corners, so the load must not draw DC to ground
code0 to code3  in         gain code, CMOS levels of vcc (threshold near vcc/2); 15 is full gain, 0 is the lowest
pd              in         power-down when high, CMOS levels of vcc
iref            in         100 uA reference current from the host; the pin sits at 1.03 to 1.22 V over the corners,
                           and in power-down the current is diverted into an on-chip dummy at about the same level
vcc, gnd        supply     2.375 to 2.625 V
==============  =========  ==========================================================================================

The benches drive every code and pd pin through 100 ohm with 50 ps edges, and feed iref from 5 V through 38.5 kohm
with 2 pF on the pin.

Operating conditions
--------------------

====================  ==========================================================================
Supply                2.375 to 2.625 V
Temperature           -40 to 105 C (junction as simulated)
RF source             100 ohm differential
LO                    RF + 1 GHz, 0 dBm from 100 ohm differential
IF load               100 ohm differential, floating
Reference current     100 uA into iref
====================  ==========================================================================

The sign-off corners are tt (2.5 V, 27 C) and the four ends of process, supply and temperature: ss_cold and ss_hot
(slow bipolars, high resistance and capacitance, 2.375 V, -40 and 105 C) and ff_cold and ff_hot (fast, low, 2.625 V).

Gain code
---------

The code selects how many of the 15 steering units send the CE current to the output. Code 15 is full gain, and
each lower code steers more current to the dump load, which feeds the second feedback branch. The gain follows
(k/15 g_m - 1/R_f) R_L', where the last term is the feedforward of the feedback resistor, so the low codes fall
faster than the code. Every step from code 1 to 15 is positive at every corner and in every mismatch sample, by at
least 0.51 dB, and the range from code 1 to 15 is at least 24.9 dB. At tt and 7 GHz the channel gives:

====  =====  ====  =====  ====  =====  ====  =====
Code  dB     Code  dB     Code  dB     Code  dB
====  =====  ====  =====  ====  =====  ====  =====
1     -3.4   5     12.3   9     17.4   13    20.7
2     3.7    6     13.9   10    18.4   14    21.3
3     7.6    7     15.3   11    19.2   15    22.0
4     10.3   8     16.4   12    20.0
====  =====  ====  =====  ====  =====  ====  =====

These are transistor figures from the model bench's channel runs (gains.csv of the tt run); the model gives the same
within 0.12 dB at tt.

A code change settles in about 10 ns: the steering lines slew into their bypass capacitors in about 2.5 ns, and the
charge they move lifts v_off by 50 mV, which takes about 10 ns to recover. These figures come from channel runs at tt
made while the model bench was designed, on the circuit before the mixer's RF pair was split and the follower
collectors got their resistors; the gain after a step from code 7 to 8 was then 1.1 dB short of its final value 2 ns
later and 0.18 dB short after 10 ns. No run of the present circuit has measured a code step. Production trim is a
table of codes held by the host, and gain figures here are before trim.

Results
-------

The table lists every row of the specification and of the project, with its limit, the worst figure over the run's
corners (and over the mismatch samples where the row has any), where that figure occurs, and its view. Stretch rows
are printed and gate nothing. A row with no limit is reported.

.. include:: datasheet/datasheet_rows.rst

Conversion gain
~~~~~~~~~~~~~~~

.. figure:: datasheet/conversion_gain.png

   Conversion gain against RF frequency for every code at tt, from the model fitted at tt (lines), with the
   transistors at code 15 at 2, 7 and 12 GHz at every corner (markers).

.. figure:: datasheet/lna_gain.png

   LNA and follower gain from the source EMF against frequency for every code at tt (transistors, AC).

.. figure:: datasheet/gain_code.png

   Conversion gain against code at 7 GHz at every corner, model (lines) and transistors (markers). The model takes
   its parameters from block runs at the same corner.

Input match
~~~~~~~~~~~

.. figure:: datasheet/s11.png

   S11 against frequency for every code at tt and at the corner with the worst S11 (transistors, extracted core).

The complex S11 moves by at most 0.014 between any two codes (s11_code_shift), because FB2 draws the same current
into the base as FB1 whatever the code.

Noise
~~~~~

.. figure:: datasheet/noise_figure.png

   Noise figure of the LNA and follower at code 15 against frequency at every corner, from .noise (transistors,
   extracted core). The specification holds it at 6 GHz.

Linearity
~~~~~~~~~

.. figure:: datasheet/compression.png

   Output power and conversion gain against input power at 7 GHz and code 15 at every corner (transistors).

The output 1 dB point misses the 0 dBm stretch goal at four of the five corners. A stage-by-stage split of a tt run,
made before the mixer's loads and degeneration were retuned, found the LNA and follower linear to about -19 dBm in,
the mixer output compressing first and the IF buffer adding a few tenths of a dB. The linearity bench runs at
7 GHz, where the input is driven to -12 dBm, 9 to 12 dB past the input 1 dB point, and every npn13G2 stays under
1.6 V all the way (vce_linearity). A run of the same bench at 2 GHz and ss_cold (transistors, commit 1f5fcd8) takes
a follower device to 1.61 V at -12 dBm, so no input level that holds every npn13G2 under 1.6 V across the band is stated yet. Over the band and
the lower codes we use the model, with its mixer knee fitted to the transistors' output 1 dB point at 7 GHz and code
15 at tt. Its output 1 dB point stays within 0.1 dB of -0.68 dBm from 2 to 12 GHz
and at codes 15, 11, 7 and 3, while the transistors' moves to -1.19 dBm at 2 GHz. The sweep and its check against the
transistors are in `doc/linearity_sweep.rst` (`make linearity-sweep`). These sweep figures come from a run of the
circuit before the input network was retuned and the mixer's RF pair went to eight units a side; `make
linearity-sweep` was not run again.

LO leakage
~~~~~~~~~~

The LO at the IF output is held at -45 dBm or less in each of ten mismatch samples at tt and 7 GHz (the project row
lo_leakage_gate). The samples read -67.0 to -55.8 dBm, at least 37 dB below the IF at -40 dBm in. Without mismatch
the bench reads -79.5 dBm over its 1 ns window. With mismatch it comes from the DC imbalance of the mixer's RF pair,
which the quad commutes to the LO frequency, and from unequal quad devices. The kit draws a 10 % area sigma for
every npn13G2 instance, whatever its size, so the RF devices are eight one-emitter units a side on their own tails
of 64 resistor units, with the RF degeneration coupled through 5 pF, and 0.2 pF across the mixer loads puts a pole
near 1.2 GHz. The conversion bench prints three parts for every sample: the LO at the mixer output, the DC offset
between the RF emitters and the LO at the quad emitters. In the worst sample (sample 2) they read 0.89 mV, 2.07 mV
and 3.2 mV.

Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~

In power-down every npn base is switched to its own emitter, the CE collectors, steering rails and quad emitters are
held near vcc/2, iref is diverted into a dummy and the LO port is shorted. The supply current is then 0.76 uA at
most (105 C, 2.625 V). For at least 70 ns after pd rises the bias cell holds vcc/2 through a 400 ohm divider, and
the follower's footers turn off through their RC. With pd asserted 80 ns after a release, as in the transition
bench, the supply current at tt falls from 39 mA to about 10 mA within 10 ns, to 5 mA after 60 ns and under 0.1 mA
after 100 ns. From settled conversion it falls more slowly, because in operation vmid sits at the quad emitters'
level, about 0.4 vcc, and the vmid detector holds the divider on until vmid is back near vcc/2. In the entry bench,
pd asserted from settled conversion with RF and LO silent, the supply falls under 0.1 mA about 120 to 340 ns after pd
rises (ff_cold to ss_cold), and from 5 to 10 us after it the channel draws 0.50 to 0.76 uA at every corner (0.57 to
0.72 uA at 105 C and 2.625 V). Once vmid has arrived, the detector's trip falls by 0.009 to 0.015 vcc, so the window
does not start again while pd is held. One run outside CI at ss_cold, on the circuit of commit 982e101, with the LO at
0 dBm and 2 GHz at -40 dBm running, drew 0.54 uA from 2.0 to 2.5 us after pd rose, and the supply fell under 0.1 mA
330 ns after pd rose.

.. figure:: datasheet/wakeup.png

   Every tail current after pd is released at tt, normalised to its final value (transistors). The channel converts
   at 2 GHz from the release.

The last tail settles within 2 % 103 to 171 ns after release over the corners.

Host sequences
~~~~~~~~~~~~~~

In each sequence below no npn13G2 terminal goes below -0.2 V, and every npn13G2 stays under 1.6 V, except idle units
during a 10 ns supply ramp, which carry leakage only. Each sequence comes from transistor runs at every corner with
code 15, and the table names the bench. Every run but the held power-on and the entry has the LO running and ends
converting.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Sequence
     - Run
   * - pd released after a settled power-down
     - wakeup: Vce at most 1.454 V, lowest terminal -0.113 V, every tail within 2 % in 171 ns
   * - pd asserted while converting and released after 10 ns, shorter than power-down takes to settle
     - transition: Vce at most 1.529 V over the whole run, lowest terminal -0.116 V
   * - pd asserted again 40 ns into that wake-up and released after 40 ns
     - transition
   * - pd asserted after 80 ns of conversion and released after 110 ns, past the entry window at tt and ff (at
       ss_cold and ss_hot the window still runs at the release)
     - transition: the gain 180 ns after the release is within 0.032 dB of the gain before the first
       power-down
   * - pd asserted while converting and held for 10 us
     - entry (RF and LO silent): 0.50 to 0.76 uA from 5 to 10 us after pd rises
   * - Power-on with pd low, supply ramp of 1 us
     - startup: Vce at most 1.390 V, every tail within 2 % of its operating point at the end
   * - Power-on with pd low, supply ramp of 10 ns
     - startup: every tail within 2 % at the end, and every npn13G2 above 1.6 V carries leakage only (at most
       58 pA), but idle steering units see up to 2.59 V for a few ns
   * - Power-on with pd held high, supply ramp of 1 us, pd released 100 ns after the ramp
     - held_power_on: Vce at most 1.47 V from the release on, lowest terminal -0.124 V
   * - Power-on with pd held high, supply ramp of 1.35 us, pd released 20 ns after the ramp
     - held_power_on: Vce at most 1.47 V from the release on, lowest terminal -0.118 V

A host may hold pd high while the supply rises and release it at any time after the ramp. While pd is high and the
supply rises faster than about 0.05 V/us, the bias cell holds its 400 ohm window on, so vmid stays at vcc/2 through
the ramp. After a 1 us ramp the window stays on for 17 to 25 us, while the supply draws 1.6 to 2.6 mA, and the supply
then falls to the power-down current (0.61 to 0.82 uA from 35 to 40 us after the ramp). At any other time in
power-down the window starts again whenever vmid falls below 0.44 to 0.47 vcc, or, once vmid has arrived, below 0.42
to 0.46 vcc. Outside CI, on the circuit of commit 0c88c7e, 263 held power-ons were released. At ff_cold and ff_hot,
ramps of 0.6 to 2 us in 50 ns steps, each released 5, 20 and 100 ns after it, gave at most 1.499 V, with vmid between
0.495 and 0.522 vcc at the release. Ramps of 10 ns to 45 us at every corner (the README lists them) gave at most 1.562
V (ff_hot, a 20 ns ramp released 5 ns after it and a 10 ns ramp released 10 ns after it), with one exception: a
release 5 ns after a 10 ns ramp falls inside that ramp's own excursion, in which idle steering units reach 2.59 V
carrying leakage only (Known limits); released 10 ns after it, the largest Vce is 1.562 V. pd asserted 10 ns after a
release, in a shortened run at ff_hot on the circuit of commit a2cbf5e, took the mixer's RF pair to 1.63 V. A host
should leave at least 40 ns between releasing pd and asserting it again, which is the shortest interval that was run.

Model
~~~~~

`model/pegrin.va` is a pin-for-pin Verilog-A model of the channel, compiled with OpenVAF. It has a constant input
resistance, the LNA law above with a zero and a pole pair for the loads and peaking, the follower's gain and output
resistance, a tanh mixer into its load (with an RF knee, linear unless fitted) and the IF buffer behind its output
resistance. The model bench fits it at every corner from block runs of the transistors (the LNA at codes 1 and 15, the
follower, mixer and buffer block) and compares it with the whole channel over codes 1 to 15 at 7 GHz. Where the LNA's
response is too flat for a free fit of its zero and pole pair, the fit scans both frequencies and keeps the closest
physical one. A unit test holds
its gain law to design review case R2: at a = 1/15, g_m = 0.232 S and R_f = 350 ohm it gives 0.815 of a g_m R_L'.

Layout
~~~~~~

.. figure:: lna_core_layout.png

   lna_core as drawn by `layout/lna_core.py` (KLayout, the kit's layer colours).

The core is 415.7 x 107.3 um (44,605 um2). It has no DRC violation, and LVS matches 100 devices and 29 ports. The two
sides mirror each other, and the 72 um input capacitors sit at the outer ends with their bottom plates on the in
pins. The CE is eight Nx=4 devices interleaved p n n p over n p p n, and each side's steering units
sit in a common-centroid main row and dump row with dummies at both ends. The level above must land on the out and dump
buses with at least 15 Via3 cuts each, and on gnd at the ground line.

Known limits
~~~~~~~~~~~~

- The output 1 dB point (stretch) is missed at four corners, as above.
- No input level that holds every npn13G2 under 1.6 V across the band is stated yet. At 2 GHz, code 15 and ss_cold,
  -12 dBm takes a follower device to 1.61 V.
- During a 10 ns supply ramp idle steering units see up to 2.59 V, carrying leakage only, because the ramp drives the
  CE pair on through the feedback capacitors. A ramp of 1 us keeps every npn13G2 under 1.39 V.
- With pd held high through a 10 ns supply ramp, a release within the ramp's excursion (2.33 V at ff_hot at a release
  5 ns after the ramp) reads that excursion. Ramps slower than 45 us were not run: for them vmid at a release rests
  on the vmid detector (0.42 to 0.46 vcc) rather than on the window.
- pd asserted again sooner than 40 ns after a release was not run in the sign-off, and one shortened run found the
  mixer's RF pair at 1.63 V with 10 ns.
- In the netlist that signoff extracts from lna_core, the four bit 2 units of each steering row come out as one device,
  so the extracted mismatch run draws one sample where the layout has four. The same run on the schematic, where every
  unit draws its own sample, stands in for it.
- ngspice prints the resistor model's own current-density and voltage warnings for the CE degeneration, a bias-cell
  resistor and the long keepers. The SG13G2 Process Specification, sections 2.7 and 2.15, limits an rsil resistor's
  current by its contacts (0.3 mA a contact); the contact count of the drawn degeneration resistors was not checked
  against it.
- The stability figures above about 30 GHz rest on models made for 2 to 12 GHz: a coil model with no capacitance
  across its winding and a Q that grows with frequency, and a capacitance-only extraction with no wire resistance or
  inductance. The README says what they leave out.
- The coil winding capacitance and the routes between the core and its coils are estimates from the kit's
  extraction rules, not drawn coils.
- The channel has no logic, so there is no logic bench and no planted logic fault.

Source of the figures
---------------------

The table and the plots were made by `make datasheet` (doc/plots.py) from the records of the `signoff run` of both
configurations that `.ci/run` made in a clean clone of commit 0b8ad4a on 2026-12-21, with the locked files beside it:
signoff/pegrin.toml gave SIGNOFF PASS and signoff/lna_core.toml SIGNOFF PASS. Every channel figure comes from the
transistors with lna_core from its extraction (capacitance only) and the other blocks as schematics; model figures say
so. The code table and the LO leakage parts are read from the same run's folders (the model bench's gains.csv at tt,
the conversion bench's post.log per sample).
