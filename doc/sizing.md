# Bandgap sizing

The bandgap is sized by `sizing/size.tcl`, a tclsh script that drives
ngspice 45 in batch mode (one thread, one run folder for each run under
build/sizing) and writes `blocks/bandgap/sizes.tcl`. The schematic and the
layout read their sizes from that file, and the sweep cell res_bgr_r1 of the
primitives library is drawn from it. `make sizing` runs the script. It is not
part of `make`, and sizes.tcl is committed.

The script follows the curvature-compensated core of "A sub-1V 78-nA bandgap
reference with curvature compensation" (section 2.3). R1 (res_high_po) sets
the core current I = Delta V_EB / R1 (eq. 7), and R3 (res_generic_pd) above
Q1 adds V_R3 = I R3, whose T^2 term cancels the curvature of V_EB1 (eq. 1
and eq. 8). The divider halves the tap voltage of R3, and three PTAT stages
add eta VT ln P (eq. 4 and eq. 11).

All figures below come from one run of `make sizing` on commit a2c10eb. It
made 19 ngspice runs in 27 s. Temperatures are in C, and the temperature
runs take one `op` at each point from -40 to 85 C in 5 C steps and at 27 C.
Every run that holds res_generic_pd sets rs = 0 on each unit through
`benches/pd_rs0.tcl`, and the script stops when a diode of R3 is found at
another rs or with more than 1 nA of junction current. The largest junction
current of the 17 such runs is 2.6 pA.

## Steps

| step | what is simulated | result |
|---|---|---|
| 1 | one unit of res_high_po_0p35, res_xhigh_po_0p35 and res_generic_pd (w 0.42, 0.70, 1.00 um) at tt, 0.1 V across each | K1, K3 and R against length |
| 2 | Q1 and a Q2 of N units (pnp_05v5_W3p40L3p40) at 150 nA x T / 300.15 K, for N = 4, 8 and 24 (the ratios that pnp_array draws) | V_EB1(T), eta - m of eq. 1, Delta V_EB(T) |
| 3 | one PTAT pair of pfet_01v8_lvt, 20 x 1 um a finger, 1:10 fingers, 37.5 nA a device (I/4), each body on its source | eta of eq. 4 |
| 4 | the core round an ideal amplifier (a voltage-controlled source and two behavioural current sources, for sizing only), R1 and R3 strings of kit units, at tt, ss, ff and the two opposite extremes | R3's width, the predicted box, the trim taps, the current sum |

The opposite extremes take the transistors and PNPs at tt, the resistor
parameters of the kit's nominal file, and then the sheet resistance of
res_high_po from the low file with that of res_generic_pd from the high file
(r1low_r3high), or the other way (r1high_r3low).

## Resistors

| figure | card | fitted | residual of the fit |
|---|---|---|---|
| K1, res_high_po_0p35, l 50 um (eq. 5, R1 = R1(T0) [1 - K1 (T - T0)]) | -4.956e-4 /K | -4.886e-4 /K (-1.4 %) | 1509 ppm of R(27 C) |
| K3, res_generic_pd, w 0.42, l 50 um (eq. 6) | +1.2268e-3 /K | +1.2354e-3 /K (+0.7 %) | 2758 ppm of R(27 C) |
| res_xhigh_po_0p35, l 50 um | -2.4865e-3 /K | -2.217e-7 /K | 10 ppm of R(27 C) |

The card figure is the same least-squares line through the card's body
coefficients (tc1, tc2 about tnom) at the same temperatures, so that the
curvature of tc2 enters both columns alike. The script stops when a fit
departs from its card by more than 10 %. res_xhigh_po departs by 100 %, since
ngspice applies none of its card coefficient to the body, and the script
shows this stop in its output as the reason R1 is res_high_po. The residuals
are the tc2 curvature about the straight line. At 27 C res_high_po_0p35
reads 963.3 Ohm + 994.94 Ohm/um x l, and res_generic_pd reads 464.62,
279.83 and 196.22 Ohm/um at w 0.42, 0.70 and 1.00 um.

## PNP pair

V_EB1 reads 0.7604 V at -40 C, 0.6299 V at 27 C and 0.5120 V at 85 C. The
fit of eq. 1 gives V_BG 1.1091 V and eta - m = 4.642 with a residual of
0.5 uV.

