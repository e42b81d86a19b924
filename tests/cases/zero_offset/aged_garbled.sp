* sky130_fd_sc_hd__dfrtp_1, two devices of the extraction with the gate offset of X6
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X6 Q a_1283_21__x6 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.3012 ps=2.66 w=1 l=0.15
V_X6_dvth a_1283_21__x6 a_1283_21 18.6mV_or_so
X22 Q a_1283_21 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.2087 ps=2.02 w=0.65 l=0.15
.ends
