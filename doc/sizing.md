# Bandgap sizing

The bandgap is sized by `sizing/size.tcl`, a tclsh script that drives
ngspice 45 in batch mode (one thread, one run folder for each run under
build/sizing) and writes `blocks/bandgap/sizes.tcl`. The schematic and the
layout read their sizes from that file, and the sweep cells res_bgr_r1,
dp_bgr_ptat1 to 3, dp_a1_in and mir_bgr of the primitives library are drawn
from it. `make sizing` runs the script. It is not part of `make`, and
sizes.tcl is committed. The schematic and its figures in signoff are
described in `doc/bandgap.md`.

The script follows the curvature-compensated core of "A sub-1V 78-nA bandgap
reference with curvature compensation" (section 2.3). R1 (res_high_po) sets
the core current I = Delta V_EB / R1 (eq. 7), and R3 (res_generic_pd) above
Q1 adds V_R3 = I R3, whose T^2 term cancels the curvature of V_EB1 (eq. 1
and eq. 8). The divider halves the tap voltage of R3, and three PTAT stages
add eta VT ln P and an offset (eq. 4 and eq. 11).

All figures below, but for the two supply currents of step 7, come from
one run of `make sizing` on commit e091ce0, under `taskset -c 4,5`. It made 45 ngspice runs in 105.7 s, and the
sizes.tcl that it wrote equals the committed file. Temperatures are in C.
The runs of steps 1 to 4 take one `op` at each point from -40 to 85 C in
5 C steps and at 27 C, and the schematic runs of steps 5 and 7 take a sweep
(Schematic runs, below). Each run that holds res_generic_pd sets rs = 0 on
each unit through `benches/pd_rs0.tcl`, and the script stops when a diode
of R3 is found at another rs or with more than 1 nA of junction current.
The largest junction current of the 27 such runs is 2.6 pA.

## Steps

| step | what is simulated | result |
|---|---|---|
| 1 | one unit of res_high_po_0p35, res_xhigh_po_0p35 and res_generic_pd (w 0.42, 0.70, 1.00 um) at tt, 0.1 V across each | K1, K3 and R against length |
| 2 | Q1 and a Q2 of N units (pnp_05v5_W3p40L3p40) at 150 nA x T / 300.15 K, for N = 4, 8 and 24 (the ratios that pnp_array draws) | V_EB1(T), eta - m of eq. 1, Delta V_EB(T) |
| 3 | one PTAT pair of pfet_01v8_lvt, 4 x 16 um a finger, 4:14 fingers, 37.5 nA a device (I/4), each body on its source | eta and the offset of eq. 4 |
| 4 | the core round an ideal amplifier (a voltage-controlled source and two behavioural current sources, for sizing only), R1 and R3 strings of kit units, at tt, ss, ff and the two opposite extremes | R3 by the VREF target, R3's width, the first PTAT ratios (eq. 11), the trim taps, the current sum, the decoupling bound, the drain resistor |
| 6 | 60-copy decks of each matched structure with the kit's mismatch | the sizes of A1's pair, the mirror, the divider and its buffer, and the predicted sigma/mean |
| 5 | the schematic at tt, up to three runs | the three PTAT ratios corrected against the simulated slope at 27 C |
| 7 | the schematic at tt, ss and ff | each predicted figure beside the simulated one |

Step 6 runs before step 5. The mirror fingers that step 6 sets change the
current density of the PTAT stages, and the slope correction has to follow
them.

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
279.83 and 196.22 Ohm/um at w 0.42, 0.70 and 1.00 um. The three widths of
res_generic_pd fit the same K3.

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
specification (row pnp_ratio). By eq. 8, R3 comes to about 1.8 MOhm for
each N, since R1 grows with ln N and R3/R1 falls with it. A larger N lowers
the gain from the offset of A1 to VREF at the cost of the PNP array.

## PTAT pair