| N | Delta V_EB at -40 / 27 / 85 C (mV) | slope (mV/K) | VT ln N / T (mV/K) | R3/R1 by eq. 8 | A1's offset into VREF |
|---|---|---|---|---|---|
| 4 | 28.275 / 36.337 / 43.346 | 0.1206 | 0.1195 | 7.400 | x 3.70 |
| 8 | 42.474 / 54.550 / 65.053 | 0.1807 | 0.1792 | 4.939 | x 2.47 |
| 24 | 65.102 / 83.513 / 99.535 | 0.2755 | 0.2739 | 3.239 | x 1.62 |

N is 8, the ratio of the bandgap's PNP array in the primitives
specification (row pnp_ratio). R3 comes to about 1.8 MOhm for each N, since
R1 grows with ln N and R3/R1 falls with it. A larger N lowers the gain from
the offset of A1 to VREF (R3/R1 / 2) at the cost of the PNP array.

## R3/R1

Eq. 8 with the simulated slope of Delta V_EB gives R3/R1 = 4.939 for N = 8:

    R3/R1 = (eta - m) (k/q) / (2 Tr b (K1 + K3))
          = 4.642 x 86.17 uV/K / (2 x 300.15 K x 0.1807 mV/K x 7.468e-4 /K)

The core run at tt (R3 of w 0.42 um, the PTAT term set for zero slope at
27 C) puts the smallest box near R3/R1 = 4:

| R3/R1 | tap at -40 C | box of VREF, -40 to 85 C | VREF at 27 C | DORIC architecture, section 5 |
|---|---|---|---|---|
| 1 | 0.8016 V | 1.296 mV (17.00 ppm/C) | 0.6102 V | 0.794 V, 0.95 mV, 0.609 V |
| 2 | 0.8422 V | 0.892 mV (11.81 ppm/C) | 0.6041 V | 0.835 V, 0.49 mV, 0.604 V |
| 3 | 0.8827 V | 0.490 mV (6.56 ppm/C) | 0.5979 V | 0.875 V, 0.10 mV, 0.598 V |
| 4 | 0.9232 V | 0.167 mV (2.26 ppm/C) | 0.5918 V | 0.916 V, 0.48 mV, 0.592 V |
| 5 | 0.9637 V | 0.421 mV (5.74 ppm/C) | 0.5857 V | |
| 6 | 1.0042 V | 0.740 mV (10.21 ppm/C) | 0.5796 V | |

The tap voltages and VREF agree with the table of DORIC architecture,
section 5, within 8 mV and 1 mV (that table was made at about 100 nA,
this run at 150 nA). The box does not: its minimum lies near 4 here and near
3 there. Eq. 8 keeps only the T^2 term of eq. 1 against the first-order
coefficients of the two resistors, and leaves out the tc2 of both cards and
the curvature of Delta V_EB. Which of these terms moves the minimum from
4.94 to 4 was not separated in the runs here, nor what moves it from 4 to 3
in the architecture's table. The sizing keeps
eq. 8's value, and the trim covers the rest.

## R3's width, R1 and the trim

At the corners ss and ff the resistors do not move together. At 27 C the
units read, against tt:

| unit | ss (res high) | ff (res low) |
|---|---|---|
| res_high_po_0p35 | +10.1 % | -11.8 % |
| res_generic_pd, w 0.42 | +4.6 % | -5.7 % |
| res_generic_pd, w 1.00 | +10.8 % | -11.8 % |

The effective width of res_generic_pd follows the transistor corner
(sw_activecd), against its sheet resistance. A narrow R3 then moves R3/R1 by
about 6 % at ss and ff, and tilts VREF. The script takes the narrowest width
whose box at the design value of R3 stays within 30 ppm/C (half the tc_box
limit of 60 ppm/C) at tt, ss and ff:

| R3 width | tt | ss | ff |
|---|---|---|---|
| 0.42 um | 4.6 ppm/C | 43.6 ppm/C | 61.6 ppm/C |
| 0.70 um | 5.6 ppm/C | 10.4 ppm/C | 18.0 ppm/C |
| 1.00 um | 6.5 ppm/C | 10.9 ppm/C | 6.2 ppm/C |

