v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dsm_swn -- NMOS switch for nodes near vss} -240 -240 0 0 0.5 0.5 {}
T {switch} -100 -160 0 0 0.4 0.4 {}
T {settles 1 pF in 2 ns,
long gate leaks less} 40 36 0 0 0.2 0.2 {}
C {devices/iopin.sym} -240 -100 0 1 {name=p1 lab=a}
C {devices/iopin.sym} -240 100 0 1 {name=p2 lab=b}
C {devices/ipin.sym} -240 0 0 0 {name=p3 lab=en}
C {devices/iopin.sym} 160 0 0 0 {name=p4 lab=vss}
N -240 -100 20 -100 {lab=a}
N 20 -100 20 -30 {lab=a}
N -240 100 20 100 {lab=b}
N 20 100 20 30 {lab=b}
N -240 0 -20 0 {lab=en}
N 20 0 160 0 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=1 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
