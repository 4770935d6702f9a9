v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dsm_clkgen -- two-phase non-overlapping clock generator} -760 -240 0 0 0.5 0.5 {}
T {input buffer} -700 230 0 0 0.4 0.4 {}
T {phase 1 nor} 120 -100 0 0 0.4 0.4 {}
T {phase 1 non-overlap delay} 620 -100 0 0 0.4 0.4 {}
T {phase 1 early drivers} 1760 -100 0 0 0.4 0.4 {}
T {phase 1 bottom-plate delay} 2260 -100 0 0 0.4 0.4 {}
T {phase 1 delayed drivers} 3460 -100 0 0 0.4 0.4 {}
T {phase 2 nor} 120 480 0 0 0.4 0.4 {}
T {phase 2 non-overlap delay} 620 480 0 0 0.4 0.4 {}
T {phase 2 early drivers} 1760 480 0 0 0.4 0.4 {}
T {phase 2 bottom-plate delay} 2260 480 0 0 0.4 0.4 {}
T {phase 2 delayed drivers} 3460 480 0 0 0.4 0.4 {}
C {devices/ipin.sym} -760 500 0 0 {name=p1 lab=clk}
C {devices/opin.sym} 4000 60 0 0 {name=p2 lab=p1}
C {devices/opin.sym} 4000 120 0 0 {name=p3 lab=p1b}
C {devices/opin.sym} 4000 260 0 0 {name=p4 lab=p1d}
C {devices/opin.sym} 4000 180 0 0 {name=p5 lab=p1db}
C {devices/opin.sym} 4000 660 0 0 {name=p6 lab=p2}
C {devices/opin.sym} 4000 720 0 0 {name=p7 lab=p2b}
C {devices/opin.sym} 4000 860 0 0 {name=p8 lab=p2d}
C {devices/opin.sym} 4000 780 0 0 {name=p9 lab=p2db}
C {devices/opin.sym} -60 1060 0 0 {name=p12 lab=qclk}
C {devices/iopin.sym} -760 300 0 1 {name=p10 lab=vdd}
C {devices/iopin.sym} -760 700 0 1 {name=p11 lab=vss}

