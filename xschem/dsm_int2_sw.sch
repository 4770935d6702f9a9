v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dsm_int2_sw -- switches and reset of the second integrator} -220 -340 0 0 0.6 0.6 {}
C {iopin.sym} 2900 -100 0 0 {name=p1 lab=tpp}
C {iopin.sym} 2900 -60 0 0 {name=p2 lab=tpn}
C {iopin.sym} 2900 -20 0 0 {name=p3 lab=bpp}
C {iopin.sym} 2900 20 0 0 {name=p4 lab=bpn}
C {iopin.sym} 2900 60 0 0 {name=p5 lab=vgp}
C {iopin.sym} 2900 100 0 0 {name=p6 lab=vgn}
C {ipin.sym} -200 -100 0 0 {name=p7 lab=x1p}
C {ipin.sym} -200 -60 0 0 {name=p8 lab=x1n}
C {iopin.sym} 2900 140 0 0 {name=p9 lab=x2p}
C {iopin.sym} 2900 180 0 0 {name=p10 lab=x2n}
C {ipin.sym} -200 -20 0 0 {name=p11 lab=vcm}
C {ipin.sym} -200 20 0 0 {name=p12 lab=rst}
C {ipin.sym} -200 60 0 0 {name=p13 lab=p1}
C {ipin.sym} -200 100 0 0 {name=p14 lab=p2}
C {ipin.sym} -200 140 0 0 {name=p15 lab=p1d}
C {ipin.sym} -200 180 0 0 {name=p16 lab=p1db}
C {ipin.sym} -200 220 0 0 {name=p17 lab=p2d}
C {ipin.sym} -200 260 0 0 {name=p18 lab=p2db}
C {iopin.sym} 2900 220 0 0 {name=p19 lab=vdd}
C {iopin.sym} 2900 260 0 0 {name=p20 lab=vss}

