Pegrin stability bench
* LNA and follower with the mixer input as the load, AC from 0.1 to 100 GHz at every code. Port 1 is the RF pins
* (100 ohm differential, 25 ohm common mode), port 2 the follower outputs with the mixer still attached. Each mode
* takes two runs, one driven from each port, which give the two-port's waves and then mu (Edwards and Sinsky).

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/lna.sp

.csparam high={vdd}

.include $ROOT/benches/host.sp
.include $ROOT/benches/lna_load.sp

vcode0 code0 0 dc 0
vcode1 code1 0 dc 0
vcode2 code2 0 dc 0
vcode3 code3 0 dc 0

* port 1, 50 ohm a side
vrf_p rf_a_p 0 dc 0 ac 0
vrf_n rf_a_n 0 dc 0 ac 0
rrf_p rf_a_p rf_p 50
rrf_n rf_a_n rf_n 50

* Port 2 is driven by AC current alone, so it loads neither the follower's bias nor its output. The waves
* are formed from the port voltages and currents, so the port needs no termination of its own.
iout_p 0 follower_p dc 0 ac 0
iout_n 0 follower_n dc 0 ac 0

.control
set mu_min = 1e99
set mu_cm_min = 1e99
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

  * differential mode, then common mode
  let common = 0
  while common < 2
    let sign = 1 - 2*(1 - common)
    let phase = 90*(1 - sign)
    let reference = 100 - 75*common

    * driven from port 1
    alter @vrf_p[acmag] = 1
    alter @vrf_n[acmag] = 1
    alter @vrf_n[acphase] = $&phase
    alter @iout_p[acmag] = 0
    alter @iout_n[acmag] = 0
    ac dec 40 1e8 1e11
    let i_p = (v(rf_a_p) - v(rf_p))/50
    let i_n = (v(rf_a_n) - v(rf_n))/50
    let v1 = (v(rf_p) + sign*v(rf_n))/(1 + common)
    let i1 = (i_p + sign*i_n)/(2 - common)
    let v2 = (v(follower_p) + sign*v(follower_n))/(1 + common)
    let i2 = 0*v2

    * driven from port 2
    alter @vrf_p[acmag] = 0
    alter @vrf_n[acmag] = 0
    alter @iout_p[acmag] = 0.01
    alter @iout_n[acmag] = 0.01
    alter @iout_n[acphase] = $&phase
    ac dec 40 1e8 1e11
    let i_p = (v(rf_a_p) - v(rf_p))/50
    let i_n = (v(rf_a_n) - v(rf_n))/50
    let v1 = (v(rf_p) + sign*v(rf_n))/(1 + common)
    let i1 = (i_p + sign*i_n)/(2 - common)
    let v2 = (v(follower_p) + sign*v(follower_n))/(1 + common)
    let i2 = 0*v2 + 0.02/(2 - common)

    * waves a = v + z i and b = v - z i, a column for each run; S = B inverse(A)
    let a11 = ac1.v1 + reference*ac1.i1
    let a21 = ac1.v2 + reference*ac1.i2
    let a12 = v1 + reference*i1
    let a22 = v2 + reference*i2
    let b11 = ac1.v1 - reference*ac1.i1
    let b21 = ac1.v2 - reference*ac1.i2
    let b12 = v1 - reference*i1
    let b22 = v2 - reference*i2
    let det = a11*a22 - a12*a21
    let s11 = (b11*a22 - b12*a21)/det
    let s12 = (b12*a11 - b11*a12)/det
    let s21 = (b21*a22 - b22*a21)/det
    let s22 = (b22*a11 - b21*a12)/det
    let delta = s11*s22 - s12*s21
    let s11_conj = real(s11) - j(imag(s11))
    let mu = real((1 - mag(s11)^2)/(mag(s22 - s11_conj*delta) + mag(s12*s21)))
    let lowest = vecmin(mu)
    let ghz = mean(real(frequency)*(mu le lowest))/mean(mu le lowest)/1e9
    if common eq 0
      echo "code $&code differential: mu $&lowest at $&ghz GHz"
      if lowest lt $mu_min
        set mu_min = "$&lowest"
      end
    else
      echo "code $&code common mode: mu $&lowest at $&ghz GHz"
      if lowest lt $mu_cm_min
        set mu_cm_min = "$&lowest"
      end
    end
    * a NaN passes no comparison, so it would leave the minimum untouched
    if lowest ge 0
    else
      set broken
    end
    destroy all
    let common = common + 1
  end
  let code = code + 1
end
if $?broken
  echo "stability: mu is not a number at some code and mode, so no figure is printed"
else
  echo "mu_min = $mu_min"
  echo "mu_cm_min = $mu_cm_min"
end
.endc
.end
