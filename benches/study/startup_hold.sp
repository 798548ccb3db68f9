startup_hold: the nodes at t = 0 under uic, against a switch that holds V_BIAS
* stand-in block, no kit device: v_bias on 1 pF, and a start-up sense node sn
* that vdd charges through 1 Mohm into 10 pF, so sn sits at vdd with the core off

.subckt standin vdd vss
Cb  vbias vss 1p
Rs  vdd sn 1meg
Cs  sn vss 10p
.ends standin

Vdd vdd 0 1.8
Xa  vdd 0 standin
Xb  vdd 0 standin
* xa: v_bias held by .ic with uic
.ic v(xa.vbias)=1.8

* xb: v_bias held by a switch until 1 us, no uic; roff 1e12 loads v_bias by 1.8 pA
Vhold hold 0 pwl(0 1.8 1u 1.8 1.01u 0)
Sb    xb.vbias vdd hold 0 swhold
.model swhold sw vt=0.9 vh=0.1 ron=100 roff=1e12

.control
set num_threads=1
tran 0.1u 20u uic
let sn_0 = v(xa.sn)[0]
let vb_0 = v(xa.vbias)[0]
let vdd_0 = v(vdd)[0]
meas tran sn_10u find v(xa.sn) at=10u
echo "uic (case 2 as planned): at t = 0 VDD = $&vdd_0 V, V_BIAS = $&vb_0 V, SN = $&sn_0 V"
tran 0.1u 20u
let sn_0 = v(xb.sn)[0]
let vb_0 = v(xb.vbias)[0]
meas tran sn_open find v(xb.sn) at=1.01u
echo "switch hold: at t = 0 V_BIAS = $&vb_0 V, SN = $&sn_0 V"
.endc

.end
