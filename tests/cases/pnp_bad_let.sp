pnp bench with an error in its control script
* a control-script error; ngspice exits 0 and prints the error
Vsup sup 0 1.8
I1 sup e1 100n
I2 sup e2 100n
Xdut e1 e2 0 pnp_w3p40_n8
.control
op
let dveb_mv = 1000 * (v(e1) - )
print dveb_mv
.endc
.end
