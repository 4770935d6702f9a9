v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dsm_tgl -- low-threshold input transmission gate} -200 -260 0 0 0.5 0.5 {}
T {switch pair} 120 -170 0 0 0.4 0.4 {}
T {W=4 gave 2.4 kohm in ss_cold,
so 1.5x for margin} 40 36 0 0 0.2 0.2 {}
T {shortest pfet_01v8_lvt bin,
twice the NMOS width} 420 36 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -100 0 1 {name=p1 lab=a}
C {devices/iopin.sym} 600 100 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -200 0 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 600 0 0 1 {name=p4 lab=enb}
C {devices/iopin.sym} -200 160 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 200 0 1 {name=p6 lab=vss}
N -200 -100 20 -100 {lab=a}
N 20 -100 380 -100 {lab=a}
N 20 -100 20 -30 {lab=a}
N 380 -100 380 -30 {lab=a}
N 20 30 20 100 {lab=b}
N 380 30 380 100 {lab=b}
N 20 100 380 100 {lab=b}
N 380 100 600 100 {lab=b}
N -200 0 -20 0 {lab=en}
N 420 0 600 0 {lab=enb}
N 20 0 130 0 {lab=vss}
N 270 0 380 0 {lab=vdd}
C {devices/lab_pin.sym} 130 0 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} 270 0 0 0 {name=l2 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1 W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 2 0 {name=MP1 W=12 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