T {bottom-plate switches} 0 -220 0 0 0.4 0.4 {}
T {In p2d both bottom plates go to vcm, which restores the virtual-ground common mode to vss every cycle.} 0 -170 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 200 0 2 0 {name=MSP3P W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MSP3N W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 1 {name=MSP4N W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 940 0 2 1 {name=MSP4P W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 180 -30 180 -50 {lab=bpp}
N 440 -30 440 -50 {lab=bpp}
N 700 -30 700 -50 {lab=bpp}
N 960 -30 960 -50 {lab=bpp}
N 180 -50 440 -50 {lab=bpp}
N 440 -50 700 -50 {lab=bpp}
N 700 -50 960 -50 {lab=bpp}
N 960 -50 1040 -50 {lab=bpp}
C {lab_pin.sym} 1040 -50 0 1 {name=l1 sig_type=std_logic lab=bpp}
N 180 30 180 50 {lab=x1p}
N 440 30 440 50 {lab=x1p}
N 180 50 440 50 {lab=x1p}
N 100 50 180 50 {lab=x1p}
C {lab_pin.sym} 100 50 0 0 {name=l2 sig_type=std_logic lab=x1p}
N 700 30 700 50 {lab=vcm}
N 960 30 960 50 {lab=vcm}
N 700 50 960 50 {lab=vcm}
N 960 50 1040 50 {lab=vcm}
C {lab_pin.sym} 1040 50 0 1 {name=l3 sig_type=std_logic lab=vcm}
N 60 0 180 0 {lab=vdd}
C {lab_pin.sym} 60 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
N 440 0 580 0 {lab=vss}
N 580 0 700 0 {lab=vss}
C {lab_wire.sym} 580 0 0 0 {name=l5 sig_type=std_logic lab=vss}
N 960 0 1080 0 {lab=vdd}
C {lab_pin.sym} 1080 0 0 1 {name=l6 sig_type=std_logic lab=vdd}
N 220 0 240 0 {lab=p1db}
C {lab_pin.sym} 240 0 0 1 {name=l7 sig_type=std_logic lab=p1db}
N 380 0 400 0 {lab=p1d}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=p1d}
N 740 0 760 0 {lab=p2d}
C {lab_pin.sym} 760 0 0 1 {name=l9 sig_type=std_logic lab=p2d}
N 900 0 920 0 {lab=p2db}
C {lab_pin.sym} 900 0 0 0 {name=l10 sig_type=std_logic lab=p2db}
T {twice the NMOS width for hole mobility} 180 62 0 1 0.2 0.2 {}
T {x1 swings around 0.9 V, full TG} 440 62 0 0 0.2 0.2 {}
T {vcm is mid-rail} 700 62 0 1 0.2 0.2 {}
T {twice the NMOS width} 960 62 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 200 240 2 0 {name=MSN3P W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 240 0 0 {name=MSN3N W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 240 0 1 {name=MSN4N W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 940 240 2 1 {name=MSN4P W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 180 210 180 190 {lab=bpn}
N 440 210 440 190 {lab=bpn}
N 700 210 700 190 {lab=bpn}
N 960 210 960 190 {lab=bpn}
N 180 190 440 190 {lab=bpn}
N 440 190 700 190 {lab=bpn}
N 700 190 960 190 {lab=bpn}
N 960 190 1040 190 {lab=bpn}
C {lab_pin.sym} 1040 190 0 1 {name=l11 sig_type=std_logic lab=bpn}
N 180 270 180 290 {lab=x1n}
N 440 270 440 290 {lab=x1n}
N 180 290 440 290 {lab=x1n}
N 100 290 180 290 {lab=x1n}
C {lab_pin.sym} 100 290 0 0 {name=l12 sig_type=std_logic lab=x1n}
N 700 270 700 290 {lab=vcm}
N 960 270 960 290 {lab=vcm}
N 700 290 960 290 {lab=vcm}
N 960 290 1040 290 {lab=vcm}
C {lab_pin.sym} 1040 290 0 1 {name=l13 sig_type=std_logic lab=vcm}
N 60 240 180 240 {lab=vdd}
C {lab_pin.sym} 60 240 0 0 {name=l14 sig_type=std_logic lab=vdd}
N 440 240 580 240 {lab=vss}
N 580 240 700 240 {lab=vss}
C {lab_wire.sym} 580 240 0 0 {name=l15 sig_type=std_logic lab=vss}
N 960 240 1080 240 {lab=vdd}
C {lab_pin.sym} 1080 240 0 1 {name=l16 sig_type=std_logic lab=vdd}
N 220 240 240 240 {lab=p1db}
C {lab_pin.sym} 240 240 0 1 {name=l17 sig_type=std_logic lab=p1db}
N 380 240 400 240 {lab=p1d}
C {lab_pin.sym} 380 240 0 0 {name=l18 sig_type=std_logic lab=p1d}
N 740 240 760 240 {lab=p2d}
C {lab_pin.sym} 760 240 0 1 {name=l19 sig_type=std_logic lab=p2d}
N 900 240 920 240 {lab=p2db}
C {lab_pin.sym} 900 240 0 0 {name=l20 sig_type=std_logic lab=p2db}
T {matches MSP3P} 180 302 0 1 0.2 0.2 {}
T {matches MSP3N} 440 302 0 0 0.2 0.2 {}
T {matches MSP4N} 700 302 0 1 0.2 0.2 {}
T {matches MSP4P} 960 302 0 0 0.2 0.2 {}

T {top-plate switches} 1260 -220 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MSP1 W=1 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 0 0 1 {name=MSP2 W=1 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1420 -30 1420 -50 {lab=tpp}
N 1620 -30 1620 -50 {lab=tpp}
N 1420 -50 1620 -50 {lab=tpp}
N 1340 -50 1420 -50 {lab=tpp}
C {lab_pin.sym} 1340 -50 0 0 {name=l21 sig_type=std_logic lab=tpp}
N 1420 0 1420 30 {lab=vss}
N 1420 30 1420 50 {lab=vss}
C {lab_pin.sym} 1420 50 0 0 {name=l22 sig_type=std_logic lab=vss}
N 1420 0 1620 0 {lab=vss}
N 1620 30 1620 50 {lab=vgp}
N 1620 50 1700 50 {lab=vgp}
C {lab_pin.sym} 1700 50 0 1 {name=l23 sig_type=std_logic lab=vgp}
N 1360 0 1380 0 {lab=p1}
C {lab_pin.sym} 1360 0 0 0 {name=l24 sig_type=std_logic lab=p1}
N 1660 0 1680 0 {lab=p2}
C {lab_pin.sym} 1680 0 0 1 {name=l25 sig_type=std_logic lab=p2}
T {350 fF settles in ns} 1400 62 0 1 0.2 0.2 {}
T {long L leaks less below vss} 1400 74 0 1 0.2 0.2 {}
T {virtual ground sits near vss} 1620 62 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1400 240 0 0 {name=MSN1 W=1 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 240 0 1 {name=MSN2 W=1 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1420 210 1420 190 {lab=tpn}
N 1620 210 1620 190 {lab=tpn}
N 1420 190 1620 190 {lab=tpn}
N 1340 190 1420 190 {lab=tpn}
C {lab_pin.sym} 1340 190 0 0 {name=l26 sig_type=std_logic lab=tpn}
N 1420 240 1420 270 {lab=vss}
N 1420 270 1420 290 {lab=vss}
C {lab_pin.sym} 1420 290 0 0 {name=l27 sig_type=std_logic lab=vss}
N 1420 240 1620 240 {lab=vss}
N 1620 270 1620 290 {lab=vgn}
N 1620 290 1700 290 {lab=vgn}
C {lab_pin.sym} 1700 290 0 1 {name=l28 sig_type=std_logic lab=vgn}
N 1360 240 1380 240 {lab=p1}
C {lab_pin.sym} 1360 240 0 0 {name=l29 sig_type=std_logic lab=p1}
N 1660 240 1680 240 {lab=p2}
C {lab_pin.sym} 1680 240 0 1 {name=l30 sig_type=std_logic lab=p2}
T {matches MSP1} 1400 302 0 1 0.2 0.2 {}
T {matches MSP2} 1620 302 0 0 0.2 0.2 {}

T {reset} 1900 -220 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -60 0 0 {name=MIP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2020 60 0 0 {name=MIN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2040 -60 2040 -90 {lab=vdd}
N 2040 -90 2040 -110 {lab=vdd}
C {lab_pin.sym} 2040 -110 0 0 {name=l31 sig_type=std_logic lab=vdd}
N 2040 60 2040 90 {lab=vss}
N 2040 90 2040 110 {lab=vss}
C {lab_pin.sym} 2040 110 0 0 {name=l32 sig_type=std_logic lab=vss}
N 2040 -30 2040 0 {lab=rstb}
N 2040 0 2040 30 {lab=rstb}
N 2000 -60 1980 -60 {lab=rst}
N 2000 60 1980 60 {lab=rst}
N 1980 -60 1980 0 {lab=rst}
N 1980 0 1980 60 {lab=rst}
N 1920 0 1980 0 {lab=rst}
C {lab_pin.sym} 1920 0 0 0 {name=l33 sig_type=std_logic lab=rst}
N 2040 0 2200 0 {lab=rstb}
N 2200 0 2300 0 {lab=rstb}
C {lab_wire.sym} 2200 0 0 0 {name=l34 sig_type=std_logic lab=rstb}
T {twice the NMOS width for hole mobility} 2050 -28 0 0 0.2 0.2 {}
T {drives four switch gates} 2050 88 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2320 0 2 1 {name=MR1P W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=MR1N W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2340 0 2460 0 {lab=vdd}
C {lab_pin.sym} 2460 0 0 1 {name=l35 sig_type=std_logic lab=vdd}
N 2560 0 2580 0 {lab=rst}
C {lab_pin.sym} 2560 0 0 0 {name=l36 sig_type=std_logic lab=rst}
N 2620 0 2740 0 {lab=vss}
C {lab_pin.sym} 2740 0 0 1 {name=l37 sig_type=std_logic lab=vss}
N 2340 -30 2340 -50 {lab=x2p}
N 2620 -30 2620 -50 {lab=x2p}
N 2340 -50 2620 -50 {lab=x2p}
N 2620 -50 2700 -50 {lab=x2p}
C {lab_pin.sym} 2700 -50 0 1 {name=l38 sig_type=std_logic lab=x2p}
N 2340 30 2340 50 {lab=x2n}
N 2620 30 2620 50 {lab=x2n}
N 2340 50 2620 50 {lab=x2n}
N 2620 50 2700 50 {lab=x2n}
C {lab_pin.sym} 2700 50 0 1 {name=l39 sig_type=std_logic lab=x2n}
T {outputs sit near 0.9 V} 2340 62 0 0 0.2 0.2 {}
T {shorts the outputs, clears x2} 2620 62 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2320 240 0 0 {name=MR2 W=1 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 240 0 0 {name=MR3 W=1 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2340 210 2340 190 {lab=vgp}
C {lab_pin.sym} 2340 190 0 0 {name=l40 sig_type=std_logic lab=vgp}
N 2340 240 2340 270 {lab=vss}
N 2340 270 2340 290 {lab=vss}
C {lab_pin.sym} 2340 290 0 0 {name=l41 sig_type=std_logic lab=vss}
N 2300 240 2280 240 {lab=rst}
C {lab_pin.sym} 2280 240 0 0 {name=l42 sig_type=std_logic lab=rst}
N 2620 210 2620 190 {lab=vgn}
C {lab_pin.sym} 2620 190 0 0 {name=l43 sig_type=std_logic lab=vgn}
N 2620 240 2620 270 {lab=vss}
N 2620 270 2620 290 {lab=vss}
C {lab_pin.sym} 2620 290 0 0 {name=l44 sig_type=std_logic lab=vss}
N 2580 240 2560 240 {lab=rst}
C {lab_pin.sym} 2560 240 0 0 {name=l45 sig_type=std_logic lab=rst}
T {virtual grounds to vss in reset} 2350 267 0 0 0.2 0.2 {}
T {matches MR2} 2630 267 0 0 0.2 0.2 {}
