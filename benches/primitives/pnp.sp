pnp bench: VEB(1x) - VEB(8x) of the 1:8 pnp_05v5_W3p40L3p40 array at 100 nA an emitter port
* 100 nA into each port, not each unit: q2's eight units take 12.5 nA each,
* so the current densities stand 8 to 1 (800 nA into e2 reads 0.00 mV)

.param vdd=1.8
Vsup sup 0 {vdd}
I1 sup e1 100n
I2 sup e2 100n
Xdut e1 e2 0 pnp_w3p40_n8

.control
op
let dveb_mv = 1000 * (v(e1) - v(e2))
print dveb_mv
.endc

.end
