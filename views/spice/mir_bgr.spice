* mir_bgr: written by doric (make primitives); mirror of sky130_fd_pr__pfet_01v8, w 4 um, l 2 um a unit, ratios 4:4:4:4:2:2:2:2:1 of 1 unit(s), symmetric, 1 dummy unit(s) at each end, body on VDD
.subckt mir_bgr G S D1 D2 D3 D4 D5 D6 D7 D8 D9 VDD
XM1_1 D1 G S VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XM1_2 D1 G S VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XM1_3 D1 G S VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XM1_4 D1 G S VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XM2_1 D2 G S VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XM2_2 D2 G S VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XM2_3 D2 G S VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XM2_4 D2 G S VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XM3_1 D3 G S VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XM3_2 D3 G S VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XM3_3 D3 G S VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XM3_4 D3 G S VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XM4_1 D4 G S VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XM4_2 D4 G S VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XM4_3 D4 G S VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XM4_4 D4 G S VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XM5_1 D5 G S VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XM5_2 D5 G S VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XM6_1 D6 G S VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XM6_2 D6 G S VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XM7_1 D7 G S VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XM7_2 D7 G S VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XM8_1 D8 G S VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XM8_2 D8 G S VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XM9_1 D9 G S VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XD1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XD2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2
.ends mir_bgr