R3 is therefore 0.70 um wide. Eq. 11 at that design value takes the slope
of the tap voltage, -0.9071 mV/K at 27 C, and the eta of step 3 (1.1033),
and asks for a PTAT product of 117.9. The nearest whole fingers are 2:7,
2:9 and 2:15, a product of 118.1 and a PTAT term of 0.4537 mV/K.

The design current is 150 nA at tt, 27 C, above the 100 nA of DORIC
architecture, section 5. R3 at the design value scales as 1/I (Delta V_EB
and R3/R1 are fixed), so 100 nA would ask for 2.69 MOhm, about 98 units of
0.70 x 98.75 um at the default tap and about 134 with the trim, where
150 nA asks for 65 and 89. The current sum below stays under its stop at
150 nA. R1 is 8 units of
res_high_po_0p35 of l 44.72 um (363.66 kOhm at 27 C). R3 is a string of
89 units of res_generic_pd, 0.70 x 98.75 um, with the 16 taps of the trim
at 44 to 89 units from Q1 in steps of 3. The default code 7 takes the tap at
65 units (1796.2 kOhm at 27 C). The taps span -32.3 % to +36.9 % of the
default R3, 4.6 % a code. The search takes the fewest units whose best code
holds 30 ppm/C at both opposite extremes.

## Core runs

| corner | I at 27 C | top of R3 at -40 / 27 / 85 C | VREF at 27 C | box, default code | best code |
|---|---|---|---|---|---|
| tt | 150.09 nA | 1.0349 / 0.9993 / 0.9724 V | 0.5860 V | 6.77 ppm/C | 7, 6.77 ppm/C |
| ss | 136.43 nA | 1.0335 / 0.9968 / 0.9690 V | 0.5854 V | 10.66 ppm/C | 7, 10.66 ppm/C |
| ff | 169.93 nA | 1.0386 / 1.0048 / 0.9795 V | 0.5878 V | 18.89 ppm/C | 7, 18.89 ppm/C |
| r1low_r3high | 175.63 nA | 1.1381 / 1.1380 / 1.1451 V | 0.6378 V | 327.05 ppm/C | 1, 7.43 ppm/C |
| r1high_r3low | 132.05 nA | 0.9581 / 0.8960 / 0.8439 V | 0.5473 V | 279.02 ppm/C | 15, 10.19 ppm/C |

VREF here is half the tap voltage plus the PTAT term a T with a = 0.4537
mV/K, so the box is a prediction for the schematic. The worse opposite
extreme is r1high_r3low, whose best code reads 10.19 ppm/C.

At tt the run is held against a hand calculation from the fits of steps 1
and 2 (I = Delta V_EB / R1(T), V_R3 = I R3(T) at the default tap):

| | -40 C | 27 C | 85 C |
|---|---|---|---|
| I, hand / run | 120.75 / 120.23 nA | 150.00 / 150.09 nA | 173.96 / 173.38 nA |
| V_R3, hand / run | 198.93 / 200.03 mV | 269.43 / 269.77 mV | 334.84 / 336.98 mV |
| V_EB1 + V_R3, hand / run | 0.9594 / 0.9611 V | 0.8994 / 0.8997 V | 0.8469 / 0.8481 V |

The script stops when V_R3 departs from the hand value by more than 1 % at
27 C, which a solution that loses current in R3 would do.

## Supply current and decoupling

The planned branches, in units of I, are Q1 1, Q2 1, the two branches of A1
1 each, the divider and its buffer 1/2 each, and the PTAT tails 1/2, 1/2 and
1/4. At ff with res low I is 169.93 nA, and the branches sum to 1.062 uA
against the stop at 1.6 uA. The mirror fingers in sizes.tcl follow these
shares at 4 fingers for I.

The last PTAT tail carries 27.34 nA at ss, -40 C, so the VREF decoupling may
be at most 27.34 nA x 150 us / 0.6 V = 6.84 pF. sizes.tcl gives this bound.
No row needs the capacitor, and zero is acceptable.

## Mismatch

`size::mismatch_step sizes figures` (sizing/mismatch.tcl, sourced by
size.tcl) predicts sigma/mean of VREF at tt, 27 C from the spread of each
matched structure, and sets the sizes of A1's input pair, the core mirror,
the PTAT pairs, the divider and its buffer against an aim of 0.6 %, under
the 1.0 % of the mc row. The figures are R3/R1 and V_R3 at the default tap,
VREF and N. The step returns the new sizes, the terms and the predicted
sigma/mean.

