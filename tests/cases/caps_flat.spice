* extracted integrator, flat, with dummies
.subckt dsm_int1 inp inn x1p x1n vdd vss
X0 tp bp sky130_fd_pr__cap_mim_m3_1 l=12.9 w=12.9
X1 bp tp sky130_fd_pr__cap_mim_m3_1 l=12.9 w=12.9
X2 vgp x1p sky130_fd_pr__cap_mim_m3_1 l=12.9 w=12.9
X3 vgp x1p sky130_fd_pr__cap_mim_m3_1 l=12.9 w=12.9
X4 x1p vgp sky130_fd_pr__cap_mim_m3_1 l=12.9 w=12.9
X5 vss vss sky130_fd_pr__cap_mim_m3_1 l=12.9 w=12.9
X6 bp inp tp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X7 xota_zp xota_d2p sky130_fd_pr__cap_mim_m3_1 l=23.4 w=23.4
C0 tp vss 2.1f
.ends
