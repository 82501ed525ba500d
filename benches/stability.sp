Pegrin stability bench
* LNA and follower with the mixer input as the load, AC from 0.1 to 398 GHz at every code. Port 1 is the RF pins
* (100 ohm differential, 25 ohm common mode), port 2 the follower outputs with the mixer still attached. Each mode
* needs two runs, one driven from each port. The port voltages and currents go to stability_codeN_MODE_driveP.txt,
* from which measure.tcl forms the waves and mu.
*
* Above the band where the two-port can deliver gain (up to 83 GHz at ff_cold) it is passive, and mu falls slowly towards 1
* as the follower port becomes a nearly lossless capacitance. The sweep therefore ends at 398 GHz, and measure.tcl
* refuses a run with gain in its top half decade.

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/lna.sp

.csparam high={vdd}

.include $ROOT/benches/host.sp
.include $ROOT/benches/lna_load.sp

vcode0 code0 0 dc 0
vcode1 code1 0 dc 0
vcode2 code2 0 dc 0
vcode3 code3 0 dc 0

* port 1, 50 ohm a side; the zero-volt sources read the port currents
vrf_p rf_a_p 0 dc 0 ac 0
vrf_n rf_a_n 0 dc 0 ac 0
rrf_p rf_a_p rf_b_p 50
rrf_n rf_a_n rf_b_n 50
vsense_rf_p rf_b_p rf_p dc 0
vsense_rf_n rf_b_n rf_n dc 0

* Port 2 is driven by AC current alone, so it loads neither the follower's bias nor its output. The waves
* are formed from the port voltages and currents, so the port needs no termination of its own.
iout_p 0 drive_p dc 0 ac 0
iout_n 0 drive_n dc 0 ac 0
vsense_follower_p drive_p follower_p dc 0
vsense_follower_n drive_n follower_n dc 0

.control
set wr_singlescale
set wr_vecnames
let code = 0
while code < 16
  let level0 = (code - 2*floor(code/2))*high
  let level1 = (floor(code/2) - 2*floor(code/4))*high
  let level2 = (floor(code/4) - 2*floor(code/8))*high
  let level3 = floor(code/8)*high
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3

  * The two modes hardly mix in this mirrored circuit, so each run drives one port differentially and the other in
  * common mode, and gives one column of each mode's two-port. At tt this moved mu by under 0.001 against a
  * separate run for each mode and port, and it needs half the operating points.
  alter @vrf_p[acmag] = 1
  alter @vrf_n[acmag] = 1
  alter @iout_p[acmag] = 0.01
  alter @iout_n[acmag] = 0.01

  alter @vrf_n[acphase] = 180
  alter @iout_n[acphase] = 0
  ac dec 40 1e8 3.981e11
  wrdata stability_code{$&code}_differential_drive1.txt v(rf_p) v(rf_n) i(vsense_rf_p) i(vsense_rf_n) v(follower_p) v(follower_n) i(vsense_follower_p) i(vsense_follower_n)
  wrdata stability_code{$&code}_common_drive2.txt v(rf_p) v(rf_n) i(vsense_rf_p) i(vsense_rf_n) v(follower_p) v(follower_n) i(vsense_follower_p) i(vsense_follower_n)
  destroy all

  alter @vrf_n[acphase] = 0
  alter @iout_n[acphase] = 180
  ac dec 40 1e8 3.981e11
  wrdata stability_code{$&code}_common_drive1.txt v(rf_p) v(rf_n) i(vsense_rf_p) i(vsense_rf_n) v(follower_p) v(follower_n) i(vsense_follower_p) i(vsense_follower_n)
  wrdata stability_code{$&code}_differential_drive2.txt v(rf_p) v(rf_n) i(vsense_rf_p) i(vsense_rf_n) v(follower_p) v(follower_n) i(vsense_follower_p) i(vsense_follower_n)
  destroy all
  let code = code + 1
end
.endc
.end