Each structure is measured in its own deck of 60 copies at tt, 27 C, with
the kit's mismatch switched on (`.param MC_MM_SWITCH=1` after the model
header, `.option seed=20261225`, `.option klu`). Every instance of a kit
device draws its own AGAUSS, so the copies differ. The sub-cells are written
by the procs of blocks/bandgap/schematic.tcl, and ideal sources hold them at
the working voltages of an op of the whole schematic at the same sizes,
without mismatch (1.8 V, the default code).

| structure | bench | figure |
|---|---|---|
| A1 | bgr_amp, INN at Q1's emitter, VBIAS held at its working value, INP servoed by a B source (1e10 V/A) until the held output carries no current | V(INP) - V(INN) |
| core mirror | q1 and q2 of bgr_core, drains at R3's top and at PTOP, the gate servoed until q2 carries the design current | I(q1) / I(q2) - 1 |
| PTAT stage k | bgr_ptatK, IN at its working input, VBIAS held | V(OUT) - V(IN) |
| divider | bgr_divider, VCTAT held | V(VCTAT_HALF) - V(VCTAT)/2 |
| PNP pair | Q1 and the N units of Q2 at the design current | V_EB1 - V_EB2 |
| R1 | the string of R1 at its working voltage | R / mean of R |

The PNP pair and R1 are not sized here. They are measured so that the
prediction holds every kit device with a mismatch term on the DC path (the
card of res_generic_pd has none). On one deck of 60 A1 copies at the given
sizes, the offset found by the servo and the output current divided by gm
(two ops 0.5 mV apart) differ by 3.6 uV at most, against a sigma of 0.439 mV.
The step fails on an output that lacks a copy, repeats one, holds a garbled
number or a copy past the 60th, on copies that do not differ, and on a servo
that leaves current in its held node.

The step also holds the kit's area law on A1's pair device, as 60 pairs of
diodes at equal current, at its fingers and at four times as many. It stops
when a sigma departs from the kit's sqrt(2) A_VT / sqrt(W L fingers) (A_VT
from models_global.spice) or the ratio of the two from 2 by more than 3 sigma
of a 60-sample sigma (9.2 % a sigma).

### Gains

With an ideal amplifier and mirror, I2 R1 = VT ln(N I1 / I2) + vos and
V_CTAT = V_EB1 + I1 R3. An offset vos moves the core current by
vos / (VT ln N) of itself, and V_EB1 moves with it. A ratio error I1 = (1 + e)
I2 moves I1 by e (1 + 1/ln N) of itself.

| term | gain into VREF | hand, at the figures below | ideal core |
|---|---|---|---|
| A1's offset, V_EB1 - V_EB2 | (R3/R1 + 1/ln N) / 2 | 3.8799 | 3.8647 |
| ratio error e of the core mirror | (1 + 1/ln N) (V_R3 + VT) / 2 | 0.31334 V | 0.3126 V |
| dR1 / R1 | (V_R3 + VT) / 2 | 0.21159 V | 0.2109 V |
| each PTAT stage, the divider | 1 | | |

The ideal core (sizing/mismatch_core.sp, the core of step 4 round an ideal
amplifier and mirror at the default tap) is run with an offset, a ratio error
and a step of R1 of 1e-4 each, and the step stops when a hand gain departs
from it by more than 3 %. The gain of DORIC architecture, section 5, for the
offset, (R3/R1) / 2, leaves out the move of V_EB1 (1/ln 8 = 0.481 beside
R3/R1 = 7.279, 6.2 % of the gain here).

### Search

| structure | candidates | kept |
|---|---|---|
| A1's pair | 2, 4, 6, 8, 12, 16, 24, 32 fingers | W, L |
| core mirror | 1 to 4 units in series, 8, 16, 24, 32, 48 fingers a branch; the other legs keep their shares of q1 in whole fingers, even for A1 and the buffer | W, L of a unit |
| PTAT stage | 1 to 4 times its ratio in least whole terms | W, L, since eta of step 3 is fitted at them |
| divider and buffer | 2, 4, 6, 8 devices in series; 1, 2, 4 buffer fingers | W, L |

