pd_dc: a long res_generic_pd at DC, as signoff's models load it
* r3's kind, 1 x 5500 um in an n-well on 1.8 V, under 1 Mohm from 0.7 V
* the second op has rs = 0 on both junction diodes, which removes their internal nodes;
* run.tcl writes the lines of pd_rs0 at the marks below

.lib corners.lib tt

Vnw nw 0 1.8
Va  a 0 0.7
X3  a b nw sky130_fd_pr__res_generic_pd w=1 l=5500
Rb  b 0 1meg

.control
set num_threads=1
op
let r3 = @r.x3.r0[resistance]
let ideal = 0.7 * 1e6 / (1e6 + r3)
let sim = v(b)
let i_supply = -i(va) * 1e9
let i_load = v(b) / 1e6 * 1e9
echo "card as given: v(b) = $&sim V; from R3 = $&r3 ohm it should be $&ideal V"
echo "card as given: current from the 0.7 V source $&i_supply nA, through the 1 Mohm $&i_load nA"
* pd_rs0 lines 1
op
let sim = v(b)
let i_supply = -i(va) * 1e9
let i_load = v(b) / 1e6 * 1e9
echo "diode rs set to 0: v(b) = $&sim V; $&i_supply nA from the source, $&i_load nA through the 1 Mohm"
* pd_rs0 probe
.endc

.end
