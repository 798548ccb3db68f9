* mim_w5_cc112: written by doric (make primitives); C1:C2:C3 = 4:4:8 units of sky130_fd_pr__cap_mim_m3_1, w 5 um, l 6.03 um, on a 4 x 4 grid, common-centroid placement, 1:1:2 top-plate track(s) a row with shields on BOT between them, one ring of dummies on BOT, no guard ring
.subckt mim_w5_cc112 C1 C2 C3 BOT
XD1 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=6.03
XD2 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=6.03
XD3 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=6.03
XD4 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=6.03
XD5 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=6.03
XD6 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=6.03
XD7 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=6.03
XC2_1 C2 BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=6.03
XC3_1 C3 BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=6.03
XC3_2 C3 BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=6.03
XC3_3 C3 BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=6.03
XD8 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=6.03
XD9 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=6.03
XC2_2 C2 BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=6.03
XC3_4 C3 BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=6.03
XC1_1 C1 BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=6.03
XC1_2 C1 BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=6.03
XD10 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=6.03
XD11 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=6.03
XC1_3 C1 BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=6.03
XC1_4 C1 BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=6.03
XC3_5 C3 BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=6.03
XC2_3 C2 BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=6.03
XD12 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=6.03
XD13 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=6.03
XC3_6 C3 BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=6.03
XC3_7 C3 BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=6.03
XC3_8 C3 BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=6.03
XC2_4 C2 BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=6.03
XD14 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=6.03
XD15 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=6.03
XD16 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=6.03
XD17 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=6.03
XD18 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=6.03
XD19 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=6.03
XD20 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=6.03
.ends mim_w5_cc112
