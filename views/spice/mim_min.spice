* mim_min: written by doric (make primitives); C1:C2 = 1:1 units of sky130_fd_pr__cap_mim_m3_1, w 2 um, l 3.33 um, on a 1 x 2 grid, spread placement, 1:1 top-plate track(s) a row with shields on BOT between them, one ring of dummies on BOT, no guard ring
.subckt mim_min C1 C2 BOT
XD1 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=3.33
XD2 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=3.33
XD3 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=3.33
XD4 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=3.33
XD5 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=3.33
XC1_1 C1 BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=3.33
XC2_1 C2 BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=3.33
XD6 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=3.33
XD7 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=3.33
XD8 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=3.33
XD9 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=3.33
XD10 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=3.33
.ends mim_min
