Known tone through an RC divider
* v(in) is 0.2 V peak at 1 GHz on 0.1 V of DC, starting at 30 degrees; v(out) lags it by 45 degrees.
vin in 0 dc 0.1 sin(0.1 0.2 1e9 0 0 30)
r1 in out 1k
c1 out 0 0.159155p
.control
tran 2p 4n
set filetype=binary
write tone_rc.raw v(in) v(out)
.endc
.end
