.subckt coil a b l=300p q=15 f0=24.125e9
lwinding a loss {l}
rloss loss b {6.283185*f0*l/q} ; series loss that gives q at f0
.ends coil
