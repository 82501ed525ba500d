Linearity run with two npn13G2, hand-written
.param if_hz=1e9 rload=100 levels=5
.param pin0_dbm=-40 pin1_dbm=-20 pin2_dbm=-17 pin3_dbm=-14 pin4_dbm=-11
.param t_first=3e-9 t_slot=3e-9 t_settle=1e-9 t_window=2e-9
vlevel0 rf_0 0 dc 0
vlevel1 rf_1 rf_0 dc 0
vlevel2 rf_2 rf_1 dc 0
vlevel3 rf_3 rf_2 dc 0
vlevel4 rf_4 rf_3 dc 0
xq1 top1 base 0 0 npn13G2 Nx=1
xq2 top2 base 0 0 npn13G2 Nx=1
.end
