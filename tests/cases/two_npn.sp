Two npn13G2 under one level of hierarchy, and one under two
.subckt pair c1 c2 b e gnd
xq1 c1 b e gnd npn13G2 Nx=1
xinner c2 b e gnd single
.ends
.subckt single c b e gnd
xq2 c b mid gnd npn13G2 Nx=2
xr mid e gnd rppd w=1e-6 l=1e-6
.ends
xdut top1 top2 base 0 0 pair
.end
