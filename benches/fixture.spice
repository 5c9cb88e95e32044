* carrier, two antiphase 50 ohm sources with a 100 ps sine envelope
.subckt carrier p n pin=-3 f=58e9 kick=0
.param amp={sqrt(200e-3*pwr(10, pin/10))}
bp sp 0 v = {amp}*sin(6.283185307*{f}*time)*(time < 100p ? 0.5*(1-cos(3.141592654*time/100p)) : 1) + {kick}*(time > 50p && time < 60p ? 1 : 0)
bn sn 0 v = -{amp}*sin(6.283185307*{f}*time)*(time < 100p ? 0.5*(1-cos(3.141592654*time/100p)) : 1)
rp sp p 50
rn sn n 50
.ends carrier

* mixer input or divider input
.subckt port_load p
rload p 0 50
cload p 0 20f
.ends port_load

* reference current from the 3.3 V rail
* a pmos mirror, so the pin can rise to vio when nothing below it conducts
.subckt bench_ref vio iref iset=0.5m start=0.5m delay=1p
iset gate 0 pwl(0 {start} {delay} {start} {delay+1n} {iset})
xdiode gate gate vio vio sg13_hv_pmos w=40u l=2u ng=8
xout iref gate vio vio sg13_hv_pmos w=40u l=2u ng=8
.ends bench_ref

* bond wire of the vcc pin, part of the package and not of the macro
.subckt bond_wire pad chip
lbond pad mid 0.5n
rbond mid chip 0.2
.ends bond_wire
