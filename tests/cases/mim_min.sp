* mim_balance test: mim_min by hand, two units and a dummy
.subckt mim_min C1 C2 BOT
X0 C1 BOT sky130_fd_pr__cap_mim_m3_1 l=3.33 w=2
X1 BOT BOT sky130_fd_pr__cap_mim_m3_1 l=3.33 w=2
X2 C2 BOT sky130_fd_pr__cap_mim_m3_1 l=3.33 w=2
.ends
