* pnp_w3p40_n4_d2: written by doric (make primitives); 1:4 common-centroid array of sky130_fd_pr__pnp_05v5_W3p40L3p40, Q1 in the centre, 2 ring(s) of dummies, guard ring ptap
.subckt pnp_w3p40_n4_d2 E1 E2 VSS
XD1 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD2 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD3 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD4 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD5 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD6 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD7 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD8 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD9 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD10 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD11 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD12 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD13 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD14 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD15 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD16 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD17 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_1 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XD18 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD19 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD20 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD21 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD22 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_2 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1 VSS VSS E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_3 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XD23 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD24 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD25 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD26 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD27 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_4 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XD28 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD29 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD30 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD31 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD32 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD33 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD34 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD35 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD36 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD37 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD38 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD39 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD40 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD41 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD42 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD43 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XD44 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends pnp_w3p40_n4_d2
