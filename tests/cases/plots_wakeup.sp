Wake-up deck stand-in for the tests of doc/plots.py
* Only its .param line is read, beside plots_tran.raw as the run's wakeup.raw.
.param if_hz=1e9 rload=100 t_release=0 t_stop=2e-9
.end
