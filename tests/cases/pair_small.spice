.subckt pair_small ca cb ba bb e vss
xqd1 e e e vss npn13G2 Nx=2
xqa1 ca ba e vss npn13G2 Nx=2
xqb1 cb bb e vss npn13G2 Nx=2
xqb2 cb bb e vss npn13G2 Nx=2
xqa2 ca ba e vss npn13G2 Nx=2
xqd2 e e e vss npn13G2 Nx=2
.ends pair_small
