* pnp_w0p68_n8_nogr: written by doric (make primitives); 1:8 common-centroid array of sky130_fd_pr__pnp_05v5_W0p68L0p68, Q1 in the centre, 1 ring(s) of dummies, guard ring none
.subckt pnp_w0p68_n8_nogr E1 E2 VSS
XD1 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
XD2 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
XD3 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
XD4 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
XD5 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
XD6 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2_1 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2_2 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2_3 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XD7 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
XD8 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2_4 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ1 VSS VSS E1 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2_5 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XD9 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
XD10 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2_6 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2_7 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2_8 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XD11 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
XD12 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
XD13 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
XD14 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
XD15 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
XD16 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
.ends pnp_w0p68_n8_nogr
