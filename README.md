# Pegrin

Pegrin is one receiver channel, as a hard macro, for a monolithic vector network analyser on IHP SG13G2. It converts
a 2 to 12 GHz differential input down to a 1 GHz IF with flat conversion gain. A 4-bit code sets the gain without
moving the input match, because the current that the code steers away from the output drives a second shunt-feedback
branch into the same LNA input. The channel runs from 2.375 to 2.625 V and -40 to 105 C, and has a power-down pin with
a defined wake-up.

```
            L1 (coil)              peaking coils on output and dump
 rf_p/n --Cin--+--[ lna_core ]--------+--[ follower ]--Cac--[ mixer ]--Cif--[ if_buffer ]-- if_p/n
               C1  CE pair, 2 x 4      |   EF, C_L          Gilbert cell     EF into 100 ohm
                   steering pairs      |                        ^
                   FB1 out -> base     |                        |
                   FB2 dump -> base    |        lo_p/n --[pd short]--Clo, 100 ohm termination
 code[3:0] --[ gain_switch ]-- steering base lines
 iref, pd  --[ bias ]-- vb_ce, v_on/v_off, vb_mix, vb_quad, vb_buf, vmid, pdx/pdb
```

## Results

All figures below come from one `signoff run signoff/pegrin.toml` of the current schematics (no block is drawn
yet, so every figure is from the schematic, with estimated wire loads), made by `.ci/run` in a clean clone on
2026-12-20. Corners are tt and the four ends ss_cold, ss_hot, ff_cold and ff_hot; the mismatch rows ran ten seeded
samples at tt. The verdict of that run is SIGNOFF OPEN: every binding row that has a bench is met, and the items in
`signoff/pending` are still open. The last two rows of the table are the project's own, in `signoff/pegrin.toml`.

| Row | Limit | Worst | Where | Range over the run | Status |
|---|---|---|---|---|---|
| conversion_gain | at least 12 dB | 17.45 dB | ss_hot, 12 GHz | 17.45 to 22.66 | met |
| flatness | at most 1.5 dB | 0.53 dB | ss_hot | 0.16 to 0.53 | met |
| s11 | at most -7 dB | -9.14 dB | ss_hot | -15.45 to -9.14 | met on the schematic; the extracted core is not drawn yet |
| gain_range | at least 12 dB | 25.60 dB | ff_cold | 25.60 to 26.82 | met |
| gain_monotonic | at least 0 dB | 0.618 dB | ss_cold | 0.618 to 0.630 | met |
| gain_monotonic_mismatch | at least 0 dB | 0.496 dB | tt, sample 2 | 0.496 to 0.630 | met |
| noise_figure | at most 5 dB | 4.50 dB | ss_hot | 2.50 to 4.50 | met |
| powerdown_current | at most 2 uA | 0.61 uA | ff_cold at 105 C, 2.625 V | 0.48 to 0.61 | met |
| powerdown_base_hold | at most 0.05 V | 0.038 V | ss_hot | 0.020 to 0.038 | met |
| power | at most 120 mW | 96.6 mW | tt, 7 GHz | | met |
| vce_operation | at most 1.6 V | 1.46 V | ff_cold, 2 GHz | 1.40 to 1.46 | met |
| vce_wakeup | at most 1.6 V | 1.52 V | ff_hot | 1.37 to 1.52 | met |
| function_typical | at least 12 dB | 20.45 dB | tt, 2 GHz | | met |
| function_corners | at least 12 dB | 18.18 dB | ss_hot, 2 GHz | 18.18 to 22.25 | met |
| stability | mu at least 1 | | | | bench added after this run, see below |
| model_agreement | at most 1 dB | | | | no model yet |
| op1db (stretch) | at least 0 dBm | | | | no bench yet |
| wakeup_time (stretch) | at most 200 ns | 169 ns | ss_cold | 98 to 169 | met |
| lo_leakage (reported) | | -26.2 dBm | tt, 7 GHz, mismatch | -57.8 to -26.2 | reported |
| vce_powerdown (project) | at most 1.6 V | 1.32 V | ff_hot | 1.19 to 1.32 | met |
| s11_code_shift (project) | at most 0.05 | 0.012 | ss_cold | 0.007 to 0.012 | met |

The conversion gain over 2, 7 and 12 GHz at code 15 from the same run, with its spread at each corner:

| Corner | 2 GHz | 7 GHz | 12 GHz | Spread |
|---|---|---|---|---|
| tt | 20.45 dB | 20.51 dB | 20.43 dB | 0.07 dB |
| ss_cold | 21.65 dB | 21.60 dB | 21.33 dB | 0.31 dB |
| ss_hot | 18.18 dB | 17.98 dB | 17.45 dB | 0.73 dB |
| ff_cold | 22.24 dB | 22.47 dB | 22.66 dB | 0.41 dB |
| ff_hot | 18.63 dB | 18.77 dB | 18.83 dB | 0.20 dB |

