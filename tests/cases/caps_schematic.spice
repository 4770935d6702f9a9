** schematic summer with continuation lines and multipliers
.subckt dsm_summer inp x1p x2p refn sump p1d p1db
+ vdd vss
*.PININFO inp:I x1p:I
XCUP sump bup sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1 m=1
XCX1P sump bx1p sky130_fd_pr__cap_mim_m3_1
+ W = 4.9 L = 4.9 MF=1 m=2
XCX2P sump bx2p sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1 m=1  $ x2 unit
XMSU1 bup p1d inp vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends

.subckt dsm_other a b
XC1 a b sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends
