* mim_balance test: one unit of mim_w5_cc112
.subckt mim_unit C1 BOT
X0 C1 BOT sky130_fd_pr__cap_mim_m3_1 l=6.03 w=5
.ends