N -760 300 -160 300 {lab=vdd}
N -760 700 -120 700 {lab=vss}
N -760 500 -580 500 {lab=clk}
N -580 380 -580 620 {lab=clk}
N -540 300 -540 350 {lab=vdd}
N -540 380 -440 380 {lab=vdd}
N -440 380 -440 300 {lab=vdd}
N -540 650 -540 700 {lab=vss}
N -540 620 -440 620 {lab=vss}
N -440 620 -440 700 {lab=vss}
N -540 410 -540 590 {lab=ckb}
N -540 560 -300 560 {lab=ckb}
C {devices/lab_wire.sym} -450 560 0 0 {name=l1 lab=ckb}
C {sky130_fd_pr/pfet_01v8.sym} -560 380 0 0 {name=MC1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {squares the 1 ns
input edge} -525 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -560 620 0 0 {name=MC2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pfet} -525 460 0 0 0.2 0.2 {}
N -400 560 -400 590 {lab=ckb}
N -400 650 -400 700 {lab=vss}
C {devices/capa.sym} -400 620 0 0 {name=CW1 m=1 value=3f}
T {estimated
wire load} -385 655 0 0 0.2 0.2 {}
N -300 380 -300 620 {lab=ckb}
N -260 300 -260 350 {lab=vdd}
N -260 380 -160 380 {lab=vdd}
N -160 380 -160 300 {lab=vdd}
N -260 650 -260 700 {lab=vss}
N -260 620 -160 620 {lab=vss}
N -160 620 -160 700 {lab=vss}
N -260 410 -260 590 {lab=ck}
N -260 500 -60 500 {lab=ck}
C {devices/lab_pin.sym} -60 500 0 1 {name=l2 lab=ck}
C {sky130_fd_pr/pfet_01v8.sym} -280 380 0 0 {name=MC3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives one
nor input} -245 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -280 620 0 0 {name=MC4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pfet} -245 460 0 0 0.2 0.2 {}
N -120 500 -120 530 {lab=ck}
N -120 590 -120 700 {lab=vss}
C {devices/capa.sym} -120 560 0 0 {name=CW2 m=1 value=3f}
T {estimated
wire load} -105 590 0 0 0.2 0.2 {}

N 60 0 3920 0 {lab=vdd}
C {devices/lab_pin.sym} 60 0 0 0 {name=l3 lab=vdd}
N 60 400 3920 400 {lab=vss}
C {devices/lab_pin.sym} 60 400 0 0 {name=l4 lab=vss}

N 220 0 220 50 {lab=vdd}
N 220 80 320 80 {lab=vdd}
N 220 180 320 180 {lab=vdd}
N 320 180 320 0 {lab=vdd}
N 220 110 220 150 {lab=x1}
C {devices/lab_wire.sym} 220 130 0 0 {name=l5 lab=x1}
N 220 210 220 290 {lab=n1}
N 220 260 480 260 {lab=n1}
N 480 200 480 260 {lab=n1}
N 480 200 660 200 {lab=n1}
N 480 260 480 290 {lab=n1}
C {devices/lab_wire.sym} 560 200 0 0 {name=l6 lab=n1}
N 220 350 220 400 {lab=vss}
N 480 350 480 400 {lab=vss}
N 220 320 320 320 {lab=vss}
N 320 320 320 400 {lab=vss}
N 480 320 580 320 {lab=vss}
N 580 320 580 400 {lab=vss}
N 140 80 180 80 {lab=ckb}
C {devices/lab_pin.sym} 140 80 0 0 {name=l7 lab=ckb}
N 180 180 180 320 {lab=p2d}
N 120 180 180 180 {lab=p2d}
C {devices/lab_pin.sym} 120 180 0 0 {name=l8 lab=p2d}
N 400 320 440 320 {lab=ckb}
C {devices/lab_pin.sym} 400 320 0 0 {name=l9 lab=ckb}
C {sky130_fd_pr/pfet_01v8.sym} 200 80 0 0 {name=MG11 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series pull-up, twice
the single-gate width} 340 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 180 0 0 {name=MG12 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {waits for p2d to fall} 340 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=MG14 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {only drives
the resistor} 240 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 320 0 0 {name=MG13 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {only drives
the resistor} 500 360 0 0 0.2 0.2 {}

N 640 230 640 400 {lab=vss}
N 660 260 880 260 {lab=r1}
C {devices/lab_wire.sym} 840 260 0 0 {name=l10 lab=r1}
N 760 260 760 290 {lab=r1}
N 760 350 760 400 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 660 230 0 0 {name=RA1 W=0.35 L=31 model=res_high_po spiceprefix=X mult=1}
T {32 kohm, with CA1 about
5 ns of non-overlap} 540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 320 0 0 {name=CA1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {0.2 pF} 790 360 0 0 0.2 0.2 {}
N 920 0 920 50 {lab=vdd}
N 920 80 1020 80 {lab=vdd}
N 1020 80 1020 0 {lab=vdd}
N 880 80 880 320 {lab=r1}
N 920 110 920 290 {lab=s1}
N 920 180 1180 180 {lab=s1}
C {devices/lab_wire.sym} 1140 180 0 0 {name=l11 lab=s1}
N 920 350 920 400 {lab=vss}
N 920 320 1020 320 {lab=vss}
N 1020 320 1020 400 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 80 0 0 {name=MA11 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small receiver on
the slow ramp} 935 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 320 0 0 {name=MA12 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small receiver on
the slow ramp} 935 210 0 0 0.2 0.2 {}
N 1060 180 1060 290 {lab=s1}
N 1060 350 1060 400 {lab=vss}
C {devices/capa.sym} 1060 320 0 0 {name=CW11 m=1 value=2f}
T {estimated
wire load} 1075 350 0 0 0.2 0.2 {}
N 1220 0 1220 50 {lab=vdd}
N 1220 80 1320 80 {lab=vdd}
N 1320 80 1320 0 {lab=vdd}
N 1180 80 1180 320 {lab=s1}
N 1220 110 1220 290 {lab=e1}
N 1220 260 1480 260 {lab=e1}
C {devices/lab_wire.sym} 1440 260 0 0 {name=l12 lab=e1}
N 1220 350 1220 400 {lab=vss}
N 1220 320 1320 320 {lab=vss}
N 1320 320 1320 400 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 80 0 0 {name=MA13 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives a driver and
the next stage} 1235 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=MA14 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pfet} 1235 200 0 0 0.2 0.2 {}
N 1360 260 1360 290 {lab=e1}
N 1360 350 1360 400 {lab=vss}
C {devices/capa.sym} 1360 320 0 0 {name=CW12 m=1 value=3f}
T {estimated
wire load} 1375 350 0 0 0.2 0.2 {}
N 1520 0 1520 50 {lab=vdd}
N 1520 80 1620 80 {lab=vdd}
N 1620 80 1620 0 {lab=vdd}
N 1480 80 1480 320 {lab=e1}
N 1520 110 1520 290 {lab=e1b}
N 1520 180 1780 180 {lab=e1b}
C {devices/lab_wire.sym} 1740 180 0 0 {name=l13 lab=e1b}
N 1520 350 1520 400 {lab=vss}
N 1520 320 1620 320 {lab=vss}
N 1620 320 1620 400 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 80 0 0 {name=MA15 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives a driver and
the delay resistor} 1535 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 320 0 0 {name=MA16 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pfet} 1535 210 0 0 0.2 0.2 {}
N 1660 180 1660 290 {lab=e1b}
N 1660 350 1660 400 {lab=vss}
C {devices/capa.sym} 1660 320 0 0 {name=CW13 m=1 value=3f}
T {estimated
wire load} 1675 350 0 0 0.2 0.2 {}

N 1820 0 1820 50 {lab=vdd}
N 1820 80 1920 80 {lab=vdd}
N 1920 80 1920 0 {lab=vdd}
N 1780 80 1780 320 {lab=e1b}
N 1820 110 1820 290 {lab=p1}
N 1820 260 1880 260 {lab=p1}
C {devices/lab_pin.sym} 1880 260 0 1 {name=l14 lab=p1}
N 1820 350 1820 400 {lab=vss}
N 1820 320 1920 320 {lab=vss}
N 1920 320 1920 400 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 80 0 0 {name=MD11 W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.3 pF in
about 0.3 ns} 1835 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 320 0 0 {name=MD12 W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pfet} 1835 200 0 0 0.2 0.2 {}
N 2120 0 2120 50 {lab=vdd}
N 2120 80 2220 80 {lab=vdd}
N 2220 80 2220 0 {lab=vdd}
N 2080 80 2080 320 {lab=e1}
N 2040 320 2080 320 {lab=e1}
C {devices/lab_pin.sym} 2040 320 0 0 {name=l15 lab=e1}
N 2120 110 2120 290 {lab=p1b}
N 2120 260 2180 260 {lab=p1b}
C {devices/lab_pin.sym} 2180 260 0 1 {name=l16 lab=p1b}
N 2120 350 2120 400 {lab=vss}
N 2120 320 2220 320 {lab=vss}
N 2220 320 2220 400 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 80 0 0 {name=MD13 W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches MD11} 2135 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 320 0 0 {name=MD14 W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches MD12} 2135 200 0 0 0.2 0.2 {}

N 2300 200 2360 200 {lab=e1b}
C {devices/lab_pin.sym} 2300 200 0 0 {name=l17 lab=e1b}
N 2340 230 2340 400 {lab=vss}
N 2360 260 2580 260 {lab=rd1}
C {devices/lab_wire.sym} 2540 260 0 0 {name=l18 lab=rd1}
N 2460 260 2460 290 {lab=rd1}
N 2460 350 2460 400 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2360 230 0 0 {name=RB1 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
T {20 kohm, with CB1
the 2 ns delay} 2280 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 320 0 0 {name=CB1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {0.1 pF} 2490 360 0 0 0.2 0.2 {}
N 2620 0 2620 50 {lab=vdd}
N 2620 80 2720 80 {lab=vdd}
N 2720 80 2720 0 {lab=vdd}
N 2580 80 2580 320 {lab=rd1}
N 2620 110 2620 290 {lab=sd1}
N 2620 180 2880 180 {lab=sd1}
C {devices/lab_wire.sym} 2840 180 0 0 {name=l19 lab=sd1}
N 2620 350 2620 400 {lab=vss}
N 2620 320 2720 320 {lab=vss}
N 2720 320 2720 400 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 80 0 0 {name=MB11 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small receiver on
the slow ramp} 2635 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 320 0 0 {name=MB12 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small receiver on
the slow ramp} 2635 210 0 0 0.2 0.2 {}
N 2760 180 2760 290 {lab=sd1}
N 2760 350 2760 400 {lab=vss}
C {devices/capa.sym} 2760 320 0 0 {name=CW14 m=1 value=2f}
T {estimated
wire load} 2775 350 0 0 0.2 0.2 {}
N 2920 0 2920 50 {lab=vdd}
N 2920 80 3020 80 {lab=vdd}
N 3020 80 3020 0 {lab=vdd}
N 2880 80 2880 320 {lab=sd1}
N 2920 110 2920 290 {lab=ed1}
N 2920 260 3180 260 {lab=ed1}
C {devices/lab_wire.sym} 3140 260 0 0 {name=l20 lab=ed1}
N 2920 350 2920 400 {lab=vss}
N 2920 320 3020 320 {lab=vss}
N 3020 320 3020 400 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 80 0 0 {name=MB13 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives a driver and
the next stage} 2935 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 320 0 0 {name=MB14 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pfet} 2935 200 0 0 0.2 0.2 {}
N 3060 260 3060 290 {lab=ed1}
N 3060 350 3060 400 {lab=vss}
C {devices/capa.sym} 3060 320 0 0 {name=CW15 m=1 value=3f}
T {estimated
wire load} 3075 350 0 0 0.2 0.2 {}
N 3220 0 3220 50 {lab=vdd}
N 3220 80 3320 80 {lab=vdd}
N 3320 80 3320 0 {lab=vdd}
N 3180 80 3180 320 {lab=ed1}
N 3220 110 3220 290 {lab=ed1b}
N 3220 180 3480 180 {lab=ed1b}
C {devices/lab_wire.sym} 3440 180 0 0 {name=l21 lab=ed1b}
N 3220 350 3220 400 {lab=vss}
N 3220 320 3320 320 {lab=vss}
N 3320 320 3320 400 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 80 0 0 {name=MB15 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the
second driver} 3235 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 320 0 0 {name=MB16 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pfet} 3235 210 0 0 0.2 0.2 {}
N 3360 180 3360 290 {lab=ed1b}
N 3360 350 3360 400 {lab=vss}
C {devices/capa.sym} 3360 320 0 0 {name=CW16 m=1 value=3f}
T {estimated
wire load} 3375 350 0 0 0.2 0.2 {}

N 3520 0 3520 50 {lab=vdd}
N 3520 80 3620 80 {lab=vdd}
N 3620 80 3620 0 {lab=vdd}
N 3480 80 3480 320 {lab=ed1b}
N 3520 110 3520 290 {lab=p1db}
N 3520 260 3580 260 {lab=p1db}
C {devices/lab_pin.sym} 3580 260 0 1 {name=l22 lab=p1db}
N 3520 350 3520 400 {lab=vss}
N 3520 320 3620 320 {lab=vss}
N 3620 320 3620 400 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 80 0 0 {name=MD17 W=16 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches MD15} 3535 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 320 0 0 {name=MD18 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches MD16} 3535 200 0 0 0.2 0.2 {}
N 3820 0 3820 50 {lab=vdd}
N 3820 80 3920 80 {lab=vdd}
N 3920 80 3920 0 {lab=vdd}
N 3780 80 3780 320 {lab=ed1}
N 3740 320 3780 320 {lab=ed1}
C {devices/lab_pin.sym} 3740 320 0 0 {name=l23 lab=ed1}
N 3820 110 3820 290 {lab=p1d}
N 3820 260 4000 260 {lab=p1d}
N 3820 350 3820 400 {lab=vss}
N 3820 320 3920 320 {lab=vss}
N 3920 320 3920 400 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3800 80 0 0 {name=MD15 W=16 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.5 pF in
about 0.3 ns} 3835 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 320 0 0 {name=MD16 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pfet} 3835 200 0 0 0.2 0.2 {}

N 60 600 3920 600 {lab=vdd}
C {devices/lab_pin.sym} 60 600 0 0 {name=l24 lab=vdd}
N 60 1000 3920 1000 {lab=vss}
C {devices/lab_pin.sym} 60 1000 0 0 {name=l25 lab=vss}

N 220 600 220 650 {lab=vdd}
N 220 680 320 680 {lab=vdd}
N 220 780 320 780 {lab=vdd}
N 320 780 320 600 {lab=vdd}
N 220 710 220 750 {lab=x2}
C {devices/lab_wire.sym} 220 730 0 0 {name=l26 lab=x2}
N 220 810 220 890 {lab=n2}
N 220 860 480 860 {lab=n2}
N 480 800 480 860 {lab=n2}
N 480 800 660 800 {lab=n2}
N 480 860 480 890 {lab=n2}
C {devices/lab_wire.sym} 560 800 0 0 {name=l27 lab=n2}
N 220 950 220 1000 {lab=vss}
N 480 950 480 1000 {lab=vss}
N 220 920 320 920 {lab=vss}
N 320 920 320 1000 {lab=vss}
N 480 920 580 920 {lab=vss}
N 580 920 580 1000 {lab=vss}
N 140 680 180 680 {lab=ck}
C {devices/lab_pin.sym} 140 680 0 0 {name=l28 lab=ck}
N 180 780 180 920 {lab=p1d}
N 120 780 180 780 {lab=p1d}
C {devices/lab_pin.sym} 120 780 0 0 {name=l29 lab=p1d}
N 400 920 440 920 {lab=ck}
C {devices/lab_pin.sym} 400 920 0 0 {name=l30 lab=ck}
C {sky130_fd_pr/pfet_01v8.sym} 200 680 0 0 {name=MG21 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series pull-up, twice
the single-gate width} 340 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 780 0 0 {name=MG22 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {waits for p1d to fall} 340 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 920 0 0 {name=MG24 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {only drives
the resistor} 240 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 920 0 0 {name=MG23 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {only drives
the resistor} 500 960 0 0 0.2 0.2 {}

N 640 830 640 1000 {lab=vss}
N 660 860 880 860 {lab=r2}
C {devices/lab_wire.sym} 840 860 0 0 {name=l31 lab=r2}
N 760 860 760 890 {lab=r2}
N 760 950 760 1000 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 660 830 0 0 {name=RA2 W=0.35 L=31 model=res_high_po spiceprefix=X mult=1}
T {32 kohm, with CA2 about
5 ns of non-overlap} 540 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 920 0 0 {name=CA2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {0.2 pF} 790 960 0 0 0.2 0.2 {}
N 920 600 920 650 {lab=vdd}
N 920 680 1020 680 {lab=vdd}
N 1020 680 1020 600 {lab=vdd}
N 880 680 880 920 {lab=r2}
N 920 710 920 890 {lab=s2}
N 920 780 1180 780 {lab=s2}
C {devices/lab_wire.sym} 1140 780 0 0 {name=l32 lab=s2}
N 920 950 920 1000 {lab=vss}
N 920 920 1020 920 {lab=vss}
N 1020 920 1020 1000 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 680 0 0 {name=MA21 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small receiver on
the slow ramp} 935 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 920 0 0 {name=MA22 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small receiver on
the slow ramp} 935 810 0 0 0.2 0.2 {}
N 1060 780 1060 890 {lab=s2}
N 1060 950 1060 1000 {lab=vss}
C {devices/capa.sym} 1060 920 0 0 {name=CW21 m=1 value=2f}
T {estimated
wire load} 1075 950 0 0 0.2 0.2 {}
N 1220 600 1220 650 {lab=vdd}
N 1220 680 1320 680 {lab=vdd}
N 1320 680 1320 600 {lab=vdd}
N 1180 680 1180 920 {lab=s2}
N 1220 710 1220 890 {lab=e2}
N 1220 860 1480 860 {lab=e2}
C {devices/lab_wire.sym} 1440 860 0 0 {name=l33 lab=e2}
N 1220 950 1220 1000 {lab=vss}
N 1220 920 1320 920 {lab=vss}
N 1320 920 1320 1000 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 680 0 0 {name=MA23 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives a driver and
the next stage} 1235 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 920 0 0 {name=MA24 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pfet} 1235 800 0 0 0.2 0.2 {}
N 1360 860 1360 890 {lab=e2}
N 1360 950 1360 1000 {lab=vss}
C {devices/capa.sym} 1360 920 0 0 {name=CW22 m=1 value=3f}
T {estimated
wire load} 1375 950 0 0 0.2 0.2 {}
N 1520 600 1520 650 {lab=vdd}
N 1520 680 1620 680 {lab=vdd}
N 1620 680 1620 600 {lab=vdd}
N 1480 680 1480 920 {lab=e2}
N 1520 710 1520 890 {lab=e2b}
N 1520 780 1780 780 {lab=e2b}
C {devices/lab_wire.sym} 1740 780 0 0 {name=l34 lab=e2b}
N 1520 950 1520 1000 {lab=vss}
N 1520 920 1620 920 {lab=vss}
N 1620 920 1620 1000 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 680 0 0 {name=MA25 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives a driver and
the delay resistor} 1535 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 920 0 0 {name=MA26 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pfet} 1535 810 0 0 0.2 0.2 {}
N 1660 780 1660 890 {lab=e2b}
N 1660 950 1660 1000 {lab=vss}
C {devices/capa.sym} 1660 920 0 0 {name=CW23 m=1 value=3f}
T {estimated
wire load} 1675 950 0 0 0.2 0.2 {}

N 1820 600 1820 650 {lab=vdd}
N 1820 680 1920 680 {lab=vdd}
N 1920 680 1920 600 {lab=vdd}
N 1780 680 1780 920 {lab=e2b}
N 1820 710 1820 890 {lab=p2}
N 1820 860 1880 860 {lab=p2}
C {devices/lab_pin.sym} 1880 860 0 1 {name=l35 lab=p2}
N 1820 950 1820 1000 {lab=vss}
N 1820 920 1920 920 {lab=vss}
N 1920 920 1920 1000 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 680 0 0 {name=MD21 W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.3 pF in
about 0.3 ns} 1835 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 920 0 0 {name=MD22 W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pfet} 1835 800 0 0 0.2 0.2 {}
N 2120 600 2120 650 {lab=vdd}
N 2120 680 2220 680 {lab=vdd}
N 2220 680 2220 600 {lab=vdd}
N 2080 680 2080 920 {lab=e2}
N 2040 920 2080 920 {lab=e2}
C {devices/lab_pin.sym} 2040 920 0 0 {name=l36 lab=e2}
N 2120 710 2120 890 {lab=p2b}
N 2120 860 2180 860 {lab=p2b}
C {devices/lab_pin.sym} 2180 860 0 1 {name=l37 lab=p2b}
N 2120 950 2120 1000 {lab=vss}
N 2120 920 2220 920 {lab=vss}
N 2220 920 2220 1000 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 680 0 0 {name=MD23 W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches MD21} 2135 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 920 0 0 {name=MD24 W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches MD22} 2135 800 0 0 0.2 0.2 {}

N 2300 800 2360 800 {lab=e2b}
C {devices/lab_pin.sym} 2300 800 0 0 {name=l38 lab=e2b}
N 2340 830 2340 1000 {lab=vss}
N 2360 860 2580 860 {lab=rd2}
C {devices/lab_wire.sym} 2540 860 0 0 {name=l39 lab=rd2}
N 2460 860 2460 890 {lab=rd2}
N 2460 950 2460 1000 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2360 830 0 0 {name=RB2 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
T {20 kohm, with CB2
the 2 ns delay} 2280 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 920 0 0 {name=CB2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {0.1 pF} 2490 960 0 0 0.2 0.2 {}
N 2620 600 2620 650 {lab=vdd}
N 2620 680 2720 680 {lab=vdd}
N 2720 680 2720 600 {lab=vdd}
N 2580 680 2580 920 {lab=rd2}
N 2620 710 2620 890 {lab=sd2}
N 2620 780 2880 780 {lab=sd2}
C {devices/lab_wire.sym} 2840 780 0 0 {name=l40 lab=sd2}
N 2620 950 2620 1000 {lab=vss}
N 2620 920 2720 920 {lab=vss}
N 2720 920 2720 1000 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 680 0 0 {name=MB21 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small receiver on
the slow ramp} 2635 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 920 0 0 {name=MB22 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small receiver on
the slow ramp} 2635 810 0 0 0.2 0.2 {}
N 2760 780 2760 890 {lab=sd2}
N 2760 950 2760 1000 {lab=vss}
C {devices/capa.sym} 2760 920 0 0 {name=CW24 m=1 value=2f}
T {estimated
wire load} 2775 950 0 0 0.2 0.2 {}
N 2920 600 2920 650 {lab=vdd}
N 2920 680 3020 680 {lab=vdd}
N 3020 680 3020 600 {lab=vdd}
N 2880 680 2880 920 {lab=sd2}
N 2920 710 2920 890 {lab=ed2}
N 2920 860 3180 860 {lab=ed2}
C {devices/lab_wire.sym} 3140 860 0 0 {name=l41 lab=ed2}
N 2920 950 2920 1000 {lab=vss}
N 2920 920 3020 920 {lab=vss}
N 3020 920 3020 1000 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 680 0 0 {name=MB23 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives a driver and
the next stage} 2935 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 920 0 0 {name=MB24 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pfet} 2935 800 0 0 0.2 0.2 {}
N 3060 860 3060 890 {lab=ed2}
N 3060 950 3060 1000 {lab=vss}
C {devices/capa.sym} 3060 920 0 0 {name=CW25 m=1 value=3f}
T {estimated
wire load} 3075 950 0 0 0.2 0.2 {}
N 3220 600 3220 650 {lab=vdd}
N 3220 680 3320 680 {lab=vdd}
N 3320 680 3320 600 {lab=vdd}
N 3180 680 3180 920 {lab=ed2}
N 3220 710 3220 890 {lab=ed2b}
N 3220 780 3480 780 {lab=ed2b}
C {devices/lab_wire.sym} 3440 780 0 0 {name=l42 lab=ed2b}
N 3220 950 3220 1000 {lab=vss}
N 3220 920 3320 920 {lab=vss}
N 3320 920 3320 1000 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 680 0 0 {name=MB25 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the
second driver} 3235 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 920 0 0 {name=MB26 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pfet} 3235 810 0 0 0.2 0.2 {}
N 3360 780 3360 890 {lab=ed2b}
N 3360 950 3360 1000 {lab=vss}
C {devices/capa.sym} 3360 920 0 0 {name=CW26 m=1 value=3f}
T {estimated
wire load} 3375 950 0 0 0.2 0.2 {}

N 3520 600 3520 650 {lab=vdd}
N 3520 680 3620 680 {lab=vdd}
N 3620 680 3620 600 {lab=vdd}
N 3480 680 3480 920 {lab=ed2b}
N 3520 710 3520 890 {lab=p2db}
N 3520 860 3580 860 {lab=p2db}
C {devices/lab_pin.sym} 3580 860 0 1 {name=l43 lab=p2db}
N 3520 950 3520 1000 {lab=vss}
N 3520 920 3620 920 {lab=vss}
N 3620 920 3620 1000 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 680 0 0 {name=MD27 W=16 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches MD25} 3535 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 920 0 0 {name=MD28 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches MD26} 3535 800 0 0 0.2 0.2 {}
N 3820 600 3820 650 {lab=vdd}
N 3820 680 3920 680 {lab=vdd}
N 3920 680 3920 600 {lab=vdd}
N 3780 680 3780 920 {lab=ed2}
N 3740 920 3780 920 {lab=ed2}
C {devices/lab_pin.sym} 3740 920 0 0 {name=l44 lab=ed2}
N 3820 710 3820 890 {lab=p2d}
N 3820 860 4000 860 {lab=p2d}
N 3820 950 3820 1000 {lab=vss}
N 3820 920 3920 920 {lab=vss}
N 3920 920 3920 1000 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3800 680 0 0 {name=MD25 W=16 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.5 pF in
about 0.3 ns} 3835 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 920 0 0 {name=MD26 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pfet} 3835 800 0 0 0.2 0.2 {}

T {quantizer clock} -400 760 0 0 0.4 0.4 {}
N -380 820 -160 820 {lab=vdd}
C {devices/lab_pin.sym} -380 820 0 0 {name=l90 lab=vdd}
N -260 820 -260 870 {lab=vdd}
N -260 900 -160 900 {lab=vdd}
N -160 900 -160 820 {lab=vdd}
N -380 1220 -120 1220 {lab=vss}
C {devices/lab_pin.sym} -380 1220 0 0 {name=l91 lab=vss}
N -260 1170 -260 1220 {lab=vss}
N -260 1140 -160 1140 {lab=vss}
N -160 1140 -160 1220 {lab=vss}
N -300 900 -300 1140 {lab=ck}
N -380 980 -300 980 {lab=ck}
C {devices/lab_pin.sym} -380 980 0 0 {name=l92 lab=ck}
N -260 930 -260 1110 {lab=qclk}
N -260 1060 -60 1060 {lab=qclk}
C {sky130_fd_pr/pfet_01v8.sym} -280 900 0 0 {name=MC5 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {quantizer clock,
clk inverted} -245 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -280 1140 0 0 {name=MC6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {about 20 fF of
StrongARM gates} -245 990 0 0 0.2 0.2 {}
N -120 1060 -120 1090 {lab=qclk}
N -120 1150 -120 1220 {lab=vss}
C {devices/capa.sym} -120 1120 0 0 {name=CW3 m=1 value=5f}
T {estimated
wire load} -105 1150 0 0 0.2 0.2 {}
