* ============================================================
* dsm_int1.spice -- first integrator, k1 = 0.3
* ============================================================

.include ../build/xschem/dsm_ota1.spice
.include ../build/xschem/dsm_tgl.spice
.include ../build/xschem/dsm_tg.spice
.include ../build/xschem/dsm_swn.spice
.include ../build/xschem/dsm_dacsel.spice

.subckt dsm_int1 inp inn refp refn vcm v1cm x1p x1n bit bitb rst
+ p1 p1b p1d p1db p2 p2b p2d p2db trimp trimn pb vdd vss

* sampling capacitors, 3 units a side
xcs1p_1  tp   bp   sky130_fd_pr__cap_mim_m3_1  W=12.9 L=12.9
xcs1p_2  tp   bp   sky130_fd_pr__cap_mim_m3_1  W=12.9 L=12.9
xcs1p_3  tp   bp   sky130_fd_pr__cap_mim_m3_1  W=12.9 L=12.9
xcs1n_1  tn   bn   sky130_fd_pr__cap_mim_m3_1  W=12.9 L=12.9
xcs1n_2  tn   bn   sky130_fd_pr__cap_mim_m3_1  W=12.9 L=12.9
xcs1n_3  tn   bn   sky130_fd_pr__cap_mim_m3_1  W=12.9 L=12.9

* integrating capacitors, 10 units a side
xci1p_1  vgp  x1p  sky130_fd_pr__cap_mim_m3_1  W=12.9 L=12.9
xci1p_2  vgp  x1p  sky130_fd_pr__cap_mim_m3_1  W=12.9 L=12.9
xci1p_3  vgp  x1p  sky130_fd_pr__cap_mim_m3_1  W=12.9 L=12.9
xci1p_4  vgp  x1p  sky130_fd_pr__cap_mim_m3_1  W=12.9 L=12.9
xci1p_5  vgp  x1p  sky130_fd_pr__cap_mim_m3_1  W=12.9 L=12.9
xci1p_6  vgp  x1p  sky130_fd_pr__cap_mim_m3_1  W=12.9 L=12.9
xci1p_7  vgp  x1p  sky130_fd_pr__cap_mim_m3_1  W=12.9 L=12.9
xci1p_8  vgp  x1p  sky130_fd_pr__cap_mim_m3_1  W=12.9 L=12.9
xci1p_9  vgp  x1p  sky130_fd_pr__cap_mim_m3_1  W=12.9 L=12.9
xci1p_10 vgp  x1p  sky130_fd_pr__cap_mim_m3_1  W=12.9 L=12.9
xci1n_1  vgn  x1n  sky130_fd_pr__cap_mim_m3_1  W=12.9 L=12.9
xci1n_2  vgn  x1n  sky130_fd_pr__cap_mim_m3_1  W=12.9 L=12.9
xci1n_3  vgn  x1n  sky130_fd_pr__cap_mim_m3_1  W=12.9 L=12.9
xci1n_4  vgn  x1n  sky130_fd_pr__cap_mim_m3_1  W=12.9 L=12.9
xci1n_5  vgn  x1n  sky130_fd_pr__cap_mim_m3_1  W=12.9 L=12.9
xci1n_6  vgn  x1n  sky130_fd_pr__cap_mim_m3_1  W=12.9 L=12.9
xci1n_7  vgn  x1n  sky130_fd_pr__cap_mim_m3_1  W=12.9 L=12.9
xci1n_8  vgn  x1n  sky130_fd_pr__cap_mim_m3_1  W=12.9 L=12.9
xci1n_9  vgn  x1n  sky130_fd_pr__cap_mim_m3_1  W=12.9 L=12.9
xci1n_10 vgn  x1n  sky130_fd_pr__cap_mim_m3_1  W=12.9 L=12.9

* input switches
xsip    bp    inp   p1d   p1db  vdd  vss  dsm_tgl
xsin    bn    inn   p1d   p1db  vdd  vss  dsm_tgl

* reference switches
xsrpp   bp    refp  dacp  dacpb vdd  vss  dsm_tg
xsrpn   bp    refn  dacn  dacnb vdd  vss  dsm_tg
xsrnn   bn    refn  dacp  dacpb vdd  vss  dsm_tg
xsrnp   bn    refp  dacn  dacnb vdd  vss  dsm_tg

* top-plate switches
* The top plates reset to refn rather than vss, which lifts ota1's virtual grounds
* to refn + 0.9 V - vdd/2 and keeps them above vss when the bottom plates step.
xstp1   tp    refn  p1    vss   dsm_swn
xstn1   tn    refn  p1    vss   dsm_swn
xstp2   tp    vgp   p2    vss   dsm_swn
xstn2   tn    vgn   p2    vss   dsm_swn

* reset
* The virtual grounds reset to refn, near their working level. The first-stage
* outputs are shorted as well, so the op-amp's offset times its first-stage gain
* cannot drive current through the output short.
xrsp    vgp   refn  rst   vss   dsm_swn
xrsn    vgn   refn  rst   vss   dsm_swn
xrso    x1p   x1n   rst   rstb  vdd  vss  dsm_tgl
xrs1    trimp trimn rst   vss   dsm_swn

* DAC select and reset inverter
xsel    p2d bit bitb rst dacp dacpb dacn dacnb rstb vdd vss  dsm_dacsel

* op-amp
xota    vgp vgn x1p x1n trimp trimn vcm v1cm pb p1 p1b p2 p2b vdd vss  dsm_ota1

.ends
