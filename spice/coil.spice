* Off-core coil: L in series with the R that gives Q 10 at 2.44 GHz

.subckt coil a b l=1n
lcoil a mid {l}
rcoil mid b {2*3.14159265*2.44e9*l/10}
.ends coil
