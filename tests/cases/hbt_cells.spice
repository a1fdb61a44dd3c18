* hbt_cells.spice  Cells with two HBT instances, for the unheated copy
.subckt pair a b VSS
X1 a a VSS VSS npn13g2 nx=1
X2 b b VSS VSS npn13G2 Nx=1
XR a b VSS rppd w=0.5u l=580u
Xq a b npn13g2_like
Xn npn13g2 b VSS rppd w=0.5u l=580u
.ends pair
