* mir_bgr: written by doric (make primitives); mirror of sky130_fd_pr__pfet_01v8_lvt, w 4 um, l 20 um a unit, ratios 8:8:4 of 1 unit(s), symmetric, 1 dummy unit(s) at each end, body on VDD
.subckt mir_bgr G S D1 D2 D3 VDD
XM1_1 D1 G S VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20
XM1_2 D1 G S VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20
XM1_3 D1 G S VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20
XM1_4 D1 G S VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20
XM1_5 D1 G S VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20
XM1_6 D1 G S VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20
XM1_7 D1 G S VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20
XM1_8 D1 G S VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20
XM2_1 D2 G S VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20
XM2_2 D2 G S VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20
XM2_3 D2 G S VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20
XM2_4 D2 G S VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20
XM2_5 D2 G S VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20
XM2_6 D2 G S VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20
XM2_7 D2 G S VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20
XM2_8 D2 G S VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20
XM3_1 D3 G S VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20
XM3_2 D3 G S VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20
XM3_3 D3 G S VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20
XM3_4 D3 G S VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20
XD1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20
XD2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20
.ends mir_bgr
