* Starting guesses for an operating point in power-down. The vmid detector's output is a weak node, and without
* these the gmin steps at ss_hot ran into the self-heating NaN of an npn13G2.
.nodeset v(xdut.vmid)={vdd/2} v(xdut.xbias.vmid_low)=0 v(xdut.xbias.vmid_ok)={vdd} v(xdut.xbias.hy1)=0
