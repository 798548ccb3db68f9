* r1 and r3 at their rough sizes, 0.1 V across each, 27 C; the caller loads the corner
* each current read by an ammeter at the grounded end

Vnw  nw 0 1.8
V1   r1a 0 0.1
X1   r1a r1b 0 sky130_fd_pr__res_xhigh_po w=0.35 l=73.2
Vm1  r1b 0 0
V3   r3a 0 0.1
X3   r3a r3b nw sky130_fd_pr__res_generic_pd w=1 l=5500
Vm3  r3b 0 0

.control
set num_threads=1
* rs = 0 on r3's junction diodes, without which the dc solution loses the nanoamps;
* run.tcl writes the lines of pd_rs0 at the marks
* pd_rs0 lines 1
op
let r1_kohm = 0.1 / i(vm1) / 1e3
let r3_kohm = 0.1 / i(vm3) / 1e3
let ratio = r3_kohm / r1_kohm
* r3 from the device itself, against the ammeter
let r3_own_kohm = @r.x3.r0[resistance] / 1e3
print r1_kohm r3_kohm ratio r3_own_kohm
* pd_rs0 probe
.endc
