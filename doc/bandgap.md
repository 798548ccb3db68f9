# DORIC bandgap: reference manual

The bandgap is a curvature-compensated voltage reference for a supply of
1.5 to 1.8 V. It follows the reference architecture of "A sub-1V 78-nA
bandgap reference with curvature compensation" (section 2, Fig. 6) and is
made of kit devices of sky130A only. Its schematic is written by
`blocks/bandgap/schematic.tcl` from the sizes in `blocks/bandgap/sizes.tcl`,
which the sizing script writes (`doc/sizing.md`). `make bandgap` writes the
netlist to `build/bandgap/bandgap.spice`. The bandgap is not laid out yet, and
all figures in this manual are of the schematic. The runs that made the
figures are listed under Sources of the figures.

## Design

### Circuit

The core sets a current I that is proportional to absolute temperature. Q1
(one unit) and Q2 (N = 8 units) of pnp_05v5_W3p40L3p40 each take I from a
PMOS mirror leg. The amplifier A1 holds the top of R1, above Q2, at the
emitter of Q1, and I R1 equals Delta V_EB (eq. 7). R3 lies in series above
Q1 as one string of 109 units with 16 taps. The trim takes one tap to the
net VCTAT, which is V_EB1 + I R3 at that tap (eq. 8). The T^2 term of I R3
compensates the curvature of V_EB1. The divider halves VCTAT into
VCTAT_HALF, and three PTAT stages in cascade each add eta VT ln(K2/K1) and an
offset (eq. 4 and eq. 11), which gives VREF. The output of A1, VBIAS, drives
the gates of all PMOS mirror legs: the two core branches, the bias legs of
A1 and of the buffer of the divider, and the three PTAT tails.

| instance | sub-cell | nets |
|---|---|---|
| Xcore | bgr_core | VBIAS, TAP49 to TAP109, VDD, VSS |
| Xtrim | bgr_trim | TAP49 to TAP109, VCTAT, T0 to T3, VDD, VSS |
| Xdivider | bgr_divider | VCTAT, VCTAT_HALF, VBIAS, VDD, VSS |
| Xptat1 | bgr_ptat1 | VCTAT_HALF to VPTAT1, VBIAS, VDD, VSS |
| Xptat2 | bgr_ptat2 | VPTAT1 to VPTAT2, VBIAS, VDD, VSS |
| Xptat3 | bgr_ptat3 | VPTAT2 to VREF, VBIAS, VDD, VSS |

bgr_core holds the instances of bgr_amp (A1) and bgr_startup. The netlist
holds no ideal element (`tests/schematic.test`, case schematic-1.4).

### Ports of bandgap

| order | name | use |
|---|---|---|
| 1 | VDD | supply, 1.5 to 1.8 V, 1.8 V nominal |
| 2 | VSS | ground, which is also the substrate and the collector of the PNPs |
| 3 | VREF | the reference output, with no capacitor on it. It drives MOS gates only and sources no DC current. Every figure of this manual is taken with VREF unloaded. |
| 4 to 7 | T0, T1, T2, T3 | the trim code, T3 the most significant bit. A high bit is tied to VDD and a low bit to VSS. The default code 8 has T3 high and T2 to T0 low. |

The labelled nets VBIAS, VCTAT, VCTAT_HALF, VPTAT1 and VPTAT2 of the top
cell are probed by the benches and the faults.

### bgr_core

| order | port | use |
|---|---|---|
| 1 | VBIAS | the gate net of the PMOS mirror, driven by A1 |
| 2 to 17 | TAP49, TAP53 .. TAP109 | the taps of R3, named by their count of units above the emitter of Q1 |
| 18, 19 | VDD, VSS | supply and ground |

| device | kit device | size (um) | count | nets |
|---|---|---|---|---|
| Q1 | pnp_05v5_W3p40L3p40 | | 1 | emitter X, base and collector VSS |
| Q2 | pnp_05v5_W3p40L3p40 | | 8 | emitter Y, base and collector VSS |
| R1 | res_high_po_0p35 | l 44.72 | 8 in series | PTOP to Y, body VSS |
| R3 | res_generic_pd | w 0.70, l 96.85 | 109 in series | X to TAP109, n-well on TAP109 |
| R3 dummies | res_generic_pd | w 0.70, l 96.85 | 2 at each end | shorted on X and on TAP109, n-well on TAP109 |
| drain resistor | res_high_po_0p35 | l 192.42 | 16 in series | Q2DRAIN to PTOP, body VSS |
| q1 | pfet_01v8_lvt | 4 / 20 | 8 fingers | TAP109 from VDD, gate VBIAS |
| q2 | pfet_01v8_lvt | 4 / 20 | 8 fingers | Q2DRAIN from VDD, gate VBIAS |
| Xamp | bgr_amp | | 1 | INP on PTOP, INN on X |
| Xstartup | bgr_startup | | 1 | SENSE on TAP109 |

R1 reads 363.66 kOhm at 27 C, and R3 reads 2195.2 kOhm at the default tap
of 81 units (the sizing run). The n-wells of all R3 units, the dummies
among them, lie on TAP109, the top node of the string, so that no junction
of the string couples VDD into it ("Design review table", finding 17).

The drain resistor holds the drain of q2 near the top of R3, so that both
core branches see one VSD as VDD moves. Its l is set so that it equals the
whole R3 string at 85 C (3165.8 kOhm against 3165.7 kOhm in the sizing
run). The reference has no such resistor. It was first drawn of
res_xhigh_po, whose behavioural body overflowed in ngspice's gmin stepping
at ss ("out of range for ^"), as a comment of `sizing/size.tcl` records.

### bgr_amp

| order | port | use |
|---|---|---|
| 1 | INP | the input on the diode side of the load (PTOP, the top of R1) |
| 2 | INN | the input on the output side (X, the emitter of Q1) |
| 3 | VBIAS | the output |
| 4, 5 | VDD, VSS | supply and ground |