The area is the gate area of the six sub-cells, so that the mirror legs
inside A1, the divider and the PTAT stages count with the mirror. From the
least candidate of each structure the search takes the step to another
candidate of one structure that saves the most variance of VREF per um2,
until sigma/mean is at most 0.6 %. It then takes the step down that saves the
most area and keeps 0.6 %, as long as there is one. A sigma not yet measured
is scaled by Pelgrom, sigma x sqrt(A0 / A) with A the gate area of the
structure's own matched devices, from the nearest measured size under the
same mirror, or under any mirror when none was measured. The sizes the search
chooses are then measured, at the working point of a new op, and the search is
repeated until its choice is measured in full. Sigma/mean at or below 0.6 %
is met, between 0.6 % and 1.0 % it is printed as missed, and above 1.0 % the
step stops.

### Run

One run on commit f55d896 with the sizes of blocks/bandgap/sizes.tcl of that
commit and the figures R3/R1 = 7.2790 and V_R3 = 397.31 mV (the ideal core
at the default tap), VREF = 0.63569 V (the schematic's op) and N = 8 made 36
ngspice runs, two at a time, in 136.2 s. The schematic's op read R3/R1 =
7.2029 and V_R3 = 390.62 mV. The 60-copy decks took 0.6 s (the PNP pair) to
40.7 s (A1 at the given sizes, 6,720 devices).

| term | given: sigma | mV at VREF | chosen: sigma | mV at VREF |
|---|---|---|---|---|
| A1's offset | 0.4394 mV | 1.7050 | 0.5558 mV | 2.1565 |
| core mirror | 0.3989 % | 1.2500 | 0.3840 % | 1.2031 |
| PTAT stage 1 | 1.0264 mV | 1.0264 | 1.3359 mV | 1.3359 |
| PTAT stage 2 | 1.0265 mV | 1.0265 | 1.3360 mV | 1.3360 |
| PTAT stage 3 | 0.9682 mV | 0.9682 | 0.9814 mV | 0.9814 |
| divider | 0.2407 mV | 0.2407 | 0.2907 mV | 0.2907 |
| PNP pair | 0.0754 mV | 0.2924 | 0.0754 mV | 0.2924 |
| R1 | 0.1510 % | 0.3195 | 0.1510 % | 0.3195 |
| predicted sigma | | 2.7857 mV | | 3.3019 mV |
| sigma/mean of 0.63569 V | | 0.438 % | | 0.519 % |
| gate area of the six sub-cells | | 15,920 um2 | | 7,032 um2 |

| structure | given | chosen |
|---|---|---|
| A1's pair | nfet_01v8_lvt 8/8 x 8 | nfet_01v8_lvt 8/8 x 4 |
| core mirror | pfet_01v8_lvt 2/20, 2 in series, 32 fingers a branch | 2/20, 3 in series, 8 fingers a branch |
| mirror_fingers | q1 32 q2 32 amp 16 buffer 8 ptat 8 8 8 | q1 8 q2 8 amp 4 buffer 2 ptat 2 2 2 |
| PTAT pairs | 8:18, 8:18, 8:19 | 4:9, 4:9, 8:19 |
| divider | nfet_01v8 2/20, 4 in series | 2 in series |
| buffer | nfet_01v8_lvt 2/2 x 2 | x 1 |

The area law read 0.3320 and 0.1617 mV at 8 and 32 fingers of 8/8 against
0.3410 and 0.1705 mV from the kit, a ratio of 2.054. The search took four
rounds. Pelgrom from another mirror was off by up to 59 % (A1, 0.4394 mV
predicted and 0.7000 mV measured under a mirror of one unit in series and 16
fingers), which is why the choice is measured before it stands.

At the chosen sizes the op without mismatch reads VBIAS 1.1950 V and VREF
0.6419 V (0.6357 V at the given sizes). The PTAT stages carry more current a
finger, and their mean V(OUT) - V(IN) rose from 41.66 to 43.04 mV (stage 1),
so the slope correction of step 5 has to follow this step. The sigma of a
60-sample sigma is 9.2 %, and that of the mc row's 30 samples 13 %.

## Not covered yet

The step that simulates the schematic and corrects the three PTAT ratios
against its slope at 27 C comes with the schematic. size.tcl does not call
the mismatch step yet. The mismatch step checks no headroom: the chosen
mirror is not simulated at 1.5 V or at -40 C, and its candidates and those
of A1's pair are not held to the fingers that diff_pair and mirror_array
draw (16 a side or a leg).
