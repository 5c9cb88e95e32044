.subckt coil a b l=100p
.param q=15 fq=60e9
lcoil a mid {l}
rcoil mid b {6.2832*fq*l/q}
.ends coil
