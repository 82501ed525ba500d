* run at tt, 2.5 V, 27 C
.param vdd=2.5
.param rf_ghz=12
.param if_hz=1e9 rload=100
.param rf_in_ghz={rf_ghz}
.param levels=5
.param pin0_dbm=-40 pin1_dbm=-30 pin2_dbm=-28
+ pin3_dbm=-26 pin4_dbm=-24
.param t_first=3e-9 t_slot=3e-9 t_settle=1e-9 t_window=2e-9
