* mim_w4_sp39: written by doric (make primitives); C1:C2 = 3:9 units of sky130_fd_pr__cap_mim_m3_1, w 4 um, l 3.33 um, on a 3 x 4 grid, spread placement, 1:1 top-plate track(s) a row with shields on BOT between them, one ring of dummies on BOT, no guard ring
.subckt mim_w4_sp39 C1 C2 BOT
XD1 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3.33
XD2 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3.33
XD3 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3.33
XD4 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3.33
XD5 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3.33
XD6 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3.33
XD7 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3.33
XC2_1 C2 BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3.33
XC2_2 C2 BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3.33
XC2_3 C2 BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3.33
XC2_4 C2 BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3.33
XD8 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3.33
XD9 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3.33
XC1_1 C1 BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3.33
XC1_2 C1 BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3.33
XC2_5 C2 BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3.33
XC1_3 C1 BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3.33
XD10 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3.33
XD11 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3.33
XC2_6 C2 BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3.33
XC2_7 C2 BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3.33
XC2_8 C2 BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3.33
XC2_9 C2 BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3.33
XD12 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3.33
XD13 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3.33
XD14 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3.33
XD15 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3.33
XD16 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3.33
XD17 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3.33
XD18 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=3.33
.ends mim_w4_sp39