Step 3 drives 37.5 nA into each device of one pair of pfet_01v8_lvt, 4 x
16 um a finger, 4 against 14 fingers, with the gates at 0.45 V and each
body on its source. V_PTAT reads 58.665 mV at -40 C and 73.558 mV at 85 C,
and V_SG of the small side reads 0.419 V at 27 C. The fit of eq. 4 gives
eta 1.0789 and an offset of 31.87 mV (residual 117.3 uV). The offset is
25.44 mV for each unit of ln(K2/K1), 91 % of the PTAT term eta VT ln(K2/K1)
at 27 C. Each stage then adds ln(K2/K1) (eta VT + 25.44 mV), and the
offsets of three stages lift VREF well above V_BG / 2.

## R3's design value

Eq. 8 with the simulated slope of Delta V_EB gives R3/R1 = 4.939 for N = 8:

    R3/R1 = (eta - m) (k/q) / (2 Tr b (K1 + K3))
          = 4.642 x 86.17 uV/K / (2 x 300.15 K x 0.1807 mV/K x 7.468e-4 /K)

The core at tt (R3 of w 0.70 um, the PTAT term of eq. 4 with the offset of
step 3, set for zero slope at 27 C) gives the box and VREF against R3/R1:

| R3/R1 | tap at -40 C | box of VREF, -40 to 85 C | VREF at 27 C | DORIC architecture, section 5 |
|---|---|---|---|---|
| 1 | 0.8016 V | 1.296 mV (12.14 ppm/C) | 0.8544 V | 0.794 V, 0.95 mV, 0.609 V |
| 2 | 0.8422 V | 0.892 mV (8.72 ppm/C) | 0.8178 V | 0.835 V, 0.49 mV, 0.604 V |
| 3 | 0.8827 V | 0.490 mV (5.02 ppm/C) | 0.7812 V | 0.875 V, 0.10 mV, 0.598 V |
| 4 | 0.9232 V | 0.167 mV (1.80 ppm/C) | 0.7446 V | 0.916 V, 0.48 mV, 0.592 V |
| 5 | 0.9637 V | 0.421 mV (4.75 ppm/C) | 0.7080 V | |
| 6 | 1.0042 V | 0.740 mV (8.82 ppm/C) | 0.6713 V | |
| 7 | 1.0448 V | 1.138 mV (14.33 ppm/C) | 0.6347 V | |
| 8 | 1.0853 V | 1.542 mV (20.61 ppm/C) | 0.5981 V | |

The tap voltages agree with the table of DORIC architecture, section 5,
within 8 mV (that table was made at about 100 nA, this run at 150 nA). The
box does not: its minimum lies near 4 here and near 3 there. Eq. 8 keeps
only the T^2 term of eq. 1 against the first-order coefficients of the two
resistors, and leaves out the tc2 of both cards and the curvature of
Delta V_EB. Which of these terms moves the minimum from 4.94 to 4 was not
separated in the runs here, nor what moves it from 4 to 3 in the
architecture's table. VREF here includes the offsets of step 3 and lies
0.18 V above that table at R3/R1 = 3.

VREF reads 0.7446 V at R3/R1 = 4 and 0.7080 V at 5, and at eq. 8's 4.94 it
lies above the 0.70 V of the vref row. The script therefore sets R3 by
VREF. Its design value is the smallest R3 whose predicted VREF lies 30 mV
inside the upper limit of the vref row, 0.6700 V. A larger R3 lowers VREF
and moves the curvature further past the least box. With R3 of w 0.70 um
this gives R3/R1 = 6.036, where eq. 8 gives 4.939.

## R3's width

At the corners ss and ff the resistors do not move together. In the run on
commit a2c10eb the units read, against tt at 27 C:

| unit | ss (res high) | ff (res low) |
|---|---|---|
| res_high_po_0p35 | +10.1 % | -11.8 % |
| res_generic_pd, w 0.42 | +4.6 % | -5.7 % |
| res_generic_pd, w 1.00 | +10.8 % | -11.8 % |