| device | kit device | size (um) | count | nets |
|---|---|---|---|---|
| bias leg | pfet_01v8_lvt | 4 / 20 | 4 fingers | NB from VDD, gate VBIAS |
| bias diode | nfet_01v8 | 2 / 8 | 4 fingers | NB, diode-connected |
| tail | nfet_01v8 | 2 / 8 | 4 fingers | TAIL, gate NB |
| input pair | nfet_01v8_lvt | 8 / 8 | 6 fingers a side | drains DA and VBIAS, body VSS |
| load | pfet_01v8_lvt | 4 / 20 | 2 fingers a side | diode on DA, output on VBIAS |

A1 has an NMOS input pair of nfet_01v8_lvt. Its load is made of the mirror
unit at the current density of the core (I/8 a finger), so that VBIAS sits
at the diode voltage of the load when the inputs balance. The amplifier is
self-biased: its tail copies a leg of its output, a bias leg on VBIAS
into an NMOS diode. DORIC architecture, section 5, asks for high- and
low-threshold PMOS in A1, as in the reference. At 1.5 V, with the emitter of
Q1 near 0.76 V at -40 C (0.7604 V in step 2 of the sizing run), a PMOS
input pair leaves no headroom for its tail.
This was found in a scratch run made during design and not committed. The
NMOS pair is a deviation from the plan and is written down here.

### bgr_startup

| order | port | use |
|---|---|---|
| 1 | VBIAS | pulled towards VSS while the core is off |
| 2 | SENSE | TAP109, the top of R3, which rises once the core runs |
| 3, 4 | VDD, VSS | supply and ground |

| device | kit device | size (um) | count | nets |
|---|---|---|---|---|
| pull-up | pfet_01v8 | 0.42 / 20 | 8 in series | VDD to S, gates on VSS, each body on its source |
| sense | nfet_01v8 | 0.42 / 10 | 1 | S to VSS, gate SENSE |
| start-up device | nfet_01v8 | 0.42 / 4 | 1 | VBIAS to VSS, gate S |

The pull-ups are always on and carry a few tens of nanoamps. In the
zero-current state the top of R3 sits at a few tenths of a volt, held by
leakage, and the long sense device carries far less than the pull-ups. S
then rises towards VDD and the start-up device pulls VBIAS down, which
turns the mirror on. Once the core runs, the top of R3 stands near 1.07 V,
the sense device holds S near VSS and the start-up device lets go. The
pull-up current is then drawn from the supply for as long as the bandgap
runs: the supply current at tt, 27 C rose from 0.837 to 0.913 uA when this
start-up replaced the first one (the op runs of the signoff run on e091ce0
and of `signoff sim` on 59293cb). `tests/schematic.test` holds the sense
gate on the top of R3, the pull-up chain from VDD to S with its gates on
VSS, and the start-up device from VBIAS to VSS with its gate on S (case
schematic-9.1).

The first start-up sensed PTOP with a sense device of 1 / 1 um and two
diode-connected pull-ups of 1 / 20 um in series. The startup bench found
it dead in its case 2 at tt, 27 C and 1.8 V. With VBIAS held at VDD, PTOP
stood at 0.311 V, the sense device carried 0.22 nA against about 0.2 nA
of the pull-ups, S stayed at 0.25 V, and VBIAS had fallen by only 12 mV
1 ms after the switch opened. PTOP sits at V_EB1 in normal operation
(about 0.65 V at 27 C), too close to its zero-current level for a sense
device to tell the two apart. A start-up device of 1 / 1 um pulled VBIAS
to VSS so hard that the transient stopped with "Timestep too small" at
the emitter of Q1 (ff, 27 C, 1.8 V). The device of 0.42 / 4 um starts the
core more gently. These runs were made with `signoff sim` while the bench
was written and are not committed.

### bgr_trim

| order | port | use |
|---|---|---|
| 1 to 16 | TAP49 .. TAP109 | the taps of R3 |
| 17 | OUT | the selected tap, VCTAT |
| 18 to 21 | T0, T1, T2, T3 | the code |
| 22, 23 | VDD, VSS | supply and ground |

The trim is a 16:1 tree of transmission gates in four levels. Bit b selects
at level b, and a low bit passes the lower tap. Code c takes tap c of the
list 49, 53 .. 109 (49 + 4c units above the emitter of Q1). Each of the 60
switch devices and of the 8 devices of the four inverters is pfet_01v8 or
nfet_01v8 of 0.42 / 0.15 um. The tap feeds the gates of the divider and its
buffer only, and no switch carries DC current ("Design review table",
finding 5). The default code is 8, the tap at 81 units.

### bgr_divider

| order | port | use |
|---|---|---|
| 1 | VCTAT | the input |
| 2 | VCTAT_HALF | the output, VCTAT / 2 |
| 3 | VBIAS | the bias of the buffer |
| 4, 5 | VDD, VSS | supply and ground |

| device | kit device | size (um) | count | nets |
|---|---|---|---|---|
| upper | nfet_01v8 | 2 / 20 | 2 in series | DRAIN to VCTAT_HALF, gate VCTAT, body VCTAT_HALF |
| lower | nfet_01v8 | 2 / 20 | 2 in series | VCTAT_HALF to VSS, gate VCTAT_HALF, body VSS |
| buffer bias leg | pfet_01v8_lvt | 4 / 20 | 4 fingers | NB from VDD, gate VBIAS |
| buffer bias diode | nfet_01v8 | 2 / 8 | 4 fingers | NB, diode-connected |
| buffer tail | nfet_01v8 | 2 / 8 | 4 fingers | TAIL, gate NB |
| buffer pair | nfet_01v8_lvt | 2 / 2 | 1 finger a side | gate VCTAT (drain DA), gate and drain DRAIN |
| buffer load | pfet_01v8_lvt | 4 / 20 | 2 fingers a side | diode on DA, output on DRAIN |

