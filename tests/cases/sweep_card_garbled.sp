* Pegrin model parameters fitted at tt
.model pegrin_fitted pegrin rin_ohm=97.8414 gm_s=0.147559 rf_ohm=442.049 rl_ohm=42.4967 lna_zero_hz=1.81505e+10
+ lna_pole_hz=2.70546e+10 lna_pole_q=0.513923 follower_gain=0.950169 follower_ohm=17.3602 mixer_in_ohm=1113.61
+ mixer_in_f=3.4731e-14 lo_ohm=91.0865 lo_knee_v=0.0517298 mixer_gm_s=0.02l7993 mixer_ohm=214.123 mixer_f=4.2527e-13
+ buffer_gain=0.922848 buffer_ohm=7.43449 if_dc_v=1.46101