The effective width of res_generic_pd follows the transistor corner
(sw_activecd), against its sheet resistance. A narrow R3 then moves R3/R1 at
ss and ff and tilts VREF. The script takes the narrowest width whose box at
the design value of R3 stays within 30 ppm/C (half the tc_box limit of
60 ppm/C) at tt, ss and ff:

| R3 width | R3/R1 for the VREF target | tt | ss | ff |
|---|---|---|---|---|
| 0.42 um | 6.044 | 8.7 ppm/C | 48.9 ppm/C | 64.8 ppm/C |
| 0.70 um | 6.036 | 9.2 ppm/C | 15.8 ppm/C | 19.2 ppm/C |
| 1.00 um | 6.027 | 9.8 ppm/C | 14.0 ppm/C | 10.9 ppm/C |

R3 is therefore 0.70 um wide. Eq. 11 at that design value takes the slope
of the tap voltage, -0.6626 mV/K at 27 C, and the eta of step 3, and asks
for a PTAT product of 35.3. The nearest whole fingers over a small side of
4 are 4:10, 4:15 and 4:15, a product of 35.2, a PTAT term of 0.3310 mV/K and
an offset of 90.57 mV. Step 5 corrects these ratios on the schematic.

## R1, R3 and the trim

The design current is 150 nA at tt, 27 C, above the 100 nA of DORIC
architecture, section 5, and the current sum below stays under its stop.
R1 is 8 units of res_high_po_0p35 of l 44.72 um (363.66 kOhm at 27 C,
against a target of 363.67 kOhm). R3 is a string of 109 units of
res_generic_pd, 0.70 x 96.85 um, with the 16 taps of the trim at 49 to 109
units from Q1 in steps of 4. The default code 8 takes the tap at 81 units
(2195.2 kOhm at 27 C). The taps span -39.5 % to +34.6 % of the default R3,
4.9 % a code. The search takes the string with the fewest units whose best
code holds 30 ppm/C at both opposite extremes. The worse of the two is
r1low_r3high, whose best code reads 29.15 ppm/C.

## Core runs

| corner | I at 27 C | top of R3 at -40 / 27 / 85 C | VREF at 27 C | box, default code | best code |
|---|---|---|---|---|---|
| tt | 150.10 nA | 1.0901 / 1.0737 / 1.0654 V | 0.6698 V | 10.90 ppm/C | 8, 10.90 ppm/C |
| ss | 136.44 nA | 1.0881 / 1.0704 / 1.0610 V | 0.6688 V | 15.95 ppm/C | 8, 15.95 ppm/C |
| ff | 169.94 nA | 1.0948 / 1.0806 / 1.0743 V | 0.6722 V | 21.04 ppm/C | 8, 21.04 ppm/C |
| r1low_r3high | 175.65 nA | 1.2127 / 1.2387 / 1.2709 V | 0.7321 V | 343.15 ppm/C | 2, 29.15 ppm/C |
| r1high_r3low | 132.07 nA | 0.9990 / 0.9512 / 0.9129 V | 0.6233 V | 295.97 ppm/C | 15, 24.97 ppm/C |

VREF here is half the tap voltage plus the PTAT term a T + b of eq. 11's
ratios (a = 0.3310 mV/K, b = 90.57 mV). The box is therefore a prediction
for the schematic. The best code at r1high_r3low is the last code of the string.

At tt the run is held against a hand calculation from the fits of steps 1
and 2 (I = Delta V_EB / R1(T), V_R3 = I R3(T) at the default tap):

| | -40 C | 27 C | 85 C |
|---|---|---|---|
| I, hand / run | 120.75 / 120.24 nA | 150.00 / 150.10 nA | 173.96 / 173.42 nA |
| V_R3, hand / run | 243.13 / 244.54 mV | 329.29 / 329.77 mV | 409.24 / 412.04 mV |
| V_EB1 + V_R3, hand / run | 1.0036 / 1.0056 V | 0.9592 / 0.9598 V | 0.9213 / 0.9232 V |

The script stops when V_R3 departs from the hand value by more than 1 % at
27 C, which a solution that loses current in R3 would do.