The two stacks are alike. The upper one has its body on its source, which
the layout is to draw as an isolated p-well ("Design review table",
finding 21). A five-transistor buffer with an NMOS input pair holds the
drain of the upper stack at VCTAT (Fig. 5b of the reference). With equal
drain and gate voltages, both stacks run as diode-connected devices of one
size and one current with their bodies on their sources, and each takes a
VGS of VCTAT / 2. The stacks carry nanoamps set by that VGS, and VCTAT
carries no DC current.

### bgr_ptat1, bgr_ptat2, bgr_ptat3

| order | port | use |
|---|---|---|
| 1 | IN | the input, at the gates of the small side |
| 2 | OUT | the output, IN plus the V_PTAT of the stage |
| 3 | VBIAS | the gate of the tail |
| 4, 5 | VDD, VSS | supply and ground |

| device | kit device | size (um) | count | nets |
|---|---|---|---|---|
| tail | pfet_01v8_lvt | 4 / 20 | 4 fingers | CS from VDD, gate VBIAS |
| small side (K1) | pfet_01v8_lvt | 4 / 16 | 4 fingers | gate IN, drain D1, body CS |
| large side (K2) | pfet_01v8_lvt | 4 / 16 | 12, 15 and 16 fingers in stages 1, 2 and 3 | gate and drain OUT, body CS |
| load | nfet_01v8 | 1 / 16 | 4 fingers a side | diode on D1, output on OUT |

Each stage is the one-stage follower of the reference (section 2.2,
Fig. 3). The pair sits in a separate n-well on its common source CS
("Design review table", finding 7). The large side is diode-connected
through the loop, with OUT on its gate and drain, so that its VSD equals its
VSG. The tail is the mirror unit at I/2. The stages run in moderate
inversion, and step 3 of the sizing finds an offset of 25.44 mV for each
unit of ln(K2/K1), 91 % of the PTAT term at 27 C (`doc/sizing.md`). The
offset lifts VREF above V_BG / 2, and the sizing sets R3 by VREF for this
reason. diff_pair draws at most 16 fingers a side. The small side is held
at 4 fingers, and the large side has 16 at most.

### Mirror legs and currents

The mirror unit is one device of pfet_01v8_lvt, 4 / 20 um, a finger (no
stack). A mirror of pfet_01v8 at the core current needed about 1.14 V of
VSG at -40 C in a scratch device run made during design (not committed),
which would put VBIAS at 0.36 V at a 1.5 V supply.

| leg | fingers of the unit | current |
|---|---|---|
| q1, q2 | 8 each | I each |
| bias leg of A1, copied by its tail | 4 | I/2 each |
| load of A1 | 2 a side | I/4 a side |
| bias leg of the buffer, copied by its tail | 4 | I/2 each |
| load of the buffer | 2 a side | I/4 a side |
| PTAT tails | 4 each | I/2 each |

The branches from VDD carry 5.5 I in all, and the divider stacks and the
pull-ups of the start-up carry nanoamps beside them. I is 150 nA at tt,
27 C by design. q1, q2 and the bias leg of A1 form the matched array mir_bgr
(8:8:4) of the primitives sweep.

### Decoupling

VREF has no capacitor (`vref_cap_pf 0` in sizes.tcl). No row needs one. The
sizing bounds it at 13.67 pF from the current of the last PTAT tail at ss,
-40 C, and the generator places one square of cap_mim_m3_1 from VREF to VSS
when vref_cap_pf is above zero (`tests/schematic.test`, case
schematic-6.1).

### Benches

The benches are tclsh command benches of signoff
(`benches/bandgap/op.tcl`, `tc.tcl`, `line.tcl`, `psrr.tcl`,
`startup.tcl`, `noise.tcl` and `trim.tcl`, with their shared code in
`bench.tcl`). Each reads the netlist that signoff names and, but for the
trim bench, ties T3 to T0 to the supply and ground of the bench for the
default code. It finds the 113 units of R3 (109 units and 4 dummies) under
the instance, checks their count against sizes.tcl and writes the rs = 0
lines of `benches/pd_rs0.tcl` for them. Each run prints the largest junction current
of an R3 unit and fails above 1 nA.

| bench | figures | method |
|---|---|---|
| op | vref_v, idd_ua, vctat_v, vctat_half_v, divider_err_mv, junction_max_a | One op at the temperature and supply of the row. divider_err_mv is 1000 (V(VCTAT_HALF) - V(VCTAT) / 2). |
| tc | tc_box_ppm, the ops and the departures of the sweep from them | Ops at -40, 27 and 85 C, then `dc temp -40 85 5`. The box is (max - min) / (mean x 125 C). The run fails when the sweep departs from an op by more than 10 uV at VREF. |
| line | dvref_mv, vref_at_ref_v | `dc vdd 1.5 1.8 0.01` at the temperature of the row. The figure is the largest departure of VREF from the point at 1.8 V. |
| psrr | psrr_100hz_db, and the same at 1 Hz to 1 MHz | An op, then `ac dec 10 1 1e6` with ac 1 on VDD at the temperature of the row. The figure is 20 log10 \|V(VREF)\| at 100 Hz. |
| startup | t_settle_us, and t_settle_ramp_us and t_settle_hold_us of the two cases | Two transients at the temperature and supply of the row, each 1 ms long from its start with steps of at most 1 us. The figure is the worse of the two cases. |
| noise | vn_uv, the density at 0.1, 1 and 10 Hz | `noise v(vref) vdd dec 10 0.1 10` at 27 C (see Noise). |
| trim | tc_box_ppm of the best code, best_code, and the figures of each code | The ops and the sweep of the tc bench at each of the 16 codes (see Trim). |

