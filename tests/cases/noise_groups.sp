Noise grouping case: a core named as extraction names it, one coil and the follower
.subckt lna_core base_p coll_p main3 vcc vb_ce gnd
x1 coll_p base_p emit_p gnd npn13g2 nx=4
x2 emit_p gnd gnd rsil w=1u l=1u
x3 fb1_p base_p gnd rppd w=1u l=1u
x4 vcc load_p gnd rppd w=1u l=1u
x5 vb_ce base_p gnd rppd w=1u l=1u
x6 out_p main3 coll_p gnd npn13g2 nx=1
.ends
.subckt coil a b
l1 a mid 300p
r1 mid b 1.9
.ends
.subckt lna rf_p main3 vcc vb_ce gnd
xl1_p rf_p base_p coil
xcore base_p coll_p main3 vcc vb_ce gnd lna_core
.ends
.subckt follower in out vcc gnd
xqef_p vcc in out gnd npn13g2 nx=4
.ends
xlna rf_p main3 vcc vb_ce 0 lna
xfollower lna_p follower_p vcc 0 follower
.end
