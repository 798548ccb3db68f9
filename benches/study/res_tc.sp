res_tc: does ngspice apply each resistor's temperature coefficient?
* one resistor of each kind, 0.1 V across it, swept -40 to 85 C at tt
* prints R at -40, 27 and 85 C and the parabola's tc1, tc2 about 27 C beside the card's

.lib corners.lib tt

* res_xhigh_po, 0.35 x 20 um
Vx    xa 0 0.1
Xx    xa 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=20
* res_high_po, 0.35 x 20 um
Vh    ha 0 0.1
Xh    ha 0 0 sky130_fd_pr__res_high_po w=0.35 l=20
* res_generic_pd, 1 x 100 um in an n-well on 1.8 V, read at its far end
Vnw   nw 0 1.8
Vp    pa 0 0.1
Xp    pa pb nw sky130_fd_pr__res_generic_pd w=1 l=100
Vpd0  pb 0 0

* card body coefficients, each about its own tnom
* res_xhigh_po  tc1 = -1.47e-3 - 5e-7 x 2000 = -2.47e-3, tc2 = 2.7e-6, tnom 25
* res_high_po   tc1 = 0.514e-3, tc2 = 1.22e-6, tnom 30
* res_generic_pd tc1 = 1.259e-3, tc2 = 2.204e-6, tref 30

.control
set num_threads=1
* rs = 0 on the junction diodes, without which the dc solution loses the nanoamps;
* run.tcl writes the lines of pd_rs0 at the marks
* pd_rs0 lines 1
dc temp -40 85 1
let rx = 0.1 / (-i(vx))
let rh = 0.1 / (-i(vh))
let rp = 0.1 / i(vpd0)
* -40, 27 and 85 C are points 0, 67 and 125
let xm = 0 - 67
let xp = 85 - 27
foreach r rx rh rp
  let r_m40 = {$r}[0]
  let r_27 = {$r}[67]
  let r_85 = {$r}[125]
  let d1 = (r_m40 / r_27 - 1) / xm
  let d2 = (r_85 / r_27 - 1) / xp
  let tc2_fit = (d2 - d1) / (xp - xm)
  let tc1_fit = d1 - tc2_fit * xm
  echo "$r: R(-40 C) = $&r_m40 ohm, R(27 C) = $&r_27 ohm, R(85 C) = $&r_85 ohm"
  echo "$r: fitted tc1 = $&tc1_fit /K, tc2 = $&tc2_fit /K2 (about 27 C)"
end
* card coefficients moved to 27 C
* tc1' = (tc1 + 2 tc2 d) / n, tc2' = tc2 / n, n = 1 + tc1 d + tc2 d^2, d = 27 - tnom
let d = 2
let n = 1 - 2.47e-3 * d + 2.7e-6 * d * d
let card_tc1 = (-2.47e-3 + 2 * 2.7e-6 * d) / n
let card_tc2 = 2.7e-6 / n
echo "rx: card tc1 = $&card_tc1 /K, tc2 = $&card_tc2 /K2 (about 27 C)"
let d = -3
let n = 1 + 0.514e-3 * d + 1.22e-6 * d * d
let card_tc1 = (0.514e-3 + 2 * 1.22e-6 * d) / n
let card_tc2 = 1.22e-6 / n
echo "rh: card tc1 = $&card_tc1 /K, tc2 = $&card_tc2 /K2 (about 27 C)"
let n = 1 + 1.259e-3 * d + 2.204e-6 * d * d
let card_tc1 = (1.259e-3 + 2 * 2.204e-6 * d) / n
let card_tc2 = 2.204e-6 / n
echo "rp: card tc1 = $&card_tc1 /K, tc2 = $&card_tc2 /K2 (about 27 C, tref read as tnom)"
* res_xhigh_po body ratios from its card
let r1_cold = 1 + (-2.47e-3) * (-65) + 2.7e-6 * 65 * 65
let r1_27 = 1 + (-2.47e-3) * 2 + 2.7e-6 * 4
let r1_hot = 1 + (-2.47e-3) * 60 + 2.7e-6 * 60 * 60
let r1_cold_rel = r1_cold / r1_27
let r1_hot_rel = r1_hot / r1_27
echo "card res_xhigh_po body: R(-40 C)/R(27 C) = $&r1_cold_rel, R(85 C)/R(27 C) = $&r1_hot_rel"
* junction currents at the last point, 85 C
* pd_rs0 probe
.endc

.end