At -30 dBm the gain stays within 0.13 dB of the gain at -40 dBm at every corner and frequency.

The startup, stability and kick benches came after that run. Their figures below are from `signoff sim` of each
bench at the five corners without mismatch samples, with the drawn LNA core from its extraction. Start-up is shown
for the 10 ns and the 1 us ramp; the tail error is the worse of the two.

| Corner | startup gain, 10 ns / 1 us | tail error | Vce, 10 ns / 1 us | mu, differential | mu, common mode | ring | ring-down |
|---|---|---|---|---|---|---|---|
| tt | 20.43 / 20.42 dB | 0.037% | 2.49 / 1.35 V | 1.189 | 1.197 | 51% | 67.8 ns |
| ss_cold | 21.62 / 21.62 dB | 0.074% | 2.36 / 1.40 V | 1.147 | 1.150 | 65% | 75.3 ns |
| ss_hot | 18.16 / 18.17 dB | 0.028% | 2.37 / 1.34 V | 1.129 | 1.127 | 30% | 78.7 ns |
| ff_cold | 22.20 / 22.20 dB | 0.050% | 2.61 / 1.38 V | 1.240 | 1.256 | 70% | 55.0 ns |
| ff_hot | 18.59 / 18.59 dB | 0.044% | 2.61 / 1.36 V | 1.209 | 1.220 | 37% | 59.5 ns |

mu is lowest at 100 GHz, the top of the sweep, at every code and corner, and falls slowly from code 0 to code 15.
The ring is set by the vb_mix loop at every corner, and the ring-down by the bit 3 dump line, whose switch to
v_off is the slowest path. With the 10 ns ramp the largest Vce, up to 2.61 V, is on an npn13G2 of the LNA core during the
ramp; with the 1 us ramp it stays under 1.41 V. The row is reported only.

## Running it

The project needs the machine's `signoff` command, ngspice, xschem, Tcl and Python 3, with the IHP SG13G2 kit
under `$PDK_ROOT` (default `/opt/pdk`). `signoff` is the sign-off of this project. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

```
make signoff    # draws and netlists the schematics, then runs signoff on every configuration in signoff/
make test       # tests of the bench measurements; prints 'N passed, N failed'
```

`bash .ci/run` does both from a clean tree, as CI does. While designing, one bench at one corner is run with
`signoff sim signoff/pegrin.toml BENCH --corner tt` (add `--samples 0` to skip the mismatch samples).

## Ports

| Pin | Direction | Description |
|---|---|---|
| rf_p, rf_n | in | RF input, 100 ohm differential, AC-coupled on chip |
| lo_p, lo_n | in | LO at RF + 1 GHz, 0 dBm into the on-chip 100 ohm termination; shorted in power-down |
| if_p, if_n | out | 1 GHz IF, emitter-follower outputs into a floating 100 ohm load |
| code0 to code3 | in | gain code, CMOS levels of vcc, 15 is full gain and 0 is isolation |
| pd | in | power-down when high, CMOS levels of vcc |
| iref | in | 100 uA reference current from the host, sunk by the bias cell and diverted into a dummy in power-down |
| vcc, gnd | supply | 2.375 to 2.625 V |

## Design

The LNA is a differential common-emitter stage (npn13G2 with 16 emitters per side at 6 mA, 3 ohm of rsil
degeneration) whose collector current is split by four cascode steering pairs of 1, 2, 4 and 8 unit emitters. A set
bit sends its share to the 72 ohm output load, a cleared bit to an equal dump load. FB1 (461 ohm with 3.8 pF) returns
the output to the base and FB2, its twin, returns the dump node to the same base. The base therefore draws
(2 + A) v / R_f whatever the code, where A is the full-code gain, and the input resistance R_f / (2 + A) stays put
while the gain scales with the code. The dump node carries the same peaking coil and a load equal to the follower
input, so both branches see the same impedance. An L1-C1 section completes a pi network with the base capacitance,
as in the receiver of Dietz et al., "A 1 to 32 GHz broadband multi-octave receiver for monolithic integrated vector
network analyzers in SiGe technology", section "Broadband input matching".

The steering bases are RF grounds. Each base line is bypassed inside the core, and both its bypass and its switch in
gain_switch scale with the bit weight, so every unit emitter sees the same base impedance and the gain stays
monotonic. The CE collector is held at vcc - 1.3 V by the on rail, which a replica steering device in the bias cell
sets. The follower drives the mixer through a coupling capacitor because the LNA output level moves with the code.
The Gilbert mixer has a degenerated RF pair on an rppd tail, a quad of single-emitter devices and 200 ohm loads; it
is AC-coupled to the IF buffer, a 6 mA emitter follower per side into the 100 ohm load.

In power-down every npn base is switched to its own emitter. The CE collectors, the steering rails and the quad
emitters are held at vmid, about vcc/2 from a 5 Mohm divider, so no npn sits across the whole supply when
pd is released. The follower and buffer tails are rppd resistors with sg13_hv footers, iref is diverted into a dummy,
and an sg13_hv NMOS shorts the LO port ahead of its coupling capacitors.

