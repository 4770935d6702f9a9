v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dsm_quant -- StrongARM quantizer with SR latch} -900 -240 0 0 0.5 0.5 {}
T {precharge} -760 -100 0 0 0.4 0.4 {}
T {cross-coupled pair} -150 -100 0 0 0.4 0.4 {}
T {precharge} 420 -100 0 0 0.4 0.4 {}
T {tail and input pair} -480 470 0 0 0.4 0.4 {}
T {set and reset gates, blocked once locked} 920 -100 0 0 0.4 0.4 {}
T {The first full-swing output sets the latch and raises lk,
so the summer reset in p2 cannot flip a decision already taken.} 920 -60 0 0 0.2 0.2 {}
T {lock} 1700 -100 0 0 0.4 0.4 {}
T {nor sr latch} 2500 -100 0 0 0.4 0.4 {}
T {output buffers} 3200 -100 0 0 0.4 0.4 {}
C {devices/ipin.sym} -900 200 0 0 {name=p1 lab=sump}
C {devices/ipin.sym} -900 240 0 0 {name=p2 lab=sumn}
C {devices/ipin.sym} -900 320 0 0 {name=p4 lab=qclk}
C {devices/opin.sym} 3500 200 0 0 {name=p5 lab=bit}
C {devices/opin.sym} 3500 700 0 0 {name=p6 lab=bitb}
C {devices/iopin.sym} -900 0 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -900 600 0 1 {name=p8 lab=vss}

N -900 0 3320 0 {lab=vdd}
N -900 600 120 600 {lab=vss}
N 940 400 3320 400 {lab=vss}
C {devices/lab_pin.sym} 940 400 0 0 {name=l1 lab=vss}
N 940 500 3320 500 {lab=vdd}
C {devices/lab_pin.sym} 940 500 0 0 {name=l2 lab=vdd}
N 940 900 3320 900 {lab=vss}
C {devices/lab_pin.sym} 940 900 0 0 {name=l3 lab=vss}

