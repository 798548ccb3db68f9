* dp_bgr_ptat1: written by doric (make primitives); 2:7 pair of sky130_fd_pr__pfet_01v8_lvt, w 20 um, l 1 um a finger, ABBA, 1 dummy unit(s) at each end of each row, body on S
.subckt dp_bgr_ptat1 D1 D2 G1 G2 S
XA1 D1 G1 S S sky130_fd_pr__pfet_01v8_lvt w=20 l=1
XA2 D1 G1 S S sky130_fd_pr__pfet_01v8_lvt w=20 l=1
XB1 D2 G2 S S sky130_fd_pr__pfet_01v8_lvt w=20 l=1
XB2 D2 G2 S S sky130_fd_pr__pfet_01v8_lvt w=20 l=1
XB3 D2 G2 S S sky130_fd_pr__pfet_01v8_lvt w=20 l=1
XB4 D2 G2 S S sky130_fd_pr__pfet_01v8_lvt w=20 l=1
XB5 D2 G2 S S sky130_fd_pr__pfet_01v8_lvt w=20 l=1
XB6 D2 G2 S S sky130_fd_pr__pfet_01v8_lvt w=20 l=1
XB7 D2 G2 S S sky130_fd_pr__pfet_01v8_lvt w=20 l=1
XD1 S S S S sky130_fd_pr__pfet_01v8_lvt w=20 l=1
XD2 S S S S sky130_fd_pr__pfet_01v8_lvt w=20 l=1
.ends dp_bgr_ptat1
