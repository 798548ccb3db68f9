* mim_w4_sp39: written by doric (make primitives); C1:C2 = 3:9 units of sky130_fd_pr__cap_mim_m3_1, w 4 um, l 3 um, on a 3 x 4 grid, spread placement, one ring of dummies on BOT, no guard ring
.subckt mim_w4_sp39 C1 C2 BOT
XD1 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3
XD2 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3
XD3 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3
XD4 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3
XD5 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3
XD6 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3
XD7 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3
XC2_1 C2 BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3
XC2_2 C2 BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3
XC2_3 C2 BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3
XC2_4 C2 BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3
XD8 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3
XD9 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3
XC1_1 C1 BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3
XC1_2 C1 BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3
XC2_5 C2 BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3
XC1_3 C1 BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3
XD10 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3
XD11 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3
XC2_6 C2 BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3
XC2_7 C2 BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3
XC2_8 C2 BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3
XC2_9 C2 BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3
XD12 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3
XD13 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3
XD14 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3
XD15 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3
XD16 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3
XD17 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3
XD18 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3
.ends mim_w4_sp39
