pnp bench with an error: it instantiates a cell that no netlist defines
* an unknown subcircuit; ngspice stops and exits 1
Vsup sup 0 1.8
I1 sup e1 100n
I2 sup e2 100n
Xdut e1 e2 0 nocell_pnp
.control
op
let dveb_mv = 1000 * (v(e1) - v(e2))
print dveb_mv
.endc
.end
