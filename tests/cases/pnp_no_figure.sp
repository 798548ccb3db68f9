pnp bench that runs cleanly and prints no dveb_mv line
Vsup sup 0 1.8
I1 sup e1 100n
I2 sup e2 100n
Xdut e1 e2 0 pnp_w3p40_n8
.control
op
print v(e1) v(e2)
.endc
.end
