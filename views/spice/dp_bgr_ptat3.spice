* dp_bgr_ptat3: written by doric (make primitives); 4:16 pair of sky130_fd_pr__pfet_01v8_lvt, w 4 um, l 16 um a finger, ABBA, 1 dummy unit(s) at each end of each row, body on S
.subckt dp_bgr_ptat3 D1 D2 G1 G2 S
XA1 D1 G1 S S sky130_fd_pr__pfet_01v8_lvt w=4 l=16
XA2 D1 G1 S S sky130_fd_pr__pfet_01v8_lvt w=4 l=16
XA3 D1 G1 S S sky130_fd_pr__pfet_01v8_lvt w=4 l=16
XA4 D1 G1 S S sky130_fd_pr__pfet_01v8_lvt w=4 l=16
XB1 D2 G2 S S sky130_fd_pr__pfet_01v8_lvt w=4 l=16
XB2 D2 G2 S S sky130_fd_pr__pfet_01v8_lvt w=4 l=16
XB3 D2 G2 S S sky130_fd_pr__pfet_01v8_lvt w=4 l=16
XB4 D2 G2 S S sky130_fd_pr__pfet_01v8_lvt w=4 l=16
XB5 D2 G2 S S sky130_fd_pr__pfet_01v8_lvt w=4 l=16
XB6 D2 G2 S S sky130_fd_pr__pfet_01v8_lvt w=4 l=16
XB7 D2 G2 S S sky130_fd_pr__pfet_01v8_lvt w=4 l=16
XB8 D2 G2 S S sky130_fd_pr__pfet_01v8_lvt w=4 l=16
XB9 D2 G2 S S sky130_fd_pr__pfet_01v8_lvt w=4 l=16
XB10 D2 G2 S S sky130_fd_pr__pfet_01v8_lvt w=4 l=16
XB11 D2 G2 S S sky130_fd_pr__pfet_01v8_lvt w=4 l=16
XB12 D2 G2 S S sky130_fd_pr__pfet_01v8_lvt w=4 l=16
XB13 D2 G2 S S sky130_fd_pr__pfet_01v8_lvt w=4 l=16
XB14 D2 G2 S S sky130_fd_pr__pfet_01v8_lvt w=4 l=16
XB15 D2 G2 S S sky130_fd_pr__pfet_01v8_lvt w=4 l=16
XB16 D2 G2 S S sky130_fd_pr__pfet_01v8_lvt w=4 l=16
XD1 S S S S sky130_fd_pr__pfet_01v8_lvt w=4 l=16
XD2 S S S S sky130_fd_pr__pfet_01v8_lvt w=4 l=16
.ends dp_bgr_ptat3