The startup bench has two cases. In case 1 VDD ramps from 0 V to its
value in 10 us, and the time counts from t = 0. In case 2 VDD stands at
its value from t = 0, and a bench conductance of 1 S from VDD to VBIAS
(`xdut.vbias`) holds the core in its zero-current state. The transient
starts from the operating point with the switch closed, without `uic`, so
that every node, the start-up nodes included, starts settled. The
conductance falls linearly to zero from 10 to 11 us, and the time counts
from 10 us. The settled value of each case is VREF at the end of its
transient. If it lies outside the window of the vref row (0.55 to 0.70 V,
read from the locked limits), the case reads the whole transient,
1000 us. Otherwise the case reads the last crossing of the edge of the
1 % band about the settled value, interpolated between the last point
outside the band and the next. A crossing within the last 100 us (a tenth
of the transient) also reads 1000 us, since the band has not been seen to
hold. After each transient an op at the dc values of the sources (supply
up, switch open) gives the junction currents of R3 that are judged. The
diode currents read after a transient are not dc currents: at ff, -40 C
and 1.5 V one read 29 nA on a dummy of R3 that the op at the same node
voltages reads at 0.3 pA (a scratch run while the bench was written).

The startup decks run at `.options reltol=1e-4 vntol=1e-6 abstol=1e-12`.
The held zero-current state sits on picoamp leakage, of the size of the
currents of gmin. At the tolerances of the other benches its op failed
gmin and source stepping at ff, -40 C and 1.5 V, and only ngspice's
transient op, which the benches refuse, solved it. One tenth of the 1 %
band is 68 uV, a hundred times reltol at VREF.

The benches psrr, startup, noise and trim cost the ngspice runs below in
one `signoff run` and in `make test`. A startup point takes two runs, one
for each case, and a trim run holds all 16 codes. The fault startup_open
runs the startup row at its 18 points again.

| bench | runs in spec | runs in faults | runs in make test |
|---|---|---|---|
| psrr | 9 (3 corners at 3 temperatures) | none | 2 (the bench and the ripple transient) |
| startup | 36 (3 corners at 6 points, 2 cases) | 36 (startup_open) | none (the fake ngspice of the tests only) |
| noise | 3 | none | 2 (the bench and the RC of known noise) |
| trim | 3 | none | 2 (the trim bench and a tc run) |

The ops and sweeps of the loop go through ngspice's gmin stepping at most
points, and a sweep needs it at almost all points. With an ideal
amplifier of gain 1000 in place of A1, a supply sweep by 10 mV still needed
it at 10 of 31 points (scratch runs, not committed). The benches therefore
take a true gmin stepping that completes after a failed dynamic one, and
fail on source stepping, on a transient op and on a stepping that does not
complete (`pdrs0::first_error`, tests pd_rs0-7.2, pd_rs0-7.3 and
bandgap_bench-6.4). They set `.options reltol=1e-6 vntol=1e-9
abstol=1e-15`. At the default tolerances a tt sweep read VREF 0.22 mV off
its op, as the comment of `benches/bandgap/bench.tcl` records from a run
made while the benches were written.

## Normal operation

At 1.8 V and the default code the op bench reads the figures below. At
27 C, VREF and the supply current are the rows vref and iq further down.
The op runs of this table read a junction current of 1.86 pA at most (ff,
85 C). The figures come from the op runs of the signoff run on d8e29ad.

| corner | VREF at -40 / 85 C (V) | supply current at -40 / 85 C (uA) | VCTAT at -40 / 27 / 85 C (V) | VCTAT_HALF at 27 C (V) |
|---|---|---|---|---|
| tt | 0.67970 / 0.68085 | 0.74995 / 1.0432 | 1.0057 / 0.95952 / 0.92143 | 0.47976 |
| ss | 0.67849 / 0.67672 | 0.68041 / 0.94288 | 1.0046 / 0.95755 / 0.91861 | 0.47877 |
| ff | 0.68225 / 0.68685 | 0.84765 / 1.1864 | 1.0087 / 0.96415 / 0.92760 | 0.48208 |

The supply current holds about 76 nA of the start-up's pull-ups at tt,
27 C (0.837 uA before the start-up of this manual, 0.913 uA with it). The
current of the core, the drop across R3 and the output of each PTAT stage
at tt, 27 C are in `doc/sizing.md`, step 7.

The plot below shows VREF over temperature at the three corners, from the
tc runs of the same signoff run (`make plots`).

![VREF from -40 to 85 C at tt, ss and ff](plots/vref_temperature.svg)

### Trim

The trim bench (`benches/bandgap/trim.tcl`, bench trim of signoff) runs
the ops and the sweep of the tc bench at each of the 16 codes, from 0 to
15, in one ngspice run. The code pins are driven by dc sources at 0 V or at
the supply, and `alter` sets the next code on all four between codes. No
`reset` is used, since a reset drops the rs = 0 lines of the R3 units
("Design review table", finding 14). The junction probes follow each op and
each sweep of each code, so that the rs = 0 check and the 1 nA limit are
applied at each code. The sweep of each code is held against its ops
within 10 uV, as in the tc bench. A code whose figures cannot be read, or
that fails a check, fails the run, and the message names the code.

| figure | meaning |
|---|---|
| tc_box_code_N_ppm | box TC of code N from -40 to 85 C |
| vref_op_m40_code_N_v, vref_op_27_code_N_v, vref_op_85_code_N_v | VREF of the ops of code N |
| sweep_off_m40_code_N_uv, sweep_off_27_code_N_uv, sweep_off_85_code_N_uv | the sweep less the op of code N |
| junction_max_code_N_a | largest junction current of an R3 unit at code N |
| tc_box_ppm | box TC of the best code, the figure of row tc_trim |
| best_code | the best code |
| junction_max_a | largest junction current of an R3 unit over all codes |

The best code is the code of the least box TC. Boxes within 1e-4 ppm/C of
the least, the step of the printed figure, tie, and a tie goes to the code
nearest the default code 8, then to the lower code.

`make trim-extremes` runs the same bench at the two opposite extremes of the
sizing ("Bandgap sizing", Steps). The header is built as the sizing builds
it: the tt models, the nominal resistor file, and the sheet resistances of
res_high_po (sw_sky130_fd_pr__res_high_po_rs) and of res_generic_pd
(sw_rdp) taken from the low and the high file (r1low_r3high) or the other
way (r1high_r3low), at 27 C and 1.8 V. Each extreme runs in
build/trim/NAME, with its log in build/log/trim-NAME.log.