The predicted box of each code (ppm/C), from the same core runs, is the
figure that the trim bench is to check (`brief:bandgap:trim` in
signoff/pending):

| code | tap (units) | tt | ss | ff | r1low_r3high | r1high_r3low |
|---|---|---|---|---|---|---|
| 0 | 49 | 434.7 | 440.2 | 423.0 | 165.8 | 660.7 |
| 1 | 53 | 375.1 | 381.3 | 362.5 | 94.8 | 611.8 |
| 2 | 57 | 317.1 | 323.9 | 303.6 | 29.2 | 563.9 |
| 3 | 61 | 260.6 | 267.9 | 246.2 | 40.5 | 517.0 |
| 4 | 65 | 205.5 | 213.4 | 190.3 | 104.8 | 471.0 |
| 5 | 69 | 151.8 | 160.2 | 135.9 | 167.2 | 426.0 |
| 6 | 73 | 99.4 | 108.3 | 82.8 | 227.7 | 381.8 |
| 7 | 77 | 49.6 | 58.6 | 33.6 | 286.3 | 338.5 |
| 8 | 81 | 10.9 | 15.9 | 21.0 | 343.1 | 296.0 |
| 9 | 85 | 50.2 | 40.0 | 68.8 | 398.3 | 254.3 |
| 10 | 89 | 97.8 | 87.2 | 116.9 | 451.9 | 213.4 |
| 11 | 93 | 144.2 | 133.2 | 163.9 | 504.0 | 173.3 |
| 12 | 97 | 189.6 | 178.2 | 209.8 | 554.6 | 133.9 |
| 13 | 101 | 233.9 | 222.2 | 254.6 | 603.8 | 95.2 |
| 14 | 105 | 277.2 | 265.2 | 298.4 | 651.6 | 58.2 |
| 15 | 109 | 319.6 | 307.2 | 341.2 | 698.2 | 25.0 |

## Drain resistor

The drain of q2 feeds Q2 through a string of 16 units of res_high_po_0p35,
l 192.42 um, that ends on the top of R1. Its l is set so that the string
equals the whole R3 string at 85 C (3165.8 kOhm against 3165.7 kOhm). It
holds the drain of q2 near the top of R3, so that both core branches see
one VSD as VDD moves. A string of res_xhigh_po was tried first. Its
behavioural body overflowed in ngspice's gmin stepping at ss ("out of range
for ^"), as the comment in `sizing/size.tcl` records.

## Supply current and decoupling

The planned branches, in units of I, are Q1 1, Q2 1, the bias leg of A1 and
the tail that copies it 1/2 each, the same two of the divider's buffer 1/2
each, and the three PTAT tails 1/2 each. At ff with res low I is 169.94 nA,
and the branches sum to 0.935 uA against the stop at 1.6 uA. The mirror
fingers in sizes.tcl follow these shares at 8 fingers for I, after step 6.

The last PTAT tail carries 54.69 nA at ss, -40 C, and the VREF decoupling
may be at most 54.69 nA x 150 us / 0.6 V = 13.67 pF. sizes.tcl gives this bound.
No row needs the capacitor, and zero is used.

## Mismatch

`size::mismatch_step sizes figures` (sizing/mismatch.tcl, sourced by
size.tcl) is step 6. It predicts sigma/mean of VREF at tt, 27 C from the
spread of each matched structure, and sets the sizes of A1's input pair,
the core mirror, the divider and its buffer against an aim of 0.6 %, under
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
card of res_generic_pd has none). In the run on commit f55d896, on one deck
of 60 A1 copies, the offset found by the servo and the output current
divided by gm (two ops 0.5 mV apart) differed by 3.6 uV at most, against a
sigma of 0.439 mV. The step fails on an output that lacks a copy, repeats
one, holds a garbled number or a copy past the 60th, on copies that do not
differ, and on a servo that leaves current in its held node.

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

