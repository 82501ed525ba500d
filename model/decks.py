"""ngspice decks of the model bench."""

CODE_BITS = 4
TRAN_STEP = 6.25e-12


def code_levels(code, vdd):
    return [vdd if code >> bit & 1 else 0.0 for bit in range(CODE_BITS)]


def includes(paths):
    return "\n".join(f".include {path}" for path in paths)


def code_drivers(code, vdd):
    lines = []
    for bit, level in enumerate(code_levels(code, vdd)):
        lines.append(f"vcode{bit} code_a{bit} 0 dc {level:g}")
        lines.append(f"rcode{bit} code_a{bit} code{bit} 100")
    return "\n".join(lines)


def alter_code(code, vdd):
    return "\n".join(f"alter vcode{bit} dc = {level:g}" for bit, level in enumerate(code_levels(code, vdd)))


# Bias cell nodesets, as the lna bench gives them; the npn13G2 self-heating network can reach a NaN without them
BIAS_NODESET = """.nodeset v(v_on)={vdd-0.45} v(v_off)={vdd-0.85} v(vb_ce)=0.87 v(vb_mix)=1.13
+ v(vb_quad)={0.85+0.44*vdd} v(vb_buf)={vdd-0.15} v(vmid)={vdd/2} v(pdx)=0 v(pdb)={vdd}
+ v(xbias.ref)=1.13 v(xbias.vsw)={vdd} v(xbias.vswf)={vdd} v(xbias.vref)={0.52*vdd} v(xbias.vcas)={0.74*vdd}
+ v(xbias.xt)={0.52*vdd} v(xbias.von)={vdd-0.45} v(xbias.x2t)={0.52*vdd} v(xbias.x)={0.52*vdd-0.2}
+ v(xbias.x2)={0.52*vdd-0.2}"""


def lna_deck(files, codes, vdd, start_hz, stop_hz, points):
    """AC of the LNA and follower as the lna bench holds them, at each code, then the LNA's output impedance."""
    runs = []
    for code in codes:
        runs.append(f"""{alter_code(code, vdd)}
ac lin {points} {start_hz:g} {stop_hz:g}
wrdata lna_code{code}.txt v(xlna.base_p) v(xlna.base_n) v(lna_p) v(lna_n) v(follower_p) v(follower_n)""")
    last = codes[-1]
    return f"""Pegrin model bench, LNA and follower
{includes(files)}

* code pins held at their levels
vcode0 code0 0 dc 0
vcode1 code1 0 dc 0
vcode2 code2 0 dc 0
vcode3 code3 0 dc 0

* 100 ohm differential port, 1 V of EMF
vrf_p rf_a_p 0 dc 0 ac 0.5
vrf_n rf_a_n 0 dc 0 ac 0.5 180
rrf_p rf_a_p rf_p 50
rrf_n rf_a_n rf_n 50

* 1 A into lna_p and out of lna_n, for the output impedance
iout_p 0 lna_p dc 0 ac 0
iout_n lna_n 0 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
{chr(10).join(runs)}
op
wrdata lna_op.txt v(lna_p) v(lna_n)
alter @vrf_p[acmag] = 0
alter @vrf_n[acmag] = 0
alter @iout_p[acmag] = 1
alter @iout_n[acmag] = 1
ac lin {points} {start_hz:g} {stop_hz:g}
wrdata lna_output.txt v(lna_p) v(lna_n)
.endc
.end
"""


