* ============================================================
* dsm_int2.spice -- second integrator, k2 = 0.7
* ============================================================

.include ../build/xschem/dsm_ota2.spice
.include ../build/xschem/dsm_int2_sw.spice

.subckt dsm_int2 x1p x1n vcm v1cm x2p x2n rst
+ p1 p1b p1d p1db p2 p2b p2d p2db pb vdd vss

* sampling capacitors, P side
* The top plate (c0) faces the virtual ground, the bottom plate the driven nodes.
xcs2p_1  tpp  bpp  sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
xcs2p_2  tpp  bpp  sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
xcs2p_3  tpp  bpp  sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
xcs2p_4  tpp  bpp  sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
xcs2p_5  tpp  bpp  sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
xcs2p_6  tpp  bpp  sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
xcs2p_7  tpp  bpp  sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1

* sampling capacitors, N side
xcs2n_1  tpn  bpn  sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
xcs2n_2  tpn  bpn  sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
xcs2n_3  tpn  bpn  sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
xcs2n_4  tpn  bpn  sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
xcs2n_5  tpn  bpn  sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
xcs2n_6  tpn  bpn  sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
xcs2n_7  tpn  bpn  sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1

* integrating capacitors, P side
xci2p_1  vgp  x2p  sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
xci2p_2  vgp  x2p  sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
xci2p_3  vgp  x2p  sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
xci2p_4  vgp  x2p  sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
xci2p_5  vgp  x2p  sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
xci2p_6  vgp  x2p  sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
xci2p_7  vgp  x2p  sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
xci2p_8  vgp  x2p  sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
xci2p_9  vgp  x2p  sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
xci2p_10 vgp  x2p  sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1

* integrating capacitors, N side
xci2n_1  vgn  x2n  sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
xci2n_2  vgn  x2n  sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
xci2n_3  vgn  x2n  sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
xci2n_4  vgn  x2n  sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
xci2n_5  vgn  x2n  sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
xci2n_6  vgn  x2n  sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
xci2n_7  vgn  x2n  sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
xci2n_8  vgn  x2n  sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
xci2n_9  vgn  x2n  sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
xci2n_10 vgn  x2n  sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1

* switches and reset
* In p2d both Cs2 bottom plates go to vcm, which restores the virtual-ground
* common mode to vss every cycle.
xsw      tpp tpn bpp bpn vgp vgn x1p x1n x2p x2n vcm rst
+        p1 p2 p1d p1db p2d p2db vdd vss          dsm_int2_sw

* op-amp
xota     vgp vgn x2p x2n vcm v1cm pb p1 p1b p2 p2b vdd vss  dsm_ota2

.ends dsm_int2
