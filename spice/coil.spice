* lumped coil, Q = 10 at 4 GHz
.subckt coil p n l=1n
lself p mid {l}
rloss mid n {2*3.14159265*4e9*l/10}
.ends coil