The box TC of each code (ppm/C) is given below, with the best code of each
column in bold. The tt, ss and ff columns come from `signoff sim
signoff/bandgap.toml trim --corner tt --schematic` and the same with
`--corner ss` and `--corner ff`, run one after another on d1a37d6. The
extremes come from `make trim-extremes -j2` on 95bee37, whose bench and
netlist equal those of d1a37d6.

| code | tap (units) | tt | ss | ff | r1low_r3high | r1high_r3low |
|---|---|---|---|---|---|---|
| 0 | 49 | 394.26 | 433.01 | 341.25 | 126.77 | 618.84 |
| 1 | 53 | 339.41 | 377.21 | 289.74 | 66.83 | 574.56 |
| 2 | 57 | 285.67 | 322.69 | 238.57 | **19.69** | 530.84 |
| 3 | 61 | 233.08 | 269.46 | 187.95 | 65.75 | 487.73 |
| 4 | 65 | 181.58 | 217.42 | 139.64 | 126.06 | 445.23 |
| 5 | 69 | 131.23 | 166.62 | 95.20 | 184.62 | 403.38 |
| 6 | 73 | 84.06 | 116.95 | 55.34 | 241.54 | 362.16 |
| 7 | 77 | 41.23 | 68.89 | **28.36** | 296.85 | 321.60 |
| 8 | 81 | **17.67** | 25.52 | 55.29 | 350.69 | 281.65 |
| 9 | 85 | 59.61 | **25.46** | 99.36 | 402.98 | 242.37 |
| 10 | 89 | 104.78 | 70.84 | 144.17 | 453.87 | 203.71 |
| 11 | 93 | 148.96 | 115.21 | 188.08 | 503.36 | 165.69 |
| 12 | 97 | 192.24 | 158.65 | 231.13 | 551.57 | 128.28 |
| 13 | 101 | 234.57 | 201.13 | 273.29 | 598.45 | 92.03 |
| 14 | 105 | 276.03 | 242.73 | 314.61 | 644.11 | 57.97 |
| 15 | 109 | 316.60 | 283.43 | 355.08 | 688.49 | **26.73** |

| run | best code | tc_box_ppm (ppm/C) | VREF at 27 C, best code (V) | largest junction current (A) | largest departure of a sweep (uV) |
|---|---|---|---|---|---|
| tt | 8 | 17.6709 | 0.68095 | 1.852e-12 | 1.264 |
| ss | 9 | 25.4563 | 0.68525 | 1.845e-12 | 2.492 |
| ff | 7 | 28.3604 | 0.67847 | 1.862e-12 | 1.963 |
| r1low_r3high | 2 | 19.6931 | 0.67846 | 2.041e-12 | 1.907 |
| r1high_r3low | 15 | 26.7328 | 0.67586 | 1.711e-12 | 0.839 |

The best codes at both opposite extremes hold the 30 ppm/C of the sizing's
search, and the core runs of the sizing ("Bandgap sizing", Core runs)
predicted the same codes there (2 at 29.15 ppm/C and 15 at 24.97 ppm/C).
At ss and ff the bench finds codes 9 and 7 where the core runs predicted 8.
At code 8 the bench reads the figures of the tc bench in each printed
digit (17.6709, 25.5194 and 55.2860 ppm/C at tt, ss and ff in the CI run on
1a88599). The row tc_trim (at most 15 ppm/C) is not met at any corner,
and it gates nothing.

The tt run of `tests/bandgap_trim.test` holds code 8 against a tc run at
tt within 0.02 ppm/C and finds VREF at 27 C rising from each code to the
next. A scratch run made while the bench was written (not committed) ran
each of the 16 codes alone, from the header and netlist of a tt run of the
bench on 95bee37: each box agreed with that of the trim run within
2e-5 ppm/C, each op within 0.05 uV and each point of the sweeps within
0.74 uV.

The bench is one ngspice run a corner, three in a `signoff run`. On one core
the runs above took 172.6 s at tt, 239.9 s at ss and 188.2 s at ff (wall
time of `signoff sim`, one corner at a time), against about 10 s for one tc
run. `make trim-extremes -j2` took 178.6 s for its two runs. The junction
probe after a sweep reads its last point only (85 C), as in the tc bench.
The best code at r1high_r3low is the last of the string, and no tap is
left beyond it at that extreme.

## Rows

### Binding rows on the schematic

