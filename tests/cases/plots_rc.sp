RC low pass for the raw reader of doc/plots.py
* tests/test_plots.py runs it in a scratch folder for plots_tran.raw and plots_ac.raw. 1 kohm and 159.155 fF put
* the corner at 1 GHz, so tau is 159.155 ps, and the input ends at -0.5 V so that a lost sign shows.

vin in 0 dc 0 ac 1 pwl(0 0 1p 1 1n 1 1.001n -0.5)
r1 in out 1k
c1 out 0 159.155f

.control
tran 1p 2n 0 20p
write plots_tran.raw v(in) v(out)
ac lin 3 0.5e9 1.5e9
write plots_ac.raw v(in) v(out)
.endc
.end
