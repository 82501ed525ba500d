* The whole channel as the conversion, powerdown and wakeup benches hold it. The deck sets f_lo, a_lo (peak EMF of
* the LO source) and rload, drives code_a and pd_a, and feeds the RF port rf_p, rf_n.

* LO from a 100 ohm differential source
vlo_p lo_a_p 0 dc 0 sin(0 {a_lo/2} {f_lo})
vlo_n lo_a_n 0 dc 0 sin(0 {-a_lo/2} {f_lo})
rlo_p lo_a_p lo_p 50
rlo_n lo_a_n lo_n 50

* code and pd pins through 100 ohm from the deck's drivers
rcode0 code_a code0 100
rcode1 code_a code1 100
rcode2 code_a code2 100
rcode3 code_a code3 100
rpd pd_a pd 100

rload if_p if_n {rload}

xdut rf_p rf_n lo_p lo_n if_p if_n code0 code1 code2 code3 pd iref vcc 0 pegrin
