* dp_a1_in: written by doric (make primitives); 4:4 pair of sky130_fd_pr__pfet_01v8, w 4 um, l 2 um a finger, cc2x2, 1 dummy unit(s) at each end of each row, body on VDD
.subckt dp_a1_in D1 D2 G1 G2 S VDD
XA1 D1 G1 S VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XA2 D1 G1 S VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XA3 D1 G1 S VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XA4 D1 G1 S VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XB1 D2 G2 S VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XB2 D2 G2 S VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XB3 D2 G2 S VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XB4 D2 G2 S VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XD1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XD2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XD3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XD4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2
.ends dp_a1_in
