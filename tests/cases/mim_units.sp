* mim_balance test: units of mim_case, with a cell on either side
.subckt mim_before C1 BOT
X0 C1 BOT sky130_fd_pr__cap_mim_m3_1 l=6.03 w=5
.ends
.subckt mim_case C1 C2 C3 BOT
X0 C3 BOT sky130_fd_pr__cap_mim_m3_1 l=6.03 w=5
X1 BOT BOT sky130_fd_pr__cap_mim_m3_1 l=6.03 w=5
X2 C1 BOT sky130_fd_pr__cap_mim_m3_1 l=6.03 w=5
X3 C2 BOT sky130_fd_pr__cap_mim_m3_1 l=6.03 w=5
X4 C3 BOT sky130_fd_pr__cap_mim_m3_1 l=6.03 w=5
X5 BOT BOT sky130_fd_pr__cap_mim_m3_1 l=6.03 w=5
X6 C3 BOT sky130_fd_pr__cap_mim_m3_1 l=6.03 w=5
X7 C1 BOT sky130_fd_pr__cap_mim_m3_1 l=6.03 w=5
X8 C3 BOT sky130_fd_pr__cap_mim_m3_1 l=6.03 w=5
X9 C2 BOT sky130_fd_pr__cap_mim_m3_1 l=6.03 w=5
X10 BOT BOT sky130_fd_pr__cap_mim_m3_1 l=6.03 w=5
C11 C1 C2 1f
.ends
.subckt mim_after C1 C2 BOT
X0 C1 BOT sky130_fd_pr__cap_mim_m3_1 l=6.03 w=5
X1 C2 BOT sky130_fd_pr__cap_mim_m3_1 l=6.03 w=5
.ends