def block_deck(files, lna_dc, source_ohm, drive_peak, rf_hz, lo_hz, lo_peak, if_hz, stop):
    """Follower, mixer and IF buffer with the bias cell, fed at the follower input from the LNA's output level
    and resistance: AC for the impedances between the blocks, then a transient of the conversion."""
    return f"""Pegrin model bench, follower, mixer and IF buffer
{includes(files)}

vpd pd_a 0 0
rpd pd_a pd 100
xbias iref pd pdx pdb vb_ce v_on v_off vb_mix vb_quad vb_buf vmid vcc 0 bias

* the LNA output as a source
vin_p in_a_p 0 dc {lna_dc:g} ac 0.5 sin({lna_dc:g} {drive_peak / 2:g} {rf_hz:g})
vin_n in_a_n 0 dc {lna_dc:g} ac 0.5 180 sin({lna_dc:g} {-drive_peak / 2:g} {rf_hz:g})
rin_p in_a_p lna_p {source_ohm:g}
rin_n in_a_n lna_n {source_ohm:g}
xwire_lna_p lna_p 0 cparasitic C=10f
xwire_lna_n lna_n 0 cparasitic C=10f
xfollower lna_p lna_n follower_p follower_n pdx pdb vcc 0 follower
xwire_follower_p follower_p 0 cparasitic C=10f
xwire_follower_n follower_n 0 cparasitic C=10f

* mixer input current
vsense_p follower_p mixer_in_p 0
vsense_n follower_n mixer_in_n 0

* LO from a 100 ohm differential source
vlo_p lo_a_p 0 dc 0 ac 0 sin(0 {lo_peak / 2:g} {lo_hz:g})
vlo_n lo_a_n 0 dc 0 ac 0 180 sin(0 {-lo_peak / 2:g} {lo_hz:g})
rlo_p lo_a_p lo_p 50
rlo_n lo_a_n lo_n 50
xmixer mixer_in_p mixer_in_n lo_p lo_n mixer_p mixer_n vb_mix vb_quad vmid pdx pdb vcc 0 mixer
xwire_mixer_p mixer_p 0 cparasitic C=10f
xwire_mixer_n mixer_n 0 cparasitic C=10f
xbuffer mixer_p mixer_n if_p if_n vb_buf pdx pdb vcc 0 if_buffer
rload if_p if_n 100

* 1 A into the p node and out of the n node, for output impedances
ifollower_p 0 follower_p dc 0 ac 0
ifollower_n follower_n 0 dc 0 ac 0
imixer_p 0 mixer_p dc 0 ac 0
imixer_n mixer_n 0 dc 0 ac 0
ibuffer_p 0 if_p dc 0 ac 0
ibuffer_n if_n 0 dc 0 ac 0

{BIAS_NODESET}

.control
set wr_singlescale
set wr_vecnames
op
wrdata block_op.txt v(if_p) v(if_n)
ac lin 1 {rf_hz:g} {rf_hz:g}
wrdata block_drive.txt v(follower_p) v(follower_n) i(vsense_p) i(vsense_n)
alter @vin_p[acmag] = 0
alter @vin_n[acmag] = 0
alter @ifollower_p[acmag] = 1
alter @ifollower_n[acmag] = 1
ac lin 1 {rf_hz:g} {rf_hz:g}
wrdata block_follower.txt v(follower_p) v(follower_n)
alter @ifollower_p[acmag] = 0
alter @ifollower_n[acmag] = 0
alter @imixer_p[acmag] = 1
alter @imixer_n[acmag] = 1
ac lin 1 {if_hz:g} {if_hz:g}
wrdata block_mixer.txt v(mixer_p) v(mixer_n)
alter @imixer_p[acmag] = 0
alter @imixer_n[acmag] = 0
alter @ibuffer_p[acmag] = 1
alter @ibuffer_n[acmag] = 1
ac lin 1 {if_hz:g} {if_hz:g}
wrdata block_buffer.txt v(if_p) v(if_n)
alter @ibuffer_p[acmag] = 0
alter @ibuffer_n[acmag] = 0
alter @vlo_p[acmag] = 0.5
alter @vlo_n[acmag] = 0.5
ac lin 1 {lo_hz:g} {lo_hz:g}
wrdata block_lo.txt v(lo_p) v(lo_n)
tran 1p {stop:g} 0 {TRAN_STEP:g}
wrdata block_tran.txt v(follower_p) v(follower_n) v(mixer_p) v(mixer_n) v(if_p) v(if_n)
.endc
.end
"""


def conversion_deck(title, files, dut, codes, vdd, rf_hz, rf_peak, lo_hz, lo_peak, stop, step=TRAN_STEP, control=""):
    """The channel or its model at each code in turn, each from its own operating point, as the conversion bench
    runs code 15."""
    runs = []
    for code in codes:
        runs.append(f"""{alter_code(code, vdd)}
tran 1p {stop:g} 0 {step:g}
wrdata {title}_code{code}.txt v(if_p) v(if_n)""")
    return f"""Pegrin model bench, {title} at each code
{includes(files)}

* RF and LO from 100 ohm differential sources
vrf_p rf_a_p 0 dc 0 sin(0 {rf_peak / 2:g} {rf_hz:g})
vrf_n rf_a_n 0 dc 0 sin(0 {-rf_peak / 2:g} {rf_hz:g})
rrf_p rf_a_p rf_p 50
rrf_n rf_a_n rf_n 50
vlo_p lo_a_p 0 dc 0 sin(0 {lo_peak / 2:g} {lo_hz:g})
vlo_n lo_a_n 0 dc 0 sin(0 {-lo_peak / 2:g} {lo_hz:g})
rlo_p lo_a_p lo_p 50
rlo_n lo_a_n lo_n 50

* each code pin from its own driver through 100 ohm
{code_drivers(codes[0], vdd)}
vpd pd_a 0 0
rpd pd_a pd 100

rload if_p if_n 100
{dut}

.save v(if_p) v(if_n)

.control
{control}set wr_singlescale
set wr_vecnames
{chr(10).join(runs)}
.endc
.end
"""