The locked rows of `signoff/bandgap.limits.toml` hold on the extracted
layout at tt, at ss (resistors and capacitors high) and at ff (low). With no
layout, `signoff run` holds the schematic item of each row, and each row
stays open in `signoff/pending` until the layout is built (rows
bandgap:spec:vref, iq, tc_box, line, divider, mc, psrr and startup, "not
met yet: the bandgap is not laid out"). The table gives each figure of the
signoff run on d8e29ad with its margin to the nearer limit in parentheses.
The rows line, divider and psrr give the worst of -40, 27 and 85 C at each
corner, and startup the worst of the three temperatures at 1.5 and 1.8 V.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| vref, VREF at 27 C | 0.55 to 0.70 V | 0.68095 V (19.05 mV) | 0.67739 V (22.61 mV) | 0.68656 V (13.44 mV) |
| iq, supply current at 27 C | at most 2 uA | 0.91338 uA (1.087 uA) | 0.82662 uA (1.173 uA) | 1.0352 uA (0.965 uA) |
| tc_box, box TC from -40 to 85 C | at most 60 ppm/C | 17.671 ppm/C (42.33 ppm/C) | 25.519 ppm/C (34.48 ppm/C) | 55.286 ppm/C (4.71 ppm/C) |
| line, VDD from 1.5 to 1.8 V | at most 1 mV | 0.033014 mV at 85 C (0.967 mV) | 0.025438 mV at 27 C (0.975 mV) | 0.068033 mV at 85 C (0.932 mV) |
| divider, V(VCTAT_HALF) - V(VCTAT)/2 | -3 to 3 mV | 0.001476 mV at -40 C (2.999 mV) | 0.001215 mV at 27 C (2.999 mV) | 0.001734 mV at -40 C (2.998 mV) |
| mc, sigma/mean of VREF, 30 samples at 27 C | at most 1.0 % | 0.476 % (0.524 %) | not sampled | not sampled |
| psrr, at 100 Hz | at most -50 dB | -76.178 dB at 85 C (26.18 dB) | -76.402 dB at 85 C (26.40 dB) | -74.863 dB at 85 C (24.86 dB) |
| startup, the worse of two cases | at most 300 us | 74.617 us at 85 C, 1.5 V (225.4 us) | 85.975 us at 85 C, 1.5 V (214.0 us) | 63.336 us at 85 C, 1.5 V (236.7 us) |

All eight rows are met on the schematic. The ff corner takes resistors
low, and iq at ff is the supply current with resistors low. The least
margin is that of tc_box at ff.

The rows line, divider and psrr at each temperature, in the same run:

| temperature | line tt (mV) | line ss (mV) | line ff (mV) | divider tt (mV) | divider ss (mV) | divider ff (mV) | psrr tt (dB) | psrr ss (dB) | psrr ff (dB) |
|---|---|---|---|---|---|---|---|---|---|
| -40 C | 0.028528 | 0.020934 | 0.026042 | 0.001476 | 0.000917 | 0.001734 | -81.234 | -79.967 | -81.848 |
| 27 C | 0.02487 | 0.025438 | 0.010851 | 0.00109 | 0.001215 | 0.000528 | -80.377 | -79.635 | -80.140 |
| 85 C | 0.033014 | 0.023075 | 0.068033 | -0.000376 | 0.000332 | -0.001506 | -76.178 | -76.402 | -74.863 |

The rejection falls with frequency. At tt, 27 C the psrr bench reads
-67.6 dB at 1 kHz, -49.8 dB at 10 kHz and -22.2 dB at 1 MHz (the run of
test bandgap_psrr-2.1). The same test run read -80.377 dB at 100 Hz from
the ac analysis and -80.376 dB from the fundamental of VREF under a
10 mV, 100 Hz ripple on VDD in a transient (case bandgap_psrr-2.2).

The n-wells of R3 lie on the top node of R3 ("Design review table",
finding 17). With the wells of all 113 units moved to VDD in a copy of the
netlist, the psrr bench read -40.98 dB at tt, 27 C and -38.54 dB at ss,
85 C, past the -50 dB limit, against -80.38 and -76.40 dB with the wells
on the top of R3. These were `signoff sim` runs at tt and ss on the edited
copy while the bench was written, and the copy is not committed.

### Start-up

Each startup point gives the settling time of both cases, in microseconds,
from the signoff run on d8e29ad. Case 1 is the supply ramp and case 2 the
release from the zero-current state.

| corner | temperature | case 1 at 1.5 V | case 2 at 1.5 V | case 1 at 1.8 V | case 2 at 1.8 V |
|---|---|---|---|---|---|
| tt | -40 C | 65.438 | 50.534 | 62.396 | 50.780 |
| tt | 27 C | 70.576 | 57.882 | 67.782 | 57.486 |
| tt | 85 C | 74.617 | 63.381 | 72.288 | 63.110 |
| ss | -40 C | 78.243 | 59.116 | 72.125 | 59.358 |
| ss | 27 C | 80.800 | 67.115 | 78.197 | 67.200 |
| ss | 85 C | 85.975 | 73.943 | 83.703 | 74.054 |
| ff | -40 C | 56.776 | 42.596 | 53.084 | 42.315 |
| ff | 27 C | 60.660 | 48.694 | 57.369 | 47.683 |
| ff | 85 C | 63.336 | 52.908 | 60.787 | 52.092 |

Case 1 is the worse case at every point. VREF rises to near VDD while the
PTAT stages come up, and then falls to its settled value, as the plot of
the slowest point shows (`make plots`, from the same run).

![VREF after start-up at ss, 85 C and 1.5 V, both cases](plots/startup.svg)

### Mismatch

The mc row of signoff samples tt only, with 30 fixed-seed samples. The
300-sample runs at ss and ff are `signoff sim` runs and not signoff items.
Step 6 of
the sizing predicts sigma/mean at tt, 27 C from 60-copy decks of each
matched structure (`doc/sizing.md`, Mismatch). It made its prediction at
the PTAT stages 4:10, 4:15 and 4:15, before step 5 set them to 4:12, 4:15
and 4:16, and it makes none at ss or ff.

| corner | samples | run | sigma of VREF | sigma/mean | step 6 |
|---|---|---|---|---|---|
| tt | 30 | signoff run on d8e29ad (row mc), with the sigma from its 30 op runs | 3.24 mV | 0.476 % | 0.554 % |
| ss | 300 | 300-sample run at ss, on e091ce0 | 4.16 mV | 0.613 % | none |
| ff | 300 | 300-sample run at ff, on e091ce0 | 4.09 mV | 0.596 % | none |

The 30 samples at tt read 0.548 % on e091ce0, before the start-up of this
manual. Its start-up holds ten devices where the first one held four, and
the samples of a fixed seed may then fall differently on the devices of
the core. The worst box TC of the 30 samples (stretch row tc_mc) moved
from 27.913 to 33.743 ppm/C with it. The cause of the change was not
separated by a run. The 300-sample
runs were not repeated on d8e29ad.

A sigma from 30 samples is known to about 13 % and one from 300 samples to
about 4 % (one sigma). The tt figure of d8e29ad lies 14 % below the
prediction, just outside that, and the figure of e091ce0 agreed with it.
The largest contributor in step 6 is the input offset of A1 (0.7246 mV,
which reaches VREF with a gain of 3.2587 as 2.361 mV, 0.353 % of VREF).
The ratio error of the core mirror is second (0.8606 %, 2.266 mV at VREF).
The mc runs give the spread of VREF only and do not split it by structure.

### Faults

The first three entries of `signoff/bandgap.toml` patch sizes.tcl, and
startup_open patches the schematic generator. The build step of each,
`make -B bandgap`, writes the schematic again from the patched files. All
four are caught in the signoff run on d8e29ad (faults, 4 of 4, 215 s).

| entry | patch | must fail | caught by |
|---|---|---|---|
| n_equals_4 | `tests/faults/n_equals_4.patch`: N = 4 | spec:tc_box/schematic | 446.42 ppm/C at ss, 387.83 to 446.42 ppm/C over tt, ss and ff |
| divider_missized | `tests/faults/divider_missized.patch`: the upper divider device at w 1 against 2 | spec:tc_box/schematic | 148.38 ppm/C at ss, 66.757 to 148.38 ppm/C over the corners |
| divider_missized_divider | the same patch | spec:divider/schematic | -24.626 mV at ss, 85 C, -24.626 to -12.303 mV over the 9 points |
| startup_open | `tests/faults/startup_open.patch`: the drain of the start-up device on a net of its own | spec:startup/schematic | 1000 us at each of the 18 points |

With the start-up device cut, neither case starts. In both cases VREF ends
near 0.22 V, outside the vref window, while the op after the transient,
started from the benches' node hints, finds the normal state (0.681 V at
tt, 27 C and 1.5 V, in a `signoff sim` run while the fault was written).
The op benches alone would not catch this fault.

