v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dsm_summer -- passive 1:2:1 summer at the quantizer} -220 -360 0 0 0.6 0.6 {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -60 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 -20 0 0 {name=p3 lab=x1p}
C {ipin.sym} -200 20 0 0 {name=p4 lab=x1n}
C {ipin.sym} -200 60 0 0 {name=p5 lab=x2p}
C {ipin.sym} -200 100 0 0 {name=p6 lab=x2n}
C {ipin.sym} -200 140 0 0 {name=p7 lab=refn}
C {opin.sym} 1800 -100 0 0 {name=p8 lab=sump}
C {opin.sym} 1800 -60 0 0 {name=p9 lab=sumn}
C {ipin.sym} -200 180 0 0 {name=p10 lab=p1d}
C {ipin.sym} -200 220 0 0 {name=p11 lab=p1db}
C {ipin.sym} -200 260 0 0 {name=p12 lab=p2}
C {ipin.sym} -200 300 0 0 {name=p13 lab=p2b}
C {ipin.sym} -200 340 0 0 {name=p14 lab=p2d}
C {ipin.sym} -200 380 0 0 {name=p15 lab=p2db}
C {iopin.sym} 1800 -20 0 0 {name=p16 lab=vdd}
C {iopin.sym} 1800 20 0 0 {name=p17 lab=vss}

T {sampling switches, P side} 0 -240 0 0 0.4 0.4 {}
T {bottom-plate reset to refn} 560 -240 0 0 0.4 0.4 {}
T {capacitors, P side} 900 -240 0 0 0.4 0.4 {}
T {top-plate reset to refn} 1300 -240 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8.sym} 200 0 2 0 {name=MSU2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MSU1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 1 {name=MRB1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -80 0 0 {name=CUP model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
N 180 -30 180 -50 {lab=bup}
N 440 -30 440 -50 {lab=bup}
N 700 -30 700 -50 {lab=bup}
N 180 -50 440 -50 {lab=bup}
N 440 -50 700 -50 {lab=bup}
N 700 -50 820 -50 {lab=bup}
N 820 -50 960 -50 {lab=bup}
C {lab_wire.sym} 820 -50 0 0 {name=l1 sig_type=std_logic lab=bup}
N 180 30 180 50 {lab=inp}
N 440 30 440 50 {lab=inp}
N 180 50 440 50 {lab=inp}
N 100 50 180 50 {lab=inp}
C {lab_pin.sym} 100 50 0 0 {name=l2 sig_type=std_logic lab=inp}
N 60 0 180 0 {lab=vdd}
C {lab_pin.sym} 60 0 0 0 {name=l3 sig_type=std_logic lab=vdd}
N 440 0 580 0 {lab=vss}
N 580 0 700 0 {lab=vss}
C {lab_wire.sym} 580 0 0 0 {name=l4 sig_type=std_logic lab=vss}
N 220 0 240 0 {lab=p1db}
C {lab_pin.sym} 240 0 0 1 {name=l5 sig_type=std_logic lab=p1db}
N 380 0 400 0 {lab=p1d}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=p1d}
N 740 0 760 0 {lab=p2d}
C {lab_pin.sym} 760 0 0 1 {name=l7 sig_type=std_logic lab=p2d}
N 700 30 700 50 {lab=refn}
C {lab_pin.sym} 700 50 0 1 {name=l8 sig_type=std_logic lab=refn}
N 960 -110 960 -130 {lab=sump}
N 960 -130 1260 -130 {lab=sump}
T {twice the NMOS width for hole mobility} 180 62 0 1 0.2 0.2 {}
T {50 fF tracks a slow input, kohms will do} 440 62 0 0 0.2 0.2 {}
T {as MRT1} 707 62 0 0 0.2 0.2 {}
T {u weight 1, 50 fF unit} 970 -40 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 200 240 2 0 {name=MSA2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 240 0 0 {name=MSA1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 240 0 1 {name=MRB2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 160 0 0 {name=CX1P1 model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 160 0 0 {name=CX1P2 model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
N 180 210 180 190 {lab=bx1p}
N 440 210 440 190 {lab=bx1p}
N 700 210 700 190 {lab=bx1p}
N 180 190 440 190 {lab=bx1p}
N 440 190 700 190 {lab=bx1p}
N 700 190 820 190 {lab=bx1p}
N 820 190 960 190 {lab=bx1p}
N 960 190 1140 190 {lab=bx1p}
C {lab_wire.sym} 820 190 0 0 {name=l9 sig_type=std_logic lab=bx1p}
N 180 270 180 290 {lab=x1p}
N 440 270 440 290 {lab=x1p}
N 180 290 440 290 {lab=x1p}
N 100 290 180 290 {lab=x1p}
C {lab_pin.sym} 100 290 0 0 {name=l10 sig_type=std_logic lab=x1p}
N 60 240 180 240 {lab=vdd}
C {lab_pin.sym} 60 240 0 0 {name=l11 sig_type=std_logic lab=vdd}
N 440 240 580 240 {lab=vss}
N 580 240 700 240 {lab=vss}
C {lab_wire.sym} 580 240 0 0 {name=l12 sig_type=std_logic lab=vss}
N 220 240 240 240 {lab=p1db}
C {lab_pin.sym} 240 240 0 1 {name=l13 sig_type=std_logic lab=p1db}
N 380 240 400 240 {lab=p1d}
C {lab_pin.sym} 380 240 0 0 {name=l14 sig_type=std_logic lab=p1d}
N 740 240 760 240 {lab=p2d}
C {lab_pin.sym} 760 240 0 1 {name=l15 sig_type=std_logic lab=p2d}
N 700 270 700 290 {lab=refn}
C {lab_pin.sym} 700 290 0 1 {name=l16 sig_type=std_logic lab=refn}
N 960 130 960 110 {lab=sump}
N 1140 130 1140 110 {lab=sump}
N 960 110 1140 110 {lab=sump}
N 1140 110 1260 110 {lab=sump}
T {twice the NMOS width for hole mobility} 180 302 0 1 0.2 0.2 {}
T {twice the u switch for the double cap} 440 302 0 0 0.2 0.2 {}
T {as MRT1} 707 302 0 0 0.2 0.2 {}
T {x1 weight 2, first unit} 970 200 0 0 0.2 0.2 {}
T {second unit} 1150 200 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 200 560 2 0 {name=MSB2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 560 0 0 {name=MSB1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 560 0 1 {name=MRB3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 480 0 0 {name=CX2P model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
N 180 530 180 510 {lab=bx2p}
N 440 530 440 510 {lab=bx2p}
N 700 530 700 510 {lab=bx2p}
N 180 510 440 510 {lab=bx2p}
N 440 510 700 510 {lab=bx2p}
N 700 510 820 510 {lab=bx2p}
N 820 510 960 510 {lab=bx2p}
C {lab_wire.sym} 820 510 0 0 {name=l17 sig_type=std_logic lab=bx2p}
N 180 590 180 610 {lab=x2p}
N 440 590 440 610 {lab=x2p}
N 180 610 440 610 {lab=x2p}
N 100 610 180 610 {lab=x2p}
C {lab_pin.sym} 100 610 0 0 {name=l18 sig_type=std_logic lab=x2p}
N 60 560 180 560 {lab=vdd}
C {lab_pin.sym} 60 560 0 0 {name=l19 sig_type=std_logic lab=vdd}
N 440 560 580 560 {lab=vss}
N 580 560 700 560 {lab=vss}
C {lab_wire.sym} 580 560 0 0 {name=l20 sig_type=std_logic lab=vss}
N 220 560 240 560 {lab=p1db}
C {lab_pin.sym} 240 560 0 1 {name=l21 sig_type=std_logic lab=p1db}
N 380 560 400 560 {lab=p1d}
C {lab_pin.sym} 380 560 0 0 {name=l22 sig_type=std_logic lab=p1d}
N 740 560 760 560 {lab=p2d}
C {lab_pin.sym} 760 560 0 1 {name=l23 sig_type=std_logic lab=p2d}
N 700 590 700 610 {lab=refn}
C {lab_pin.sym} 700 610 0 1 {name=l24 sig_type=std_logic lab=refn}
N 960 450 960 430 {lab=sump}
N 960 430 1260 430 {lab=sump}
T {twice the NMOS width for hole mobility} 180 622 0 1 0.2 0.2 {}
T {as the u switch} 440 622 0 0 0.2 0.2 {}
T {as MRT1} 707 622 0 0 0.2 0.2 {}
T {x2 weight 1} 970 520 0 0 0.2 0.2 {}

N 1260 -130 1260 110 {lab=sump}
N 1260 110 1260 430 {lab=sump}
N 1260 -130 1380 -130 {lab=sump}
N 1380 -130 1540 -130 {lab=sump}
C {lab_pin.sym} 1540 -130 0 1 {name=l25 sig_type=std_logic lab=sump}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -80 0 0 {name=MRT1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1380 -110 1380 -130 {lab=sump}
N 1340 -80 1320 -80 {lab=p2}
C {lab_pin.sym} 1320 -80 0 0 {name=l26 sig_type=std_logic lab=p2}
N 1380 -50 1380 -30 {lab=refn}
C {lab_pin.sym} 1380 -30 0 0 {name=l27 sig_type=std_logic lab=refn}
N 1380 -80 1500 -80 {lab=vss}
C {lab_pin.sym} 1500 -80 0 1 {name=l28 sig_type=std_logic lab=vss}
T {refn is 0.4 V, an NMOS alone is enough} 1390 -46 0 0 0.2 0.2 {}

T {sampling switches, N side} 0 660 0 0 0.4 0.4 {}
T {capacitors, N side} 900 660 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8.sym} 200 900 2 0 {name=MSU4 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 900 0 0 {name=MSU3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 900 0 1 {name=MRB4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 820 0 0 {name=CUN model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
N 180 870 180 850 {lab=bun}
N 440 870 440 850 {lab=bun}
N 700 870 700 850 {lab=bun}
N 180 850 440 850 {lab=bun}
N 440 850 700 850 {lab=bun}
N 700 850 820 850 {lab=bun}
N 820 850 960 850 {lab=bun}
C {lab_wire.sym} 820 850 0 0 {name=l29 sig_type=std_logic lab=bun}
N 180 930 180 950 {lab=inn}
N 440 930 440 950 {lab=inn}
N 180 950 440 950 {lab=inn}
N 100 950 180 950 {lab=inn}
C {lab_pin.sym} 100 950 0 0 {name=l30 sig_type=std_logic lab=inn}
N 60 900 180 900 {lab=vdd}
C {lab_pin.sym} 60 900 0 0 {name=l31 sig_type=std_logic lab=vdd}
N 440 900 580 900 {lab=vss}
N 580 900 700 900 {lab=vss}
C {lab_wire.sym} 580 900 0 0 {name=l32 sig_type=std_logic lab=vss}
N 220 900 240 900 {lab=p1db}
C {lab_pin.sym} 240 900 0 1 {name=l33 sig_type=std_logic lab=p1db}
N 380 900 400 900 {lab=p1d}
C {lab_pin.sym} 380 900 0 0 {name=l34 sig_type=std_logic lab=p1d}
N 740 900 760 900 {lab=p2d}
C {lab_pin.sym} 760 900 0 1 {name=l35 sig_type=std_logic lab=p2d}
N 700 930 700 950 {lab=refn}
C {lab_pin.sym} 700 950 0 1 {name=l36 sig_type=std_logic lab=refn}
N 960 790 960 770 {lab=sumn}
N 960 770 1260 770 {lab=sumn}
T {as MSU2} 180 962 0 1 0.2 0.2 {}
T {as MSU1} 440 962 0 0 0.2 0.2 {}
T {as MRT1} 707 962 0 0 0.2 0.2 {}
T {u weight 1, 50 fF unit} 970 860 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 200 1140 2 0 {name=MSA4 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 1140 0 0 {name=MSA3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 1140 0 1 {name=MRB5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1060 0 0 {name=CX1N1 model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 1060 0 0 {name=CX1N2 model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
N 180 1110 180 1090 {lab=bx1n}
N 440 1110 440 1090 {lab=bx1n}
N 700 1110 700 1090 {lab=bx1n}
N 180 1090 440 1090 {lab=bx1n}
N 440 1090 700 1090 {lab=bx1n}
N 700 1090 820 1090 {lab=bx1n}
N 820 1090 960 1090 {lab=bx1n}
N 960 1090 1140 1090 {lab=bx1n}
C {lab_wire.sym} 820 1090 0 0 {name=l37 sig_type=std_logic lab=bx1n}
N 180 1170 180 1190 {lab=x1n}
N 440 1170 440 1190 {lab=x1n}
N 180 1190 440 1190 {lab=x1n}
N 100 1190 180 1190 {lab=x1n}
C {lab_pin.sym} 100 1190 0 0 {name=l38 sig_type=std_logic lab=x1n}
N 60 1140 180 1140 {lab=vdd}
C {lab_pin.sym} 60 1140 0 0 {name=l39 sig_type=std_logic lab=vdd}
N 440 1140 580 1140 {lab=vss}
N 580 1140 700 1140 {lab=vss}
C {lab_wire.sym} 580 1140 0 0 {name=l40 sig_type=std_logic lab=vss}
N 220 1140 240 1140 {lab=p1db}
C {lab_pin.sym} 240 1140 0 1 {name=l41 sig_type=std_logic lab=p1db}
N 380 1140 400 1140 {lab=p1d}
C {lab_pin.sym} 380 1140 0 0 {name=l42 sig_type=std_logic lab=p1d}
N 740 1140 760 1140 {lab=p2d}
C {lab_pin.sym} 760 1140 0 1 {name=l43 sig_type=std_logic lab=p2d}
N 700 1170 700 1190 {lab=refn}
C {lab_pin.sym} 700 1190 0 1 {name=l44 sig_type=std_logic lab=refn}
N 960 1030 960 1010 {lab=sumn}
N 1140 1030 1140 1010 {lab=sumn}
N 960 1010 1140 1010 {lab=sumn}
N 1140 1010 1260 1010 {lab=sumn}
T {as MSA2} 180 1202 0 1 0.2 0.2 {}
T {as MSA1} 440 1202 0 0 0.2 0.2 {}
T {as MRT1} 707 1202 0 0 0.2 0.2 {}
T {x1 weight 2, first unit} 970 1100 0 0 0.2 0.2 {}
T {second unit} 1150 1100 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 200 1460 2 0 {name=MSB4 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 1460 0 0 {name=MSB3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 1460 0 1 {name=MRB6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1380 0 0 {name=CX2N model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
N 180 1430 180 1410 {lab=bx2n}
N 440 1430 440 1410 {lab=bx2n}
N 700 1430 700 1410 {lab=bx2n}
N 180 1410 440 1410 {lab=bx2n}
N 440 1410 700 1410 {lab=bx2n}
N 700 1410 820 1410 {lab=bx2n}
N 820 1410 960 1410 {lab=bx2n}
C {lab_wire.sym} 820 1410 0 0 {name=l45 sig_type=std_logic lab=bx2n}
N 180 1490 180 1510 {lab=x2n}
N 440 1490 440 1510 {lab=x2n}
N 180 1510 440 1510 {lab=x2n}
N 100 1510 180 1510 {lab=x2n}
C {lab_pin.sym} 100 1510 0 0 {name=l46 sig_type=std_logic lab=x2n}
N 60 1460 180 1460 {lab=vdd}
C {lab_pin.sym} 60 1460 0 0 {name=l47 sig_type=std_logic lab=vdd}
N 440 1460 580 1460 {lab=vss}
N 580 1460 700 1460 {lab=vss}
C {lab_wire.sym} 580 1460 0 0 {name=l48 sig_type=std_logic lab=vss}
N 220 1460 240 1460 {lab=p1db}
C {lab_pin.sym} 240 1460 0 1 {name=l49 sig_type=std_logic lab=p1db}
N 380 1460 400 1460 {lab=p1d}
C {lab_pin.sym} 380 1460 0 0 {name=l50 sig_type=std_logic lab=p1d}
N 740 1460 760 1460 {lab=p2d}
C {lab_pin.sym} 760 1460 0 1 {name=l51 sig_type=std_logic lab=p2d}
N 700 1490 700 1510 {lab=refn}
C {lab_pin.sym} 700 1510 0 1 {name=l52 sig_type=std_logic lab=refn}
N 960 1350 960 1330 {lab=sumn}
N 960 1330 1260 1330 {lab=sumn}
T {as MSB2} 180 1522 0 1 0.2 0.2 {}
T {as MSB1} 440 1522 0 0 0.2 0.2 {}
T {as MRT1} 707 1522 0 0 0.2 0.2 {}
T {x2 weight 1} 970 1420 0 0 0.2 0.2 {}

N 1260 770 1260 1010 {lab=sumn}
N 1260 1010 1260 1330 {lab=sumn}
N 1260 770 1380 770 {lab=sumn}
N 1380 770 1540 770 {lab=sumn}
C {lab_pin.sym} 1540 770 0 1 {name=l53 sig_type=std_logic lab=sumn}
C {sky130_fd_pr/nfet_01v8.sym} 1360 820 0 0 {name=MRT2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1380 790 1380 770 {lab=sumn}
N 1340 820 1320 820 {lab=p2}
C {lab_pin.sym} 1320 820 0 0 {name=l54 sig_type=std_logic lab=p2}
N 1380 850 1380 870 {lab=refn}
C {lab_pin.sym} 1380 870 0 0 {name=l55 sig_type=std_logic lab=refn}
N 1380 820 1500 820 {lab=vss}
C {lab_pin.sym} 1500 820 0 1 {name=l56 sig_type=std_logic lab=vss}
T {as MRT1} 1390 854 0 0 0.2 0.2 {}