| term | gain into VREF | hand, at R3/R1 6.0231 and V_R3 328.73 mV | ideal core |
|---|---|---|---|
| A1's offset, V_EB1 - V_EB2 | (R3/R1 + 1/ln N) / 2 | 3.2520 | 3.2399 (-0.37 %) |
| ratio error e of the core mirror | (1 + 1/ln N) (V_R3 + VT) / 2 | 0.2626 V | 0.2620 V (-0.20 %) |
| dR1 / R1 | (V_R3 + VT) / 2 | 0.1773 V | 0.1768 V (-0.28 %) |
| each PTAT stage, the divider | 1 | | |

The ideal core (sizing/mismatch_core.sp, the core of step 4 round an ideal
amplifier and mirror at the default tap) is run with an offset, a ratio error
and a step of R1 of 1e-4 each, and the step stops when a hand gain departs
from it by more than 3 %. The gain of DORIC architecture, section 5, for the
offset, (R3/R1) / 2, leaves out the move of V_EB1 (1/ln 8 = 0.481 beside
R3/R1 = 6.023, 7.4 % of the gain here).

### Search

| structure | candidates | kept |
|---|---|---|
| A1's pair | 2, 4, 6, 8, 12, 16 fingers a side, the range of diff_pair | W, L |
| core mirror | single devices of 8, 12 or 16 fingers a branch, since mirror_array draws no stack and at most 16 units a leg. The other legs keep their shares of q1 in whole fingers, even for A1 and the buffer. | W, L of a unit |
| PTAT stage | the fingers of the temperature design only, since their current density sets their curvature | measured, not sized |
| divider and buffer | 2, 4, 6 or 8 devices in series, with 1, 2 or 4 buffer fingers | W, L |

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

