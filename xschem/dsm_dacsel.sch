v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dsm_dacsel -- DAC select gates and reset inverter} -200 -200 0 0 0.5 0.5 {}
T {bit high, P side to refp} 0 -80 0 0 0.4 0.4 {}
T {bit low, P side to refn} 0 440 0 0 0.4 0.4 {}
T {reset inverter} 0 940 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 80 0 0 {name=p1 lab=p2d}
C {devices/ipin.sym} -200 320 0 0 {name=p2 lab=bit}
C {devices/ipin.sym} -200 820 0 0 {name=p3 lab=bitb}
C {devices/ipin.sym} -200 1080 0 0 {name=p4 lab=rst}
C {devices/opin.sym} 800 220 0 0 {name=p5 lab=dacp}
C {devices/opin.sym} 800 360 0 0 {name=p6 lab=dacpb}
C {devices/opin.sym} 800 720 0 0 {name=p7 lab=dacn}
C {devices/opin.sym} 800 860 0 0 {name=p8 lab=dacnb}
C {devices/opin.sym} 800 1150 0 0 {name=p9 lab=rstb}
C {devices/iopin.sym} -200 0 0 1 {name=p10 lab=vdd}
C {devices/iopin.sym} -200 400 0 1 {name=p11 lab=vss}

N -200 0 600 0 {lab=vdd}
N -200 400 600 400 {lab=vss}
N -200 80 -20 80 {lab=p2d}
N -20 80 -20 220 {lab=p2d}
N -200 320 -20 320 {lab=bit}
N 20 0 20 50 {lab=vdd}
N 20 80 120 80 {lab=vdd}
N 120 80 120 0 {lab=vdd}
N 280 0 280 50 {lab=vdd}
N 280 80 380 80 {lab=vdd}
N 380 80 380 0 {lab=vdd}
N 200 80 240 80 {lab=bit}
C {devices/lab_pin.sym} 200 80 0 0 {name=l1 lab=bit}
N 20 110 20 190 {lab=dacpb}
N 20 150 460 150 {lab=dacpb}
N 280 110 280 150 {lab=dacpb}
C {devices/lab_wire.sym} 400 150 0 0 {name=l2 lab=dacpb}
N 20 250 20 290 {lab=mid1}
C {devices/lab_wire.sym} 20 270 0 0 {name=l3 lab=mid1}
N 20 350 20 400 {lab=vss}
N 20 220 120 220 {lab=vss}
N 20 320 120 320 {lab=vss}
N 120 220 120 400 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 260 80 0 0 {name=MP2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NAND stack,
two in series} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

N 500 0 500 120 {lab=vdd}
N 500 150 600 150 {lab=vdd}
N 600 150 600 0 {lab=vdd}
N 460 150 460 290 {lab=dacpb}
N 500 180 500 260 {lab=dacp}
N 500 220 800 220 {lab=dacp}
N 500 320 500 400 {lab=vss}
N 500 290 600 290 {lab=vss}
N 600 290 600 400 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 150 0 0 {name=MP3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 290 0 0 {name=MN3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives four
TG gates} 620 300 0 0 0.2 0.2 {}
N 700 360 800 360 {lab=dacpb}
C {devices/lab_pin.sym} 700 360 0 0 {name=l4 lab=dacpb}

N -100 500 600 500 {lab=vdd}
C {devices/lab_pin.sym} -100 500 0 0 {name=l5 lab=vdd}
N -100 900 600 900 {lab=vss}
C {devices/lab_pin.sym} -100 900 0 0 {name=l6 lab=vss}
N -100 580 -20 580 {lab=p2d}
C {devices/lab_pin.sym} -100 580 0 0 {name=l7 lab=p2d}
N -20 580 -20 720 {lab=p2d}
N -200 820 -20 820 {lab=bitb}
N 20 500 20 550 {lab=vdd}
N 20 580 120 580 {lab=vdd}
N 120 580 120 500 {lab=vdd}
N 280 500 280 550 {lab=vdd}
N 280 580 380 580 {lab=vdd}
N 380 580 380 500 {lab=vdd}
N 200 580 240 580 {lab=bitb}
C {devices/lab_pin.sym} 200 580 0 0 {name=l8 lab=bitb}
N 20 610 20 690 {lab=dacnb}
N 20 650 460 650 {lab=dacnb}
N 280 610 280 650 {lab=dacnb}
C {devices/lab_wire.sym} 400 650 0 0 {name=l9 lab=dacnb}
N 20 750 20 790 {lab=mid2}
C {devices/lab_wire.sym} 20 770 0 0 {name=l10 lab=mid2}
N 20 850 20 900 {lab=vss}
N 20 720 120 720 {lab=vss}
N 20 820 120 820 {lab=vss}
N 120 720 120 900 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 580 0 0 {name=MP4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 260 580 0 0 {name=MP5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MN4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 820 0 0 {name=MN5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

N 500 500 500 620 {lab=vdd}
N 500 650 600 650 {lab=vdd}
N 600 650 600 500 {lab=vdd}
N 460 650 460 790 {lab=dacnb}
N 500 680 500 760 {lab=dacn}
N 500 720 800 720 {lab=dacn}
N 500 820 500 900 {lab=vss}
N 500 790 600 790 {lab=vss}
N 600 790 600 900 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 650 0 0 {name=MP6 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 790 0 0 {name=MN6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 700 860 800 860 {lab=dacnb}
C {devices/lab_pin.sym} 700 860 0 0 {name=l11 lab=dacnb}

N -100 1000 120 1000 {lab=vdd}
C {devices/lab_pin.sym} -100 1000 0 0 {name=l12 lab=vdd}
N -100 1300 120 1300 {lab=vss}
C {devices/lab_pin.sym} -100 1300 0 0 {name=l13 lab=vss}
N -200 1080 -20 1080 {lab=rst}
N -20 1080 -20 1220 {lab=rst}
N 20 1000 20 1050 {lab=vdd}
N 20 1080 120 1080 {lab=vdd}
N 120 1080 120 1000 {lab=vdd}
N 20 1110 20 1190 {lab=rstb}
N 20 1150 800 1150 {lab=rstb}
N 20 1250 20 1300 {lab=vss}
N 20 1220 120 1220 {lab=vss}
N 120 1220 120 1300 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1080 0 0 {name=MP7 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1220 0 0 {name=MN7 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