N -620 0 -620 50 {lab=vdd}
N -620 80 -740 80 {lab=vdd}
N -740 80 -740 0 {lab=vdd}
N -400 0 -400 50 {lab=vdd}
N -400 80 -280 80 {lab=vdd}
N -160 80 -280 80 {lab=vdd}
N -280 80 -280 0 {lab=vdd}
N -160 0 -160 50 {lab=vdd}
N 160 0 160 50 {lab=vdd}
N 160 80 280 80 {lab=vdd}
N 400 80 280 80 {lab=vdd}
N 280 80 280 0 {lab=vdd}
N 400 0 400 50 {lab=vdd}
N 620 0 620 50 {lab=vdd}
N 620 80 740 80 {lab=vdd}
N 740 80 740 0 {lab=vdd}
N -580 80 -440 80 {lab=qclk}
C {devices/lab_wire.sym} -500 80 0 0 {name=l4 lab=qclk}
N 440 80 580 80 {lab=qclk}
C {devices/lab_wire.sym} 540 80 0 0 {name=l5 lab=qclk}
C {sky130_fd_pr/pfet_01v8.sym} -600 80 0 1 {name=MR3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clears the input-pair
drains, no memory} -770 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -420 80 0 0 {name=MR1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {resets op while clk is high} -390 112 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 80 0 1 {name=MR2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {resets on} 300 112 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 80 0 0 {name=MR4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clears dn} 640 120 0 0 0.2 0.2 {}

N -160 110 -160 210 {lab=op}
N -400 110 -400 140 {lab=op}
N -400 140 -160 140 {lab=op}
N -160 140 120 140 {lab=op}
N 120 80 120 240 {lab=op}
C {devices/lab_wire.sym} -220 140 0 0 {name=l6 lab=op}
N 160 110 160 210 {lab=on}
N 400 110 400 180 {lab=on}
N 400 180 160 180 {lab=on}
N 160 180 -120 180 {lab=on}
N -120 80 -120 240 {lab=on}
C {devices/lab_wire.sym} 260 180 0 0 {name=l7 lab=on}
N -160 240 -280 240 {lab=vss}
C {devices/lab_pin.sym} -280 240 0 0 {name=l8 lab=vss}
N 160 240 280 240 {lab=vss}
C {devices/lab_pin.sym} 280 240 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -140 80 0 1 {name=ML3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pull-up of the
winning side} -105 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 140 80 0 0 {name=ML4 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches ML3} 25 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -140 240 0 1 {name=ML1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {regeneration, kept small
against its offset share} -490 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 240 0 0 {name=ML2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches ML1} 340 232 0 0 0.2 0.2 {}

N -160 270 -160 350 {lab=dp}
N -620 110 -620 300 {lab=dp}
N -620 300 -160 300 {lab=dp}
C {devices/lab_wire.sym} -440 300 0 0 {name=l10 lab=dp}
N 160 270 160 350 {lab=dn}
N 620 110 620 300 {lab=dn}
N 620 300 160 300 {lab=dn}
C {devices/lab_wire.sym} 460 300 0 0 {name=l11 lab=dn}
N -160 380 -60 380 {lab=vss}
C {devices/lab_pin.sym} -60 380 0 1 {name=l12 lab=vss}
N 160 380 60 380 {lab=vss}
C {devices/lab_pin.sym} 60 380 0 0 {name=l13 lab=vss}
N -260 380 -200 380 {lab=sump}
C {devices/lab_pin.sym} -260 380 0 0 {name=l14 lab=sump}
N 200 380 260 380 {lab=sumn}
C {devices/lab_pin.sym} 260 380 0 1 {name=l15 lab=sumn}
C {sky130_fd_pr/nfet_01v8.sym} -180 380 0 0 {name=MI1 W=8 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4 um2 a side,
offset sigma under 7 mV} -420 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 380 0 1 {name=MI2 W=8 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches MI1} 220 402 0 0 0.2 0.2 {}
N -160 410 -160 450 {lab=tail}
N 160 410 160 450 {lab=tail}
N -160 450 160 450 {lab=tail}
N 0 450 0 490 {lab=tail}
C {devices/lab_wire.sym} -60 450 0 0 {name=l16 lab=tail}
N 0 550 0 600 {lab=vss}
N 0 520 120 520 {lab=vss}
N 120 520 120 600 {lab=vss}
N -100 520 -40 520 {lab=qclk}
C {devices/lab_pin.sym} -100 520 0 0 {name=l17 lab=qclk}
C {sky130_fd_pr/nfet_01v8.sym} -20 520 0 0 {name=MT1 W=1.5 L=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak tail keeps the pair
saturated while op and on split} 140 500 0 0 0.2 0.2 {}

N 1020 0 1020 50 {lab=vdd}
N 1020 80 1120 80 {lab=vdd}
N 1020 180 1120 180 {lab=vdd}
N 1120 180 1120 0 {lab=vdd}
N 1020 110 1020 150 {lab=sx}
C {devices/lab_wire.sym} 1020 130 0 0 {name=l23 lab=sx}
N 1020 210 1020 290 {lab=s}
N 1020 260 1640 260 {lab=s}
N 1280 260 1280 290 {lab=s}
C {devices/lab_wire.sym} 1380 260 0 0 {name=l24 lab=s}
N 1020 350 1020 400 {lab=vss}
N 1280 350 1280 400 {lab=vss}
N 1020 320 1120 320 {lab=vss}
N 1120 320 1120 400 {lab=vss}
N 1280 320 1380 320 {lab=vss}
N 1380 320 1380 400 {lab=vss}
N 980 180 980 320 {lab=op}
N 920 180 980 180 {lab=op}
C {devices/lab_pin.sym} 920 180 0 0 {name=l25 lab=op}
N 940 80 980 80 {lab=lk}
C {devices/lab_pin.sym} 940 80 0 0 {name=l26 lab=lk}
N 1200 320 1240 320 {lab=lk}
C {devices/lab_pin.sym} 1200 320 0 0 {name=l27 lab=lk}
C {sky130_fd_pr/pfet_01v8.sym} 1000 80 0 0 {name=MV1 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series pull-up,
sets quickly} 1140 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 180 0 0 {name=MV2 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 320 0 0 {name=MV3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum load
on op} 1040 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 320 0 0 {name=MV4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

N 1020 500 1020 550 {lab=vdd}
N 1020 580 1120 580 {lab=vdd}
N 1020 680 1120 680 {lab=vdd}
N 1120 680 1120 500 {lab=vdd}
N 1020 610 1020 650 {lab=rx}
C {devices/lab_wire.sym} 1020 630 0 0 {name=l28 lab=rx}
N 1020 710 1020 790 {lab=r}
N 1020 760 1280 760 {lab=r}
N 1280 760 1280 790 {lab=r}
C {devices/lab_wire.sym} 1150 760 0 0 {name=l29 lab=r}
N 1020 850 1020 900 {lab=vss}
N 1280 850 1280 900 {lab=vss}
N 1020 820 1120 820 {lab=vss}
N 1120 820 1120 900 {lab=vss}
N 1280 820 1380 820 {lab=vss}
N 1380 820 1380 900 {lab=vss}
N 980 680 980 820 {lab=on}
N 920 680 980 680 {lab=on}
C {devices/lab_pin.sym} 920 680 0 0 {name=l30 lab=on}
N 940 580 980 580 {lab=lk}
C {devices/lab_pin.sym} 940 580 0 0 {name=l31 lab=lk}
N 1200 820 1240 820 {lab=lk}
C {devices/lab_pin.sym} 1200 820 0 0 {name=l32 lab=lk}
C {sky130_fd_pr/pfet_01v8.sym} 1000 580 0 0 {name=MV5 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 680 0 0 {name=MV6 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 820 0 0 {name=MV7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum load
on on} 1040 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 820 0 0 {name=MV8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

N 1640 260 1640 220 {lab=s}
N 1640 220 1680 220 {lab=s}
N 1720 0 1720 50 {lab=vdd}
N 1720 80 1820 80 {lab=vdd}
N 1820 80 1820 0 {lab=vdd}
N 1640 80 1680 80 {lab=qclk}
C {devices/lab_pin.sym} 1640 80 0 0 {name=l33 lab=qclk}
N 1720 110 1720 190 {lab=lkb}
N 1720 150 2060 150 {lab=lkb}
N 2060 150 2060 190 {lab=lkb}
C {devices/lab_wire.sym} 1940 150 0 0 {name=l34 lab=lkb}
N 1720 250 1720 290 {lab=ka}
C {devices/lab_wire.sym} 1720 270 0 0 {name=l35 lab=ka}
N 2060 250 2060 290 {lab=kb}
C {devices/lab_wire.sym} 2060 270 0 0 {name=l36 lab=kb}
N 1720 350 1720 400 {lab=vss}
N 2060 350 2060 400 {lab=vss}
N 1720 220 1820 220 {lab=vss}
N 1720 320 1820 320 {lab=vss}
N 1820 220 1820 400 {lab=vss}
N 2060 220 2160 220 {lab=vss}
N 2060 320 2160 320 {lab=vss}
N 2160 220 2160 400 {lab=vss}
N 1640 320 1680 320 {lab=q}
C {devices/lab_pin.sym} 1640 320 0 0 {name=l37 lab=q}
N 1980 220 2020 220 {lab=r}
C {devices/lab_pin.sym} 1980 220 0 0 {name=l38 lab=r}
N 1980 320 2020 320 {lab=qb}
C {devices/lab_pin.sym} 1980 320 0 0 {name=l39 lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 1700 80 0 0 {name=MK1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {unlocks in
precharge} 1840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 220 0 0 {name=MK2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {locks once
set has taken} 1840 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 320 0 0 {name=MK3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2040 220 0 0 {name=MK4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2040 320 0 0 {name=MK5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

N 1720 500 1720 550 {lab=vdd}
N 1720 580 1820 580 {lab=vdd}
N 1820 580 1820 500 {lab=vdd}
N 1720 750 1720 900 {lab=vss}
N 1720 720 1820 720 {lab=vss}
N 1820 720 1820 900 {lab=vss}
N 1680 580 1680 720 {lab=lk}
N 1620 720 1680 720 {lab=lk}
C {devices/lab_pin.sym} 1620 720 0 0 {name=l40 lab=lk}
N 1720 610 1720 690 {lab=lkb}
N 1720 640 2020 640 {lab=lkb}
C {devices/lab_wire.sym} 1940 640 0 0 {name=l41 lab=lkb}
N 2020 640 2020 780 {lab=lkb}
N 2060 500 2060 610 {lab=vdd}
N 2060 640 2160 640 {lab=vdd}
N 2160 640 2160 500 {lab=vdd}
N 2060 810 2060 900 {lab=vss}
N 2060 780 2160 780 {lab=vss}
N 2160 780 2160 900 {lab=vss}
N 2060 670 2060 750 {lab=lk}
N 2060 710 2140 710 {lab=lk}
C {devices/lab_wire.sym} 2120 710 0 0 {name=l42 lab=lk}
C {sky130_fd_pr/pfet_01v8.sym} 1700 580 0 0 {name=MK7 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 720 0 0 {name=MK6 W=0.42 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak keeper,
overridden by MK1} 1840 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 640 0 0 {name=MK8 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2040 780 0 0 {name=MK9 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

N 2520 0 2520 50 {lab=vdd}
N 2520 80 2620 80 {lab=vdd}
N 2520 180 2620 180 {lab=vdd}
N 2620 180 2620 0 {lab=vdd}
N 2520 110 2520 150 {lab=xb}
C {devices/lab_wire.sym} 2520 130 0 0 {name=l43 lab=xb}
N 2520 210 2520 290 {lab=qb}
N 2520 260 3180 260 {lab=qb}
N 2780 260 2780 290 {lab=qb}
C {devices/lab_wire.sym} 2880 260 0 0 {name=l44 lab=qb}
N 2520 350 2520 400 {lab=vss}
N 2780 350 2780 400 {lab=vss}
N 2520 320 2620 320 {lab=vss}
N 2620 320 2620 400 {lab=vss}
N 2780 320 2880 320 {lab=vss}
N 2880 320 2880 400 {lab=vss}
N 2480 180 2480 320 {lab=q}
N 2420 180 2480 180 {lab=q}
C {devices/lab_pin.sym} 2420 180 0 0 {name=l45 lab=q}
N 2440 80 2480 80 {lab=s}
C {devices/lab_pin.sym} 2440 80 0 0 {name=l46 lab=s}
N 2700 320 2740 320 {lab=s}
C {devices/lab_pin.sym} 2700 320 0 0 {name=l47 lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 2500 80 0 0 {name=MS5 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series pair} 2640 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 180 0 0 {name=MS6 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series pair} 2640 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 320 0 0 {name=MS8 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {hold} 2540 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 320 0 0 {name=MS7 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {set from
op low} 2800 360 0 0 0.2 0.2 {}

N 2520 500 2520 550 {lab=vdd}
N 2520 580 2620 580 {lab=vdd}
N 2520 680 2620 680 {lab=vdd}
N 2620 680 2620 500 {lab=vdd}
N 2520 610 2520 650 {lab=xa}
C {devices/lab_wire.sym} 2520 630 0 0 {name=l48 lab=xa}
N 2520 710 2520 790 {lab=q}
N 2520 760 3180 760 {lab=q}
N 2780 760 2780 790 {lab=q}
C {devices/lab_wire.sym} 2880 760 0 0 {name=l49 lab=q}
N 2520 850 2520 900 {lab=vss}
N 2780 850 2780 900 {lab=vss}
N 2520 820 2620 820 {lab=vss}
N 2620 820 2620 900 {lab=vss}
N 2780 820 2880 820 {lab=vss}
N 2880 820 2880 900 {lab=vss}
N 2480 680 2480 820 {lab=qb}
N 2420 680 2480 680 {lab=qb}
C {devices/lab_pin.sym} 2420 680 0 0 {name=l50 lab=qb}
N 2440 580 2480 580 {lab=r}
C {devices/lab_pin.sym} 2440 580 0 0 {name=l51 lab=r}
N 2700 820 2740 820 {lab=r}
C {devices/lab_pin.sym} 2700 820 0 0 {name=l52 lab=r}
C {sky130_fd_pr/pfet_01v8.sym} 2500 580 0 0 {name=MS1 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series pair, twice
the inverter pfet} 2640 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 680 0 0 {name=MS2 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series pair} 2640 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 820 0 0 {name=MS4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {hold} 2540 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 820 0 0 {name=MS3 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {reset from
on low} 2800 860 0 0 0.2 0.2 {}

N 3220 0 3220 50 {lab=vdd}
N 3220 80 3320 80 {lab=vdd}
N 3320 80 3320 0 {lab=vdd}
N 3180 80 3180 320 {lab=qb}
N 3220 110 3220 290 {lab=bit}
N 3220 200 3500 200 {lab=bit}
N 3220 350 3220 400 {lab=vss}
N 3220 320 3320 320 {lab=vss}
N 3320 320 3320 400 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 80 0 0 {name=MB1 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {25 fF load in
about 0.2 ns} 3340 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 320 0 0 {name=MB2 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pfet for a
mid-rail threshold} 3040 330 0 0 0.2 0.2 {}

N 3220 500 3220 550 {lab=vdd}
N 3220 580 3320 580 {lab=vdd}
N 3320 580 3320 500 {lab=vdd}
N 3180 580 3180 820 {lab=q}
N 3220 610 3220 790 {lab=bitb}
N 3220 700 3500 700 {lab=bitb}
N 3220 850 3220 900 {lab=vss}
N 3220 820 3320 820 {lab=vss}
N 3320 820 3320 900 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 580 0 0 {name=MB3 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches MB1} 3340 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 820 0 0 {name=MB4 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches MB2} 3040 830 0 0 0.2 0.2 {}