The fault r3_shorted is not built. It comes with the layout
(brief:fault:r3_shorted).

### Noise

The noise bench (`benches/bandgap/noise.tcl`) is a command bench of
signoff and runs one ngspice deck at the temperature of the row. The supply
carries `dc 1.8 ac 1` and is the input source of the analysis, and the
output is v(vref). The deck solves an op and prints the junction probes of
R3, then runs `noise v(vref) vdd dec 10 0.1 10 1`, which also gives the
contribution of each device. The noise analysis solves its own op again.
vn_uv is ngspice's onoise_total over 0.1 to 10 Hz in microvolts.

The run fails when onoise_total differs by more than 1 % from the integral
of the printed spectrum (a power law between adjacent points), when the
totals of the devices do not add up to it within 1 %, and when a density or
a device total is negative or not a number. The kit gives a fully-on
nfet_g5v0d10v5 negative thermal noise. No such device is in this bandgap,
and the check would catch one. The largest junction current of an R3 unit
is judged as in the other benches.

| figure | unit | meaning |
|---|---|---|
| vn_uv | uVrms | noise of VREF integrated from 0.1 to 10 Hz (row noise) |
| density_0p1hz_nv, density_1hz_nv, density_10hz_nv | nV/sqrt(Hz) | noise density of VREF at 0.1, 1 and 10 Hz |
| flicker_pct | % | share of the noise power in the 1/f terms of the devices |
| junction_max_a | A | largest junction current of an R3 unit in the op |

The bench also prints the five largest contributors as lines without a
figure. A contributor is an instance path, with the units of an array
counted together.

The units of ngspice 45 were found on a 1 kohm resistor into 1 nF at 27 C
(`tests/cases/bandgap/noise_rc.sp`, run by test bandgap_noise-2.1 with the
.spiceinit lines of signoff). onoise_spectrum read 4.07137 nV/sqrt(Hz) at
0.1, 1 and 10 Hz, which is sqrt(4kTR). onoise_total read 12.8103 nV over
0.1 to 10 Hz, which is sqrt(4kTR x 9.9 Hz), and 2.03511 uV over 1 Hz to
10 GHz against sqrt(kT/C) = 2.03569 uV. The spectrum is therefore in
V/sqrt(Hz) and the total in V rms, and neither is squared.

The figures below come from `signoff sim signoff/bandgap.toml noise
--schematic` on commit 7ad4292.

| corner | vn_uv (uVrms) | density at 0.1 / 1 / 10 Hz (nV/sqrt(Hz)) | flicker_pct | Q1 / Q2 share of the noise power | junction_max_a |
|---|---|---|---|---|---|
| tt | 83.785 | 122876 / 39006.7 / 12457 | 99.82 % | 63.63 % / 32.23 % | 0.4439 pA |
| ss | 77.816 | 113995 / 36220 / 11592.9 | 99.78 % | 61.61 % / 33.47 % | 0.439 pA |
| ff | 89.445 | 131291 / 41648.2 / 13277.8 | 99.86 % | 65.12 % / 31.33 % | 0.4522 pA |

The noise is the flicker noise of the core transistors Q1 and Q2 (the eight
units of Q2 counted together). At each corner they carry 95 % or more of
the noise power. The next contributors are the load devices of the PTAT
stages, at 0.6 % or less each. At tt the density falls by 3.150 over the
first decade and by 3.131 over the second, and a 1/f power density falls by
3.162 a decade. The figure therefore rests on the flicker parameters of the kit's pnp_05v5
model (af 1.30, kf 4.94e-11 in the model of pnp_05v5_W3p40L3p40). It has
not been compared with a measurement.

Both ops of the deck solve directly at tt. At ss each goes through a
dynamic gmin stepping that completes, and at ff through a dynamic gmin
stepping that fails and a true gmin stepping that completes. The bench
makes one ngspice run at each corner. Run three times on one core
(`taskset -c 2`) with the header and netlist of the run above, it took
1.45 to 1.62 s of wall time at tt, 2.07 to 2.16 s at ss and 2.78 to 2.86 s
at ff, while other jobs shared the machine.

Test bandgap_noise-4.2 runs the bench at tt, integrates its densities at 0.1
and 10 Hz as one power law, and reads 83.96 uV against 83.79 uV for vn_uv
(the test run on 7ad4292). It fails beyond 15 %, which a factor of 2 in
noise power (41 % in rms) exceeds.

### Stretch rows