Step 6 of the run on e091ce0 started from the draft sizes of step 4 and
from the figures R3/R1 = 6.0365 and V_R3 = 329.77 mV (the core at the
default tap), VREF = 0.66979 V (the core's prediction) and N = 8. It made
20 ngspice runs, two at a time, in 38.9 s. The schematic's op read R3/R1 =
6.0399, V_R3 = 329.66 mV and VREF = 0.66851 V, with VBIAS at 1.3677 V, the
emitter of Q1 and PTOP at 0.6300 V, the top of R3 at 1.0736 V, V_CTAT at
0.9596 V and the inputs of the PTAT stages at 0.4798, 0.5293 and 0.5992 V.

| term | given: sigma | mV at VREF | chosen: sigma | mV at VREF |
|---|---|---|---|---|
| A1's offset | 0.5871 mV | 1.9132 | 0.7246 mV | 2.3611 |
| core mirror | 0.7372 % | 1.9412 | 0.8606 % | 2.2663 |
| PTAT stage 1 | 0.9145 mV | 0.9145 | 1.0778 mV | 1.0778 |
| PTAT stage 2 | 0.9736 mV | 0.9736 | 0.9140 mV | 0.9140 |
| PTAT stage 3 | 0.9738 mV | 0.9738 | 0.9141 mV | 0.9141 |
| divider | 0.2393 mV | 0.2393 | 0.2783 mV | 0.2783 |
| PNP pair | 0.0754 mV | 0.2456 | 0.0754 mV | 0.2456 |
| R1 | 0.1510 % | 0.2685 | 0.1510 % | 0.2685 |
| predicted sigma | | 3.2173 mV | | 3.7086 mV |
| sigma/mean of 0.6698 V | | 0.480 % | | 0.554 % |

| structure | given | chosen |
|---|---|---|
| A1's pair | nfet_01v8_lvt 8/8 x 8 | nfet_01v8_lvt 8/8 x 6 |
| core mirror | pfet_01v8_lvt 4/20, single, 16 fingers a branch | 8 fingers a branch |
| mirror_fingers | q1 16 q2 16 amp 8 buffer 8 ptat 8 8 8 | q1 8 q2 8 amp 4 buffer 4 ptat 4 4 4 |
| PTAT pairs | 4:10, 4:15, 4:15 | the same |
| divider | nfet_01v8 2/20, 4 in series | 2 in series |
| buffer | nfet_01v8_lvt 2/2 x 2 | x 1 |

The area law read 0.3320 and 0.1617 mV at 8 and 32 fingers of 8/8 against
0.3410 and 0.1705 mV from the kit, a ratio of 2.054. The first search,
with Pelgrom for the sizes not yet measured, predicted 0.586 % at a gate
area of 8,424 um2. Measured, A1 read 0.7246 mV where Pelgrom gave
0.6779 mV, the mirror 0.8606 % against 1.0425 % and the divider 0.2783 mV
against 0.3385 mV, and the PTAT stages were measured again at the new
working point. The second search kept the same choice with nothing left to
measure. At the chosen sizes the op without mismatch reads VBIAS 1.3262 V
and VREF 0.6684 V. The sigma of a 60-sample sigma is 9.2 %, and that of the
mc row's 30 samples 13 %.

The prediction holds for the PTAT stages 4:10, 4:15 and 4:15, which step 5
then changes. The mc row measures the final sizes (`doc/bandgap.md`,
Mismatch).

## Schematic runs

Steps 5 and 7 write the schematic through the generator of
blocks/bandgap/schematic.tcl from the sizes of the step, place it in
sizing/schematic.sp at the default code and 1.8 V with a nodeset on its
labelled nets, and take one op at 27 C and then `dc temp -40 85 5`. The
sweep, interpolated between 25 and 30 C, must meet the op at 27 C within
0.1 mV. One op a point fails on this loop in ngspice's stepping at some
points, where the sweep carries on. The deck runs at ngspice's default
tolerances, where the benches of signoff set tighter ones
(`doc/bandgap.md`, Benches).

### Step 5

| run | stages | VREF at 27 C | slope at 27 C | box | eta of the simulated stages |
|---|---|---|---|---|---|
| 1 | 4:10, 4:15, 4:15 | 0.6685 V | -0.0198 mV/K | 26.05 ppm/C | 1.0307 |
| 2 | 4:11, 4:16, 4:16 | 0.6798 V | -0.0020 mV/K | 18.40 ppm/C | 1.0241 |
| 3 | 4:12, 4:15, 4:16 | 0.6810 V | -0.0001 mV/K | 19.65 ppm/C | 1.0238 |

Each run corrects ln P by the simulated slope over the eta that it
simulates, and takes the nearest whole fingers. The step keeps the run of
least slope, run 3, though run 2 has the smaller box, since it corrects
the slope at 27 C and not the box. The stages on the schematic read an eta
5 % below the 1.0789 of step 3.

### Step 7

| figure | predicted | predicted by | simulated | simulated by |
|---|---|---|---|---|
| I at tt, 27 C | 150.10 nA | core_tt (step 4) | 150.23 nA | schematic_final_tt |
| V_R3 at the default tap | 329.77 mV | core_tt | 329.71 mV | schematic_final_tt |
| VCTAT_HALF | 0.4799 V | core_tt, half the tap | 0.4798 V | schematic_final_tt |
| V_PTAT of stage 1 (4:12) | 58.61 mV | eq. 4 with the fit of step 3 (ptat_pair) | 58.89 mV | schematic_final_tt |
| V_PTAT of stage 2 (4:15) | 70.51 mV | eq. 4 with the fit of step 3 | 69.78 mV | schematic_final_tt |
| V_PTAT of stage 3 (4:16) | 73.96 mV | eq. 4 with the fit of step 3 | 72.50 mV | schematic_final_tt |
| VREF at tt, 27 C | 0.6830 V | the sum of the above | 0.6810 V | schematic_final_tt |
| box TC at tt | 10.90 ppm/C | core_tt with the ratios of eq. 11 | 19.65 ppm/C | schematic_final_tt |
| supply current at tt, 27 C | 0.826 uA | branch sum at I of core_tt | 0.914 uA | schematic_final_tt, run on 59293cb |
| supply current at ff, 27 C | 0.935 uA | branch sum at I of core_ff | 1.035 uA | schematic_final_ff, run on 59293cb |
| sigma/mean of VREF | 0.554 % | step 6 | 0.548 % at tt | the mc row of the signoff run on e091ce0 (`doc/bandgap.md`) |

The runs are named by their folders under build/sizing of the run on
e091ce0. The supply currents are of the run on 59293cb, whose sizes.tcl
differs from that of e091ce0 in the start-up only and was written again
unchanged by the run. That start-up draws about 76 nA at tt from its
always-on pull-ups (`doc/bandgap.md`, bgr_startup), which the branch sum
leaves out. The run on e091ce0, with the first start-up, simulated 0.837
and 0.949 uA.

The quadratic fit of VREF about 27 C gives its slope and its T^2
coefficient at each corner, and splits the coefficient between VCTAT_HALF
and the three stages:

| corner | box | slope | T^2 coefficient of VREF | of VCTAT_HALF | of the stages |
|---|---|---|---|---|---|
| tt | 19.65 ppm/C | -0.0001 mV/K | -0.186 uV/K2 | +0.123 uV/K2 | -0.310 uV/K2 |
| ss | 25.42 ppm/C | -0.0208 mV/K | +0.024 uV/K2 | +0.126 uV/K2 | -0.102 uV/K2 |
| ff | 55.28 ppm/C | +0.0260 mV/K | -0.452 uV/K2 | +0.149 uV/K2 | -0.601 uV/K2 |

## Box TC against the ideal-amplifier floor

DORIC architecture, section 5, finds a box of 0.10 mV (1.4 ppm/C of
0.598 V) near R3/R1 = 3 for the core round an ideal amplifier, with the
resistors at their card coefficients and a PTAT term proportional to T. On
the schematic at tt, tc_box reads 17.671 ppm/C in the signoff run on
e091ce0 (`doc/bandgap.md`), and step 7 reads 19.65 ppm/C. The gap is more
than 10 ppm/C. The runs above place it in three parts:

- The core round an ideal amplifier in this run puts the least box at
  R3/R1 = 4, 0.167 mV (1.80 ppm/C), against 0.10 mV at 3 in the
  architecture's table. This part is small, and its cause was not separated
  (R3's design value, above).
- R3/R1 is 6.036, set by the VREF target, where the table of step 4 reads
  0.740 mV (8.82 ppm/C) at 6. At R3/R1 = 4 VREF would read 0.7446 V,
  outside the vref row. The sized string at the default code predicts
  10.90 ppm/C. VCTAT_HALF then carries a positive T^2 coefficient of
  +0.123 uV/K2 at tt (step 7), the sign of a curvature compensated past
  its least box.
- The prediction of step 4 holds each stage as eta VT ln(K2/K1) plus a
  constant offset, linear in T. On the schematic the stages carry a T^2
  coefficient of -0.310 uV/K2 at tt, more than twice that of VCTAT_HALF and
  of the opposite sign. VREF is left with -0.186 uV/K2, and the box rises
  from the predicted 10.90 to 19.65 ppm/C. At ff the stages carry
  -0.601 uV/K2 with the 13 % higher core current, and the box reaches
  55.28 ppm/C.

The tc bench and step 7 differ by 1.98 ppm/C at tt and agree within
0.2 ppm/C at ss and ff (25.523 and 55.281 ppm/C in signoff). The sweep of
step 7 runs at the default tolerances. Which part of the difference this
explains was not separated by a run.

## Not covered yet

The sizing corrects the slope of the stages only. No step sizes R3/R1 or
the stages against the curvature that the simulated stages carry (the third
part above). The least margin of tc_box, at ff, comes with the largest
curvature of the stages of the three corners. The prediction of step 6 is
made before step 5 changes the stages and is not repeated at the final
sizes. The mismatch step checks no headroom itself,
and the chosen mirror is run at 1.5 V and -40 C only by the line row of
signoff. The predicted boxes of the trim codes are not yet held against a
trim bench, and the best code at r1high_r3low is the last of the string.
