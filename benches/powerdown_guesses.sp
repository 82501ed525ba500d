* Starting guesses for an operating point in power-down: vmid at vcc/2 and the vmid detector as it is once vmid has
* arrived. Without guesses the gmin steps at ss_hot ran into the self-heating NaN of an npn13G2 (bias cell of
* 252ee84), and with vmid and the detector's output alone so did the cell of a408730 at tt. lowp, the detector's inner
* node, is guessed at 0.9 vdd, from an earlier order of its two PMOS; in a DC run of the detector alone it sits at 0.98
* vdd, and the operating points of every corner were found with this guess.
.nodeset v(xdut.vmid)={vdd/2} v(xdut.xbias.vmid_low)=0 v(xdut.xbias.vmid_ok)={vdd}
+ v(xdut.xbias.lowp)={0.9*vdd}