Leaf cells are xschem schematics in `xschem/`, drawn by one Python script each on `xschem/sheet.py`; signoff checks
that the committed schematics equal the drawn ones. The coil model, the LNA with its coils and the channel top level
are SPICE in `circuits/`. The coils are lumped models with a Q of 10 at 7 GHz, because the kit has no inductor model
for ngspice. The kit's MOS subcircuits compute their junction areas from w and ng when none are given, so the
schematics give none.

## Verification

The benches are plain ngspice decks in `benches/`, judged by `signoff` in `signoff/pegrin.toml` (kind models), which
includes the locked limits in `signoff/pegrin.limits.toml`. Measurements that plain `.meas` can't make are in
`benches/measure.tcl` and are tested by `make test`.

| Bench | What it runs | Rows |
|---|---|---|
| conversion | whole channel from its operating point at code 15: gain, LO leakage and power over 3 to 5 ns at -40 dBm, gain again at -30 dBm over 6 to 8 ns, then code steps 15 to 0 and back with the signal running; Vce of every npn13G2 over the whole run | conversion_gain, power, vce_operation, lo_leakage |
| lna | LNA, follower and the real mixer input as its load, with gain_switch and bias as transistors; AC over all 16 codes | flatness, s11, gain_range, gain_monotonic, gain_monotonic_mismatch |
| noise | the same circuit, .noise at 6 GHz and code 15, each contributor printed as its share of the noise factor | noise_figure |
| powerdown | whole channel with pd high: supply current from a settled transient, then the LO at 3 and 13 GHz | powerdown_current, powerdown_base_hold |
| wakeup | whole channel from a settled power-down with the LO running, pd released at 2 ns, 250 ns of conversion at 2 GHz | function_typical, function_corners, vce_wakeup, wakeup_time |
| startup | whole channel from power-on with pd low and code 15: supply and code pins rise from 0 to vdd in 10 ns and in 1 us with every capacitor empty, then 250 ns at full supply with the LO and 2 GHz at -40 dBm over the last 50 ns; a second run from the DC operating point gives each tail's settled value | startup_gain, startup_settling, startup_vce |
| stability | the lna bench's circuit, AC from 0.1 to 100 GHz at every code, two runs for each mode (one driven from each port); mu from the two-port's waves | stability, stability_common_mode |
| kick | the same circuit at code 15 from its operating point, 10 uA stepped in 20 ps into v_on, vb_ce, vb_mix and the bit 3 steering lines in turn | kick_ring, kick_ringdown |

Flatness is the worse of the gain referred to the LNA pin voltage and the gain referred to the source EMF, so input
mismatch can't hide a slope. The lna bench also prints the largest complex change of S11 between any two codes
(`s11_shift`) and the smallest gain step at 12 GHz.

The startup bench judges each tail by the average voltage across its resistor over the last two IF periods, against
the same average at the end of an 8 ns run from the DC operating point at full supply with the same signals. The
signals start late because a running LO sets steps of a few picoseconds, which over a 1 us ramp would take minutes;
the power-on itself then costs only a few hundred steps. Its Vce figure covers the ramp and is reported only. In the stability bench port 1 is rf_p, rf_n behind 50 ohm a side and
port 2 is follower_p, follower_n with the mixer attached. Both ports are referred to 100 ohm in differential mode and
25 ohm in common mode. Port 2 is driven by AC current alone, so the follower's bias and load stay as they are, and the
S-parameters come from the port voltages and currents of the two runs. The kick bench feeds each node from 1 V across
100 kohm, with the far end held at the node's own level so that nothing flows before the step. It prints each node's
overshoot against its final step, but a loop that regulates its node returns it close to where it was, so the final
step can be a small fraction of the first excursion. The row therefore holds the ring, which is the swing past the
final value on the far side of the largest excursion, as a share of that excursion.

One conversion run at tt and 7 GHz (16 ns of transient, 3596 time points) takes about 45 s of one core with
`signoff sim`, about 12 ms a point; the 13 GHz LO of the 12 GHz runs sets smaller steps and longer runs. A wakeup run
(250 ns) takes about 3 minutes. The whole of `.ci/run` took 10 min 4 s of wall time on this 8-core machine, 67 min of
CPU, in the clone run named above.

A startup run takes 35 to 45 s with either ramp, a stability run 75 to 150 s and a kick run about 3 minutes, each
on one core with `signoff sim`.

Still open, and printed by CI from `signoff/pending`: the model bench, the drawn LNA core with its DRC, LVS and
extracted S11, the linearity bench, the datasheet, the planted faults, and the ringing of the vb_mix loop.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and the scripts that draw them |
| circuits/ | coil model, LNA with its coils, channel top level (SPICE) |
| benches/ | ngspice decks and the measurement script |
| signoff/ | configuration, the copy of the locked limits, the pending list |
| tests/ | measurement tests and their cases |
| doc/ | design review table, design failures |
