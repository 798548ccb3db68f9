* mim_w3_cc144: written by doric (make primitives); C1:C2:C3 = 1:4:4 units of sky130_fd_pr__cap_mim_m3_1, w 3 um, l 4.68 um, on a 3 x 3 grid, common-centroid placement, 1:1:1 top-plate track(s) a row with shields on BOT between them, one ring of dummies on BOT, no guard ring
.subckt mim_w3_cc144 C1 C2 C3 BOT
XD1 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=4.68
XD2 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=4.68
XD3 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=4.68
XD4 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=4.68
XD5 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=4.68
XD6 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=4.68
XC2_1 C2 BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=4.68
XC2_2 C2 BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=4.68
XC3_1 C3 BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=4.68
XD7 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=4.68
XD8 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=4.68
XC3_2 C3 BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=4.68
XC1_1 C1 BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=4.68
XC3_3 C3 BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=4.68
XD9 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=4.68
XD10 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=4.68
XC3_4 C3 BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=4.68
XC2_3 C2 BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=4.68
XC2_4 C2 BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=4.68
XD11 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=4.68
XD12 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=4.68
XD13 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=4.68
XD14 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=4.68
XD15 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=4.68
XD16 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=4.68
.ends mim_w3_cc144