| row | limit | figure |
|---|---|---|
| tc_mc, box TC in each of 30 mismatch samples at tt | at most 60 ppm/C | 13.42 to 33.743 ppm/C, the worst in sample 29, met on the schematic (the CI run on b7a36bb; 13.608 to 27.913 ppm/C on e091ce0, with the first start-up) |
| tc_trim, box TC with the best trim code | at most 15 ppm/C | 17.671 ppm/C at tt (code 8), 25.456 ppm/C at ss (code 9) and 28.360 ppm/C at ff (code 7), not met on the schematic (Trim) |
| noise, 0.1 to 10 Hz at 27 C | no limit | 83.785 uVrms at tt, 77.816 at ss and 89.445 at ff, measured on the schematic (see Noise) |
| area | at most 50,000 um2 | not measured, since the bandgap has no layout (brief:bandgap:layout) |

## Not built or not met

| part | pending row | state |
|---|---|---|
| layout of the bandgap, and the layout item of each binding row | brief:bandgap:layout, and bandgap:spec:vref, iq, tc_box, line, divider, mc, psrr and startup | not built (the rows are met on the schematic) |
| trim bench at the 16 codes and at the opposite extremes | none | built; the stretch row tc_trim is not met at tt, ss or ff (17.671 to 28.360 ppm/C against 15 ppm/C) and gates nothing |
| noise bench | none | built and run on the schematic at tt, ss and ff, with no layout to run it on (see Noise) |
| make mc300 | brief:bandgap:mc300 | not built (the 300-sample runs here were made with `signoff sim` by hand) |
| fault r3_shorted | brief:fault:r3_shorted | not built |

## Known weaknesses

- tc_box at ff (55.286 ppm/C) has the least margin of the binding rows.
  Step 7 of the sizing gives VREF at ff a slope of +0.0260 mV/K and a T^2
  coefficient of -0.452 uV/K2, of which the stages carry -0.601 uV/K2,
  against -0.0001 mV/K and -0.186 uV/K2 at tt. The core current at ff is
  13 % above that at tt (169.94 against 150.10 nA in the core runs of the
  sizing), and the slope of VREF and the curvature of the stages grow
  with it. R3 of w 0.70 um also moves less than R1 at ff. In the same core
  runs, V_R3 at the default tap rises 1.9 % at 27 C (329.77 to
  336.06 mV) while I rises 13 %.
- VREF moves about 0.1 mV between a gmin of 1e-12 and of 1e-15 S. This was
  seen in a scratch run made while the benches were written, not in a
  committed run.
- The tc bench checks its sweep against ops at three temperatures (-40, 27
  and 85 C). The other points are taken as the sweep gives them.
- The junction probe after a sweep reads its last point only (85 C in tc,
  1.8 V in line).
- The mirror legs outside mir_bgr (the bias leg of the buffer and the PTAT
  tails) are in no matched array yet.
- The tc bench reads 17.671 ppm/C at tt, and the schematic sweep of step 7
  of the sizing reads 19.65 ppm/C at its default tolerances. At ss and ff
  the two agree within 0.2 ppm/C. The cause of the difference at tt was not
  separated by a run.

- The zero-current state of the startup bench sits on picoamp leakage.
  Its node voltages depend on gmin and on the tolerances (PTOP read 0.48 V
  at the startup tolerances and 0.036 V after ngspice's transient op at
  the tighter ones, at ff, -40 C and 1.5 V, in scratch runs). Case 2
  starts from the former, and no transient was run from the latter.
- The startup decks run at looser tolerances (reltol 1e-4) than the other
  benches, for the reason given under Benches.
- VREF overshoots to near VDD during start-up (plot under Start-up). No row
  bounds the overshoot.
- The start-up's pull-ups draw their current for as long as the bandgap
  runs (about 76 nA at tt, 27 C). The sizing's prediction of the supply
  current in step 7 leaves it out.

## Sources of the figures

- The sizing run: `make sizing` on commit e091ce0, under `taskset -c 4,5`.
  It made 45 ngspice runs in 105.7 s, and the sizes.tcl that it wrote equals
  the committed file. Its figures are in build/sizing/report.txt of that run
  and in `doc/sizing.md`. `make sizing` on 59293cb, with the start-up of
  this manual, wrote the same sizes.tcl after 45 ngspice runs in 124.3 s.
- The signoff run: `signoff run signoff/bandgap.toml` on d8e29ad, under
  `taskset -c 0,1`. It ends SIGNOFF OPEN after 8 min 43 s of wall time.
  lock passes (3 of 3), faults pass (4 of 4, 215 s), and spec passes 9 of
  17 items (307 s) and is open on the pending rows only. drc, lvs, pex, lef
  and rebuilt do not apply, since no cell has a layout. That configuration
  held the benches op, tc, line, psrr and startup.
- The CI run: `.ci/run` on a clean clone of 1a88599, under `env -i` with
  an empty HOME and `taskset -c 0,1`. It exits 0 after 19.9 minutes. In its
  `signoff run signoff/bandgap.toml`, spec takes 692 s and faults 231 s,
  and each row figure of the schematic equals that of the run on d8e29ad
  in each printed digit. The benches noise and trim, added after d8e29ad,
  read the figures of Noise and Trim. `make test` ends 809 passed, 0
  failed, and the pytest cases of the geometry checker 43 passed.
- The CI run on b7a36bb: `.ci/run` on a clean clone, under `env -i` with
  an empty HOME and `taskset -c 2,3`, while another CI run held cores 0
  and 1 for its first 16 minutes. It exits 0 after 23.5 minutes. In its
  `signoff run signoff/bandgap.toml`, spec takes 810 s and faults 261 s,
  and the worst figure of each binding row equals that of the run on
  d8e29ad in each printed digit. `make test` ends 814 passed, 0 failed.
- The 300-sample runs: `signoff sim signoff/bandgap.toml op --corner ss
  --samples 300` and the same with `--corner ff`, on e091ce0, with the
  first start-up.
