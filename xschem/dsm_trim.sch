v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dsm_trim -- 5-bit current-steering trim DAC} -220 -420 0 0 0.6 0.6 {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=trim0}
C {ipin.sym} -200 -60 0 0 {name=p2 lab=trim1}
C {ipin.sym} -200 -20 0 0 {name=p3 lab=trim2}
C {ipin.sym} -200 20 0 0 {name=p4 lab=trim3}
C {ipin.sym} -200 60 0 0 {name=p5 lab=trim4}
C {ipin.sym} -200 100 0 0 {name=p6 lab=ntrim}
C {opin.sym} 4500 -100 0 0 {name=p7 lab=trimp}
C {opin.sym} 4500 -60 0 0 {name=p8 lab=trimn}
C {iopin.sym} 4500 -20 0 0 {name=p9 lab=vdd}
C {iopin.sym} 4500 20 0 0 {name=p10 lab=vss}

T {bit complements} 0 -280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 140 -60 0 0 {name=MPI0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 60 0 0 {name=MNI0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 160 -60 160 -90 {lab=vdd}
N 160 -90 160 -110 {lab=vdd}
C {lab_pin.sym} 160 -110 0 0 {name=l1 sig_type=std_logic lab=vdd}
N 160 60 160 90 {lab=vss}
N 160 90 160 110 {lab=vss}
C {lab_pin.sym} 160 110 0 0 {name=l2 sig_type=std_logic lab=vss}
N 160 -30 160 0 {lab=trimb0}
N 160 0 160 30 {lab=trimb0}
N 160 0 220 0 {lab=trimb0}
C {lab_pin.sym} 220 0 0 1 {name=l3 sig_type=std_logic lab=trimb0}
N 120 -60 100 -60 {lab=trim0}
N 120 60 100 60 {lab=trim0}
N 100 -60 100 0 {lab=trim0}
N 100 0 100 60 {lab=trim0}
N 60 0 100 0 {lab=trim0}
C {lab_pin.sym} 60 0 0 0 {name=l4 sig_type=std_logic lab=trim0}
T {static gate, minimum inverter} 170 -112 0 0 0.2 0.2 {}
T {static gate, minimum inverter} 170 92 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 440 -60 0 0 {name=MPI1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 60 0 0 {name=MNI1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 460 -60 460 -90 {lab=vdd}
N 460 -90 460 -110 {lab=vdd}
C {lab_pin.sym} 460 -110 0 0 {name=l5 sig_type=std_logic lab=vdd}
N 460 60 460 90 {lab=vss}
N 460 90 460 110 {lab=vss}
C {lab_pin.sym} 460 110 0 0 {name=l6 sig_type=std_logic lab=vss}
N 460 -30 460 0 {lab=trimb1}
N 460 0 460 30 {lab=trimb1}
N 460 0 520 0 {lab=trimb1}
C {lab_pin.sym} 520 0 0 1 {name=l7 sig_type=std_logic lab=trimb1}
N 420 -60 400 -60 {lab=trim1}
N 420 60 400 60 {lab=trim1}
N 400 -60 400 0 {lab=trim1}
N 400 0 400 60 {lab=trim1}
N 360 0 400 0 {lab=trim1}
C {lab_pin.sym} 360 0 0 0 {name=l8 sig_type=std_logic lab=trim1}
T {static gate, minimum inverter} 470 -112 0 0 0.2 0.2 {}
T {static gate, minimum inverter} 470 92 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 740 -60 0 0 {name=MPI2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 60 0 0 {name=MNI2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 760 -60 760 -90 {lab=vdd}
N 760 -90 760 -110 {lab=vdd}
C {lab_pin.sym} 760 -110 0 0 {name=l9 sig_type=std_logic lab=vdd}
N 760 60 760 90 {lab=vss}
N 760 90 760 110 {lab=vss}
C {lab_pin.sym} 760 110 0 0 {name=l10 sig_type=std_logic lab=vss}
N 760 -30 760 0 {lab=trimb2}
N 760 0 760 30 {lab=trimb2}
N 760 0 820 0 {lab=trimb2}
C {lab_pin.sym} 820 0 0 1 {name=l11 sig_type=std_logic lab=trimb2}
N 720 -60 700 -60 {lab=trim2}
N 720 60 700 60 {lab=trim2}
N 700 -60 700 0 {lab=trim2}
N 700 0 700 60 {lab=trim2}
N 660 0 700 0 {lab=trim2}
C {lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=trim2}
T {static gate, minimum inverter} 770 -112 0 0 0.2 0.2 {}
T {static gate, minimum inverter} 770 92 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1040 -60 0 0 {name=MPI3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 60 0 0 {name=MNI3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1060 -60 1060 -90 {lab=vdd}
N 1060 -90 1060 -110 {lab=vdd}
C {lab_pin.sym} 1060 -110 0 0 {name=l13 sig_type=std_logic lab=vdd}
N 1060 60 1060 90 {lab=vss}
N 1060 90 1060 110 {lab=vss}
C {lab_pin.sym} 1060 110 0 0 {name=l14 sig_type=std_logic lab=vss}
N 1060 -30 1060 0 {lab=trimb3}
N 1060 0 1060 30 {lab=trimb3}
N 1060 0 1120 0 {lab=trimb3}
C {lab_pin.sym} 1120 0 0 1 {name=l15 sig_type=std_logic lab=trimb3}
N 1020 -60 1000 -60 {lab=trim3}
N 1020 60 1000 60 {lab=trim3}
N 1000 -60 1000 0 {lab=trim3}
N 1000 0 1000 60 {lab=trim3}
N 960 0 1000 0 {lab=trim3}
C {lab_pin.sym} 960 0 0 0 {name=l16 sig_type=std_logic lab=trim3}
T {static gate, minimum inverter} 1070 -112 0 0 0.2 0.2 {}
T {static gate, minimum inverter} 1070 92 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1340 -60 0 0 {name=MPI4 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1340 60 0 0 {name=MNI4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1360 -60 1360 -90 {lab=vdd}
N 1360 -90 1360 -110 {lab=vdd}
C {lab_pin.sym} 1360 -110 0 0 {name=l17 sig_type=std_logic lab=vdd}
N 1360 60 1360 90 {lab=vss}
N 1360 90 1360 110 {lab=vss}
C {lab_pin.sym} 1360 110 0 0 {name=l18 sig_type=std_logic lab=vss}
N 1360 -30 1360 0 {lab=trimb4}
N 1360 0 1360 30 {lab=trimb4}
N 1360 0 1420 0 {lab=trimb4}
C {lab_pin.sym} 1420 0 0 1 {name=l19 sig_type=std_logic lab=trimb4}
N 1320 -60 1300 -60 {lab=trim4}
N 1320 60 1300 60 {lab=trim4}
N 1300 -60 1300 0 {lab=trim4}
N 1300 0 1300 60 {lab=trim4}
N 1260 0 1300 0 {lab=trim4}
C {lab_pin.sym} 1260 0 0 0 {name=l20 sig_type=std_logic lab=trim4}
T {static gate, minimum inverter} 1370 -112 0 0 0.2 0.2 {}
T {static gate, minimum inverter} 1370 92 0 0 0.2 0.2 {}

T {steering pairs} 1560 -280 0 0 0.4 0.4 {}
N 1680 -100 2160 -100 {lab=trimp}
N 2160 -100 2640 -100 {lab=trimp}
N 2640 -100 3120 -100 {lab=trimp}
N 3120 -100 3600 -100 {lab=trimp}
N 3600 -100 4060 -100 {lab=trimp}
C {lab_pin.sym} 4060 -100 0 1 {name=l21 sig_type=std_logic lab=trimp}
N 1940 -140 2420 -140 {lab=trimn}
N 2420 -140 2900 -140 {lab=trimn}
N 2900 -140 3380 -140 {lab=trimn}
N 3380 -140 3860 -140 {lab=trimn}
N 3860 -140 4060 -140 {lab=trimn}
C {lab_pin.sym} 4060 -140 0 1 {name=l22 sig_type=std_logic lab=trimn}
N 1680 0 1560 0 {lab=vss}
C {lab_pin.sym} 1560 0 0 0 {name=l23 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 1 {name=MSP0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=MSN0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1680 -30 1680 -100 {lab=trimp}
N 1940 -30 1940 -140 {lab=trimn}
N 1720 0 1740 0 {lab=trim0}
C {lab_pin.sym} 1740 0 0 1 {name=l24 sig_type=std_logic lab=trim0}
N 1900 0 1880 0 {lab=trimb0}
C {lab_pin.sym} 1880 0 0 0 {name=l25 sig_type=std_logic lab=trimb0}
N 1680 30 1680 50 {lab=tail0}
N 1940 30 1940 50 {lab=tail0}
N 1680 50 1760 50 {lab=tail0}
N 1760 50 1810 50 {lab=tail0}
N 1810 50 1940 50 {lab=tail0}
C {lab_wire.sym} 1760 50 0 0 {name=l26 sig_type=std_logic lab=tail0}
N 1810 50 1810 140 {lab=tail0}
N 1810 140 1810 170 {lab=tail0}
T {under 1 uA, drop well below 10 mV} 1680 62 0 1 0.2 0.2 {}
T {matches the trimp switch} 1950 28 0 0 0.2 0.2 {}

T {bit 0 sinks, 1 unit} 1540 110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1790 200 0 0 {name=MU0_0 W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1770 200 1750 200 {lab=ntrim}
C {lab_pin.sym} 1750 200 0 0 {name=l27 sig_type=std_logic lab=ntrim}
N 1810 200 1810 230 {lab=vss}
N 1810 230 1810 250 {lab=vss}
C {lab_pin.sym} 1810 250 0 0 {name=l28 sig_type=std_logic lab=vss}
T {unit, long and narrow for 147 nA with little Vdsat} 1730 262 0 0 0.2 0.2 {}
N 1810 140 1940 140 {lab=tail0}
N 1940 140 1940 170 {lab=tail0}
C {capa.sym} 1940 200 0 0 {name=CW0 m=1 value=1f}
N 1940 230 1940 250 {lab=vss}
C {lab_pin.sym} 1940 250 0 0 {name=l29 sig_type=std_logic lab=vss}
T {estimated wire load} 1955 234 0 0 0.2 0.2 {}

N 1940 0 2060 0 {lab=vss}
N 2060 0 2160 0 {lab=vss}
C {lab_wire.sym} 2060 0 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2180 0 0 1 {name=MSP1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MSN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2160 -30 2160 -100 {lab=trimp}
N 2420 -30 2420 -140 {lab=trimn}
N 2200 0 2220 0 {lab=trim1}
C {lab_pin.sym} 2220 0 0 1 {name=l31 sig_type=std_logic lab=trim1}
N 2380 0 2360 0 {lab=trimb1}
C {lab_pin.sym} 2360 0 0 0 {name=l32 sig_type=std_logic lab=trimb1}
N 2160 30 2160 50 {lab=tail1}
N 2420 30 2420 50 {lab=tail1}
N 2160 50 2240 50 {lab=tail1}
N 2240 50 2290 50 {lab=tail1}
N 2290 50 2420 50 {lab=tail1}
C {lab_wire.sym} 2240 50 0 0 {name=l33 sig_type=std_logic lab=tail1}
N 2290 50 2290 140 {lab=tail1}
N 2290 140 2290 170 {lab=tail1}
T {under 1 uA, drop well below 10 mV} 2160 62 0 1 0.2 0.2 {}
T {matches the trimp switch} 2430 28 0 0 0.2 0.2 {}

T {bit 1 sinks, 2 units} 2020 110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2270 200 0 0 {name=MU1[1:0] W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2250 200 2230 200 {lab=ntrim}
C {lab_pin.sym} 2230 200 0 0 {name=l34 sig_type=std_logic lab=ntrim}
N 2290 200 2290 230 {lab=vss}
N 2290 230 2290 250 {lab=vss}
C {lab_pin.sym} 2290 250 0 0 {name=l35 sig_type=std_logic lab=vss}
T {2 units as MU0_0} 2210 262 0 0 0.2 0.2 {}
N 2290 140 2420 140 {lab=tail1}
N 2420 140 2420 170 {lab=tail1}
C {capa.sym} 2420 200 0 0 {name=CW1 m=1 value=1f}
N 2420 230 2420 250 {lab=vss}
C {lab_pin.sym} 2420 250 0 0 {name=l36 sig_type=std_logic lab=vss}
T {estimated wire load} 2435 234 0 0 0.2 0.2 {}

N 2420 0 2540 0 {lab=vss}
N 2540 0 2640 0 {lab=vss}
C {lab_wire.sym} 2540 0 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2660 0 0 1 {name=MSP2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2880 0 0 0 {name=MSN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2640 -30 2640 -100 {lab=trimp}
N 2900 -30 2900 -140 {lab=trimn}
N 2680 0 2700 0 {lab=trim2}
C {lab_pin.sym} 2700 0 0 1 {name=l38 sig_type=std_logic lab=trim2}
N 2860 0 2840 0 {lab=trimb2}
C {lab_pin.sym} 2840 0 0 0 {name=l39 sig_type=std_logic lab=trimb2}
N 2640 30 2640 50 {lab=tail2}
N 2900 30 2900 50 {lab=tail2}
N 2640 50 2720 50 {lab=tail2}
N 2720 50 2770 50 {lab=tail2}
N 2770 50 2900 50 {lab=tail2}
C {lab_wire.sym} 2720 50 0 0 {name=l40 sig_type=std_logic lab=tail2}
N 2770 50 2770 140 {lab=tail2}
N 2770 140 2770 170 {lab=tail2}
T {under 1 uA, drop well below 10 mV} 2640 62 0 1 0.2 0.2 {}
T {matches the trimp switch} 2910 28 0 0 0.2 0.2 {}

T {bit 2 sinks, 4 units} 2500 110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2750 200 0 0 {name=MU2[3:0] W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2730 200 2710 200 {lab=ntrim}
C {lab_pin.sym} 2710 200 0 0 {name=l41 sig_type=std_logic lab=ntrim}
N 2770 200 2770 230 {lab=vss}
N 2770 230 2770 250 {lab=vss}
C {lab_pin.sym} 2770 250 0 0 {name=l42 sig_type=std_logic lab=vss}
T {4 units as MU0_0} 2690 262 0 0 0.2 0.2 {}
N 2770 140 2900 140 {lab=tail2}
N 2900 140 2900 170 {lab=tail2}
C {capa.sym} 2900 200 0 0 {name=CW2 m=1 value=2f}
N 2900 230 2900 250 {lab=vss}
C {lab_pin.sym} 2900 250 0 0 {name=l43 sig_type=std_logic lab=vss}
T {estimated wire load} 2915 234 0 0 0.2 0.2 {}

N 2900 0 3020 0 {lab=vss}
N 3020 0 3120 0 {lab=vss}
C {lab_wire.sym} 3020 0 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3140 0 0 1 {name=MSP3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3360 0 0 0 {name=MSN3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3120 -30 3120 -100 {lab=trimp}
N 3380 -30 3380 -140 {lab=trimn}
N 3160 0 3180 0 {lab=trim3}
C {lab_pin.sym} 3180 0 0 1 {name=l45 sig_type=std_logic lab=trim3}
N 3340 0 3320 0 {lab=trimb3}
C {lab_pin.sym} 3320 0 0 0 {name=l46 sig_type=std_logic lab=trimb3}
N 3120 30 3120 50 {lab=tail3}
N 3380 30 3380 50 {lab=tail3}
N 3120 50 3200 50 {lab=tail3}
N 3200 50 3250 50 {lab=tail3}
N 3250 50 3380 50 {lab=tail3}
C {lab_wire.sym} 3200 50 0 0 {name=l47 sig_type=std_logic lab=tail3}
N 3250 50 3250 140 {lab=tail3}
N 3250 140 3250 170 {lab=tail3}
T {under 1 uA, drop well below 10 mV} 3120 62 0 1 0.2 0.2 {}
T {matches the trimp switch} 3390 28 0 0 0.2 0.2 {}

T {bit 3 sinks, 8 units} 2980 110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3230 200 0 0 {name=MU3[7:0] W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3210 200 3190 200 {lab=ntrim}
C {lab_pin.sym} 3190 200 0 0 {name=l48 sig_type=std_logic lab=ntrim}
N 3250 200 3250 230 {lab=vss}
N 3250 230 3250 250 {lab=vss}
C {lab_pin.sym} 3250 250 0 0 {name=l49 sig_type=std_logic lab=vss}
T {8 units as MU0_0} 3170 262 0 0 0.2 0.2 {}
N 3250 140 3380 140 {lab=tail3}
N 3380 140 3380 170 {lab=tail3}
C {capa.sym} 3380 200 0 0 {name=CW3 m=1 value=3f}
N 3380 230 3380 250 {lab=vss}
C {lab_pin.sym} 3380 250 0 0 {name=l50 sig_type=std_logic lab=vss}
T {estimated wire load} 3395 234 0 0 0.2 0.2 {}

N 3380 0 3500 0 {lab=vss}
N 3500 0 3600 0 {lab=vss}
C {lab_wire.sym} 3500 0 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3620 0 0 1 {name=MSP4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3840 0 0 0 {name=MSN4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3600 -30 3600 -100 {lab=trimp}
N 3860 -30 3860 -140 {lab=trimn}
N 3640 0 3660 0 {lab=trim4}
C {lab_pin.sym} 3660 0 0 1 {name=l52 sig_type=std_logic lab=trim4}
N 3820 0 3800 0 {lab=trimb4}
C {lab_pin.sym} 3800 0 0 0 {name=l53 sig_type=std_logic lab=trimb4}
N 3600 30 3600 50 {lab=tail4}
N 3860 30 3860 50 {lab=tail4}
N 3600 50 3680 50 {lab=tail4}
N 3680 50 3730 50 {lab=tail4}
N 3730 50 3860 50 {lab=tail4}
C {lab_wire.sym} 3680 50 0 0 {name=l54 sig_type=std_logic lab=tail4}
N 3730 50 3730 140 {lab=tail4}
N 3730 140 3730 170 {lab=tail4}
N 3860 0 3980 0 {lab=vss}
C {lab_pin.sym} 3980 0 0 1 {name=l55 sig_type=std_logic lab=vss}
T {under 1 uA, drop well below 10 mV} 3600 62 0 1 0.2 0.2 {}
T {matches the trimp switch} 3870 28 0 0 0.2 0.2 {}

T {bit 4 sinks, 16 units} 3460 110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3710 200 0 0 {name=MU4[15:0] W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3690 200 3670 200 {lab=ntrim}
C {lab_pin.sym} 3670 200 0 0 {name=l56 sig_type=std_logic lab=ntrim}
N 3730 200 3730 230 {lab=vss}
N 3730 230 3730 250 {lab=vss}
C {lab_pin.sym} 3730 250 0 0 {name=l57 sig_type=std_logic lab=vss}
T {16 units as MU0_0} 3650 262 0 0 0.2 0.2 {}
N 3730 140 3860 140 {lab=tail4}
N 3860 140 3860 170 {lab=tail4}
C {capa.sym} 3860 200 0 0 {name=CW4 m=1 value=5f}
N 3860 230 3860 250 {lab=vss}
C {lab_pin.sym} 3860 250 0 0 {name=l58 sig_type=std_logic lab=vss}
T {estimated wire load} 3875 234 0 0 0.2 0.2 {}

T {output wiring} 4160 -40 0 0 0.4 0.4 {}
C {capa.sym} 4200 80 0 0 {name=CWP m=1 value=5f}
N 4200 50 4200 30 {lab=trimp}
C {lab_pin.sym} 4200 30 0 0 {name=l59 sig_type=std_logic lab=trimp}
N 4200 110 4200 130 {lab=vss}
C {lab_pin.sym} 4200 130 0 0 {name=l60 sig_type=std_logic lab=vss}
C {capa.sym} 4340 80 0 0 {name=CWN m=1 value=5f}
N 4340 50 4340 30 {lab=trimn}
C {lab_pin.sym} 4340 30 0 0 {name=l61 sig_type=std_logic lab=trimn}
N 4340 110 4340 130 {lab=vss}
C {lab_pin.sym} 4340 130 0 0 {name=l62 sig_type=std_logic lab=vss}
T {estimated wire loads} 4160 150 0 0 0.2 0.2 {}
