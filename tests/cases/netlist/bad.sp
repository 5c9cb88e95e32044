* cells
.subckt top a b vcc vss
x1 a mid vss stage
x2 mid b vss stage
.ends top
.subckt stage in out vss
XQ1 out in e vss npn13G2 Nx=1
XR1 e vss vss rppd w=1e-6 l=1e-6
XQ2 out
+ in vss vss npn13G2 Nx=1
.ends stage
xdut a b top
