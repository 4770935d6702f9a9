v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dsm_ota2 -- second op-amp, two-stage Miller} -1300 -580 0 0 0.6 0.6 {}
C {ipin.sym} -1300 -200 0 0 {name=p1 lab=vgp}
C {ipin.sym} -1300 -160 0 0 {name=p2 lab=vgn}
C {opin.sym} 2350 -200 0 0 {name=p3 lab=outp}
C {opin.sym} 2350 -160 0 0 {name=p4 lab=outn}
C {ipin.sym} -1300 -120 0 0 {name=p5 lab=vcm}
C {ipin.sym} -1300 -80 0 0 {name=p6 lab=v1cm}
C {ipin.sym} -1300 0 0 0 {name=p8 lab=pb}
C {ipin.sym} -1300 40 0 0 {name=p9 lab=p1}
C {ipin.sym} -1300 80 0 0 {name=p10 lab=p1b}
C {ipin.sym} -1300 120 0 0 {name=p11 lab=p2}
C {ipin.sym} -1300 160 0 0 {name=p12 lab=p2b}
C {iopin.sym} 2350 -120 0 0 {name=p13 lab=vdd}
C {iopin.sym} 2350 -80 0 0 {name=p14 lab=vss}

N -780 -340 -720 -340 {lab=vdd}
N -720 -340 0 -340 {lab=vdd}
N 0 -340 720 -340 {lab=vdd}
N 720 -340 1400 -340 {lab=vdd}
N 1400 -340 1800 -340 {lab=vdd}
C {lab_pin.sym} -780 -340 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -780 160 -720 160 {lab=vss}
N -720 160 -180 160 {lab=vss}
N -180 160 180 160 {lab=vss}
N 180 160 720 160 {lab=vss}
N 720 160 1300 160 {lab=vss}
N 1300 160 1600 160 {lab=vss}
C {lab_pin.sym} -780 160 0 0 {name=l2 sig_type=std_logic lab=vss}

T {input stage} -120 -440 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -20 -280 0 0 {name=MT1 W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 0 -280 0 -310 {lab=vdd}
N 0 -310 0 -340 {lab=vdd}
N -40 -280 -60 -280 {lab=pb}
C {lab_pin.sym} -60 -280 0 0 {name=l3 sig_type=std_logic lab=pb}
N 0 -250 0 -220 {lab=ts}
T {four pb fingers, 20 uA tail} 10 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -140 0 0 {name=MI2 W=40 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -140 0 1 {name=MI1 W=40 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -180 -140 -180 -170 {lab=ts}
N -180 -170 -180 -220 {lab=ts}
N 180 -140 180 -170 {lab=ts}
N 180 -170 180 -220 {lab=ts}
N -180 -220 -90 -220 {lab=ts}
N -90 -220 0 -220 {lab=ts}
N 0 -220 180 -220 {lab=ts}
C {lab_wire.sym} -90 -220 0 0 {name=l4 sig_type=std_logic lab=ts}
N -220 -140 -240 -140 {lab=vgn}
C {lab_pin.sym} -240 -140 0 0 {name=l5 sig_type=std_logic lab=vgn}
N 220 -140 240 -140 {lab=vgp}
C {lab_pin.sym} 240 -140 0 1 {name=l6 sig_type=std_logic lab=vgp}
T {weak inversion for gm} 110 -200 0 1 0.2 0.2 {}
T {with the inputs near vss} 110 -188 0 1 0.2 0.2 {}
T {matches MI1} -110 -200 0 0 0.2 0.2 {}
N -180 -110 -180 -90 {lab=o1p}
N -180 -90 -180 0 {lab=o1p}
N -180 0 -180 30 {lab=o1p}
N 180 -110 180 -90 {lab=o1n}
N 180 -90 180 0 {lab=o1n}
N 180 0 180 30 {lab=o1n}
C {sky130_fd_pr/nfet_01v8.sym} -160 60 0 1 {name=ML2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 60 0 0 {name=ML1 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -180 60 -180 90 {lab=vss}
N -180 90 -180 160 {lab=vss}
N 180 60 180 90 {lab=vss}
N 180 90 180 160 {lab=vss}
N -140 60 -70 60 {lab=cmg}
N -70 60 140 60 {lab=cmg}
C {lab_wire.sym} -70 60 0 0 {name=l7 sig_type=std_logic lab=cmg}
T {copy of MD1, 10 uA} -190 92 0 1 0.2 0.2 {}
T {copy of MD1, 10 uA} 190 92 0 0 0.2 0.2 {}

T {output stage (outp)} -1000 -440 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 -180 0 1 {name=MP1 W=24 L=1 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 0 0 1 {name=MS1 W=30 L=0.5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -720 -180 -720 -210 {lab=vdd}
N -720 -210 -720 -340 {lab=vdd}
N -720 0 -720 30 {lab=vss}
N -720 30 -720 160 {lab=vss}
N -680 -180 -660 -180 {lab=cmc}
C {lab_pin.sym} -660 -180 0 1 {name=l8 sig_type=std_logic lab=cmc}
N -720 -150 -720 -120 {lab=d2p}
N -720 -120 -720 -90 {lab=d2p}
N -720 -90 -720 -30 {lab=d2p}
N -680 0 -260 0 {lab=o1p}
N -260 0 -180 0 {lab=o1p}
C {lab_wire.sym} -260 0 0 0 {name=l9 sig_type=std_logic lab=o1p}
C {sky130_fd_pr/res_generic_m1.sym} -860 -120 1 1 {name=RB2 W=1 L=8 model=res_generic_m1 mult=1}
N -720 -120 -780 -120 {lab=d2p}
N -780 -120 -830 -120 {lab=d2p}
C {lab_wire.sym} -780 -120 0 0 {name=l10 sig_type=std_logic lab=d2p}
N -890 -120 -960 -120 {lab=outp}
C {lab_pin.sym} -960 -120 0 0 {name=l11 sig_type=std_logic lab=outp}
T {six pb fingers, so cmc settles near pb} -730 -232 0 1 0.2 0.2 {}
T {six v1cm fingers, 30 uA} -730 28 0 1 0.2 0.2 {}
T {loop-break point, about 1 ohm} -960 -104 0 0 0.2 0.2 {}

T {Miller compensation} -600 -262 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -560 -90 1 1 {name=CC1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -380 -90 1 1 {name=RZ1 W=0.69 L=4 model=res_high_po spiceprefix=X mult=1}
N -720 -90 -590 -90 {lab=d2p}
N -530 -90 -450 -90 {lab=zp}
N -450 -90 -410 -90 {lab=zp}
C {lab_wire.sym} -450 -90 0 0 {name=l12 sig_type=std_logic lab=zp}
N -350 -90 -180 -90 {lab=o1p}
N -380 -70 -380 -50 {lab=vss}
C {lab_pin.sym} -380 -50 0 0 {name=l13 sig_type=std_logic lab=vss}
T {0.5 pF} -525 -112 0 0 0.2 0.2 {}
T {about 1/gm of MS1, cancels} -370 -66 0 0 0.2 0.2 {}
T {the right-half-plane zero} -370 -54 0 0 0.2 0.2 {}

T {output stage (outn)} 560 -440 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -180 0 0 {name=MP2 W=24 L=1 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=MS2 W=30 L=0.5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 720 -180 720 -210 {lab=vdd}
N 720 -210 720 -340 {lab=vdd}
N 720 0 720 30 {lab=vss}
N 720 30 720 160 {lab=vss}
N 680 -180 660 -180 {lab=cmc}
C {lab_pin.sym} 660 -180 0 0 {name=l14 sig_type=std_logic lab=cmc}
N 720 -150 720 -120 {lab=d2n}
N 720 -120 720 -90 {lab=d2n}
N 720 -90 720 -30 {lab=d2n}
N 680 0 260 0 {lab=o1n}
N 260 0 180 0 {lab=o1n}
C {lab_wire.sym} 260 0 0 0 {name=l15 sig_type=std_logic lab=o1n}
C {sky130_fd_pr/res_generic_m1.sym} 860 -120 3 0 {name=RB3 W=1 L=8 model=res_generic_m1 mult=1}
N 720 -120 800 -120 {lab=d2n}
N 800 -120 830 -120 {lab=d2n}
C {lab_wire.sym} 800 -120 0 0 {name=l16 sig_type=std_logic lab=d2n}
N 890 -120 960 -120 {lab=outn}
C {lab_pin.sym} 960 -120 0 1 {name=l17 sig_type=std_logic lab=outn}
T {six pb fingers, so cmc settles near pb} 730 -232 0 0 0.2 0.2 {}
T {six v1cm fingers, 30 uA} 730 28 0 0 0.2 0.2 {}
T {loop-break point, about 1 ohm} 960 -104 0 1 0.2 0.2 {}

T {Miller compensation} 400 -262 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -90 3 0 {name=CC2 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 380 -90 3 0 {name=RZ2 W=0.69 L=4 model=res_high_po spiceprefix=X mult=1}
N 720 -90 590 -90 {lab=d2n}
N 530 -90 450 -90 {lab=zn}
N 450 -90 410 -90 {lab=zn}
C {lab_wire.sym} 450 -90 0 0 {name=l18 sig_type=std_logic lab=zn}
N 350 -90 180 -90 {lab=o1n}
N 380 -70 380 -50 {lab=vss}
C {lab_pin.sym} 380 -50 0 1 {name=l19 sig_type=std_logic lab=vss}
T {0.5 pF} 600 -112 0 0 0.2 0.2 {}
T {about 1/gm of MS2} 370 -66 0 1 0.2 0.2 {}

T {first-stage common mode} 1200 -440 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -280 0 0 {name=MT2 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1400 -280 1400 -310 {lab=vdd}
N 1400 -310 1400 -340 {lab=vdd}
N 1360 -280 1340 -280 {lab=pb}
C {lab_pin.sym} 1340 -280 0 0 {name=l20 sig_type=std_logic lab=pb}
N 1400 -250 1400 -220 {lab=tc1}
T {two pb fingers, 10 uA} 1410 -252 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -140 0 0 {name=MC1 W=20 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 -140 0 1 {name=MC2 W=20 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1300 -140 1300 -170 {lab=tc1}
N 1300 -170 1300 -220 {lab=tc1}
N 1500 -140 1500 -170 {lab=tc1}
N 1500 -170 1500 -220 {lab=tc1}
N 1300 -220 1350 -220 {lab=tc1}
N 1350 -220 1400 -220 {lab=tc1}
N 1400 -220 1500 -220 {lab=tc1}
C {lab_wire.sym} 1350 -220 0 0 {name=l21 sig_type=std_logic lab=tc1}
N 1260 -140 1240 -140 {lab=o1p}
C {lab_pin.sym} 1240 -140 0 0 {name=l22 sig_type=std_logic lab=o1p}
N 1540 -140 1600 -140 {lab=v1cm}
N 1600 -140 1660 -140 {lab=v1cm}
C {lab_wire.sym} 1600 -140 0 0 {name=l23 sig_type=std_logic lab=v1cm}
T {LVT leaves the tail 0.47 V} 1310 -100 0 0 0.2 0.2 {}
T {at ss_cold with gates at v1cm} 1310 -88 0 0 0.2 0.2 {}
T {reference side of MC1} 1490 -60 0 1 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1780 -280 0 0 {name=MT3 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1800 -280 1800 -310 {lab=vdd}
N 1800 -310 1800 -340 {lab=vdd}
N 1760 -280 1740 -280 {lab=pb}
C {lab_pin.sym} 1740 -280 0 0 {name=l24 sig_type=std_logic lab=pb}
N 1800 -250 1800 -220 {lab=tc2}
T {two pb fingers, 10 uA} 1810 -252 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -140 0 0 {name=MC4 W=20 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -140 0 1 {name=MC3 W=20 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1700 -140 1700 -170 {lab=tc2}
N 1700 -170 1700 -220 {lab=tc2}
N 1900 -140 1900 -170 {lab=tc2}
N 1900 -170 1900 -220 {lab=tc2}
N 1700 -220 1750 -220 {lab=tc2}
N 1750 -220 1800 -220 {lab=tc2}
N 1800 -220 1900 -220 {lab=tc2}
C {lab_wire.sym} 1750 -220 0 0 {name=l25 sig_type=std_logic lab=tc2}
N 1940 -140 1960 -140 {lab=o1n}
C {lab_pin.sym} 1960 -140 0 1 {name=l26 sig_type=std_logic lab=o1n}
N 1900 -110 1900 -90 {lab=cmx}
C {lab_pin.sym} 1900 -90 0 1 {name=l27 sig_type=std_logic lab=cmx}
T {reference side of MC3} 1710 -60 0 0 0.2 0.2 {}
T {matches MC1} 1890 -100 0 1 0.2 0.2 {}

N 1500 -110 1500 -80 {lab=cmd}
N 1700 -110 1700 -80 {lab=cmd}
N 1500 -80 1550 -80 {lab=cmd}
N 1550 -80 1600 -80 {lab=cmd}
N 1600 -80 1700 -80 {lab=cmd}
C {lab_wire.sym} 1550 -80 0 0 {name=l28 sig_type=std_logic lab=cmd}
N 1600 -80 1600 -20 {lab=cmd}
N 1600 -20 1600 10 {lab=cmd}
C {sky130_fd_pr/nfet_01v8.sym} 1620 40 0 1 {name=MD1 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1600 -20 1660 -20 {lab=cmd}
N 1660 -20 1660 40 {lab=cmd}
N 1640 40 1660 40 {lab=cmd}
N 1600 40 1600 70 {lab=vss}
N 1600 70 1600 160 {lab=vss}
C {sky130_fd_pr/res_generic_m1.sym} 1730 20 0 0 {name=RB1 W=1 L=8 model=res_generic_m1 mult=1}
N 1660 -20 1730 -20 {lab=cmd}
N 1730 -20 1730 -10 {lab=cmd}
N 1730 50 1730 70 {lab=cmg}
C {lab_pin.sym} 1730 70 0 0 {name=l29 sig_type=std_logic lab=cmg}
T {carries 10 uA when o1p} 1590 72 0 1 0.2 0.2 {}
T {and o1n sit at v1cm} 1590 84 0 1 0.2 0.2 {}
T {loop-break point, about 1 ohm} 1745 56 0 0 0.2 0.2 {}

N 1300 -110 1300 -60 {lab=cmx}
N 1300 -60 1300 -20 {lab=cmx}
N 1300 -20 1300 10 {lab=cmx}
C {lab_wire.sym} 1300 -60 0 0 {name=l30 sig_type=std_logic lab=cmx}
C {sky130_fd_pr/nfet_01v8.sym} 1280 40 0 0 {name=MD2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1300 -20 1240 -20 {lab=cmx}
N 1240 -20 1240 40 {lab=cmx}
N 1240 40 1260 40 {lab=cmx}
N 1300 40 1300 70 {lab=vss}
N 1300 70 1300 160 {lab=vss}
T {gives MC1 and MC3} 1310 72 0 0 0.2 0.2 {}
T {the drain voltage of} 1310 84 0 0 0.2 0.2 {}
T {MC2 and MC4} 1310 96 0 0 0.2 0.2 {}

T {output CMFB refresh} -1000 260 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 420 2 0 {name=MW2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -580 420 0 0 {name=MW1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -280 420 0 1 {name=MW9 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -60 420 2 1 {name=MW10 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -820 390 -820 370 {lab=lp}
N -560 390 -560 370 {lab=lp}
N -300 390 -300 370 {lab=lp}
N -40 390 -40 370 {lab=lp}
N -820 370 -560 370 {lab=lp}
N -560 370 -300 370 {lab=lp}
N -300 370 -40 370 {lab=lp}
N -40 370 60 370 {lab=lp}
N 60 370 170 370 {lab=lp}
C {lab_wire.sym} 60 370 0 0 {name=l31 sig_type=std_logic lab=lp}
N -820 450 -820 470 {lab=outp}
N -560 450 -560 470 {lab=outp}
N -820 470 -560 470 {lab=outp}
N -900 470 -820 470 {lab=outp}
C {lab_pin.sym} -900 470 0 0 {name=l32 sig_type=std_logic lab=outp}
N -300 450 -300 470 {lab=vcm}
N -40 450 -40 470 {lab=vcm}
N -300 470 -40 470 {lab=vcm}
N -40 470 40 470 {lab=vcm}
C {lab_pin.sym} 40 470 0 1 {name=l33 sig_type=std_logic lab=vcm}
N -940 420 -820 420 {lab=vdd}
C {lab_pin.sym} -940 420 0 0 {name=l34 sig_type=std_logic lab=vdd}
N -560 420 -420 420 {lab=vss}
N -420 420 -300 420 {lab=vss}
C {lab_wire.sym} -420 420 0 0 {name=l35 sig_type=std_logic lab=vss}
N -40 420 80 420 {lab=vdd}
C {lab_pin.sym} 80 420 0 1 {name=l36 sig_type=std_logic lab=vdd}
N -780 420 -760 420 {lab=p2b}
C {lab_pin.sym} -760 420 0 1 {name=l37 sig_type=std_logic lab=p2b}
N -620 420 -600 420 {lab=p2}
C {lab_pin.sym} -620 420 0 0 {name=l38 sig_type=std_logic lab=p2}
N -260 420 -240 420 {lab=p1}
C {lab_pin.sym} -240 420 0 1 {name=l39 sig_type=std_logic lab=p1}
N -100 420 -80 420 {lab=p1b}
C {lab_pin.sym} -100 420 0 0 {name=l40 sig_type=std_logic lab=p1b}
T {output swings to 1.35 V} -820 482 0 1 0.2 0.2 {}
T {small, the cap is 50 fF} -560 482 0 0 0.2 0.2 {}
T {small, the cap is 50 fF} -300 482 0 1 0.2 0.2 {}
T {vcm is mid-rail} -40 482 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 200 370 3 0 {name=CR1 model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
T {half the sense cap, refreshed in p1} 240 340 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 500 420 2 0 {name=MW4 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 420 0 0 {name=MW3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1020 420 0 1 {name=MW11 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1240 420 2 1 {name=MW12 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 230 370 360 370 {lab=rp}
N 360 370 480 370 {lab=rp}
C {lab_wire.sym} 360 370 0 0 {name=l41 sig_type=std_logic lab=rp}
N 480 390 480 370 {lab=rp}
N 740 390 740 370 {lab=rp}
N 1000 390 1000 370 {lab=rp}
N 1260 390 1260 370 {lab=rp}
N 480 370 740 370 {lab=rp}
N 740 370 1000 370 {lab=rp}
N 1000 370 1260 370 {lab=rp}
N 480 450 480 470 {lab=cmc}
N 740 450 740 470 {lab=cmc}
N 480 470 740 470 {lab=cmc}
N 400 470 480 470 {lab=cmc}
C {lab_pin.sym} 400 470 0 0 {name=l42 sig_type=std_logic lab=cmc}
N 1000 450 1000 470 {lab=pb}
N 1260 450 1260 470 {lab=pb}
N 1000 470 1260 470 {lab=pb}
N 1260 470 1340 470 {lab=pb}
C {lab_pin.sym} 1340 470 0 1 {name=l43 sig_type=std_logic lab=pb}
N 360 420 480 420 {lab=vdd}
C {lab_pin.sym} 360 420 0 0 {name=l44 sig_type=std_logic lab=vdd}
N 740 420 880 420 {lab=vss}
N 880 420 1000 420 {lab=vss}
C {lab_wire.sym} 880 420 0 0 {name=l45 sig_type=std_logic lab=vss}
N 1260 420 1380 420 {lab=vdd}
C {lab_pin.sym} 1380 420 0 1 {name=l46 sig_type=std_logic lab=vdd}
N 520 420 540 420 {lab=p2b}
C {lab_pin.sym} 540 420 0 1 {name=l47 sig_type=std_logic lab=p2b}
N 680 420 700 420 {lab=p2}
C {lab_pin.sym} 680 420 0 0 {name=l48 sig_type=std_logic lab=p2}
N 1040 420 1060 420 {lab=p1}
C {lab_pin.sym} 1060 420 0 1 {name=l49 sig_type=std_logic lab=p1}
N 1200 420 1220 420 {lab=p1b}
C {lab_pin.sym} 1200 420 0 0 {name=l50 sig_type=std_logic lab=p1b}
T {cmc reaches 0.8 V at ff_cold} 480 482 0 1 0.2 0.2 {}
T {small, the cap is 50 fF} 740 482 0 0 0.2 0.2 {}
T {pb is 0.4 V at ss_cold} 1000 482 0 1 0.2 0.2 {}
T {pb is 0.8 V at ff_cold} 1260 482 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -800 720 2 0 {name=MW6 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -580 720 0 0 {name=MW5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -280 720 0 1 {name=MW13 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -60 720 2 1 {name=MW14 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -820 690 -820 670 {lab=ln}
N -560 690 -560 670 {lab=ln}
N -300 690 -300 670 {lab=ln}
N -40 690 -40 670 {lab=ln}
N -820 670 -560 670 {lab=ln}
N -560 670 -300 670 {lab=ln}
N -300 670 -40 670 {lab=ln}
N -40 670 60 670 {lab=ln}
N 60 670 170 670 {lab=ln}
C {lab_wire.sym} 60 670 0 0 {name=l51 sig_type=std_logic lab=ln}
N -820 750 -820 770 {lab=outn}
N -560 750 -560 770 {lab=outn}
N -820 770 -560 770 {lab=outn}
N -900 770 -820 770 {lab=outn}
C {lab_pin.sym} -900 770 0 0 {name=l52 sig_type=std_logic lab=outn}
N -300 750 -300 770 {lab=vcm}
N -40 750 -40 770 {lab=vcm}
N -300 770 -40 770 {lab=vcm}
N -40 770 40 770 {lab=vcm}
C {lab_pin.sym} 40 770 0 1 {name=l53 sig_type=std_logic lab=vcm}
N -940 720 -820 720 {lab=vdd}
C {lab_pin.sym} -940 720 0 0 {name=l54 sig_type=std_logic lab=vdd}
N -560 720 -420 720 {lab=vss}
N -420 720 -300 720 {lab=vss}
C {lab_wire.sym} -420 720 0 0 {name=l55 sig_type=std_logic lab=vss}
N -40 720 80 720 {lab=vdd}
C {lab_pin.sym} 80 720 0 1 {name=l56 sig_type=std_logic lab=vdd}
N -780 720 -760 720 {lab=p2b}
C {lab_pin.sym} -760 720 0 1 {name=l57 sig_type=std_logic lab=p2b}
N -620 720 -600 720 {lab=p2}
C {lab_pin.sym} -620 720 0 0 {name=l58 sig_type=std_logic lab=p2}
N -260 720 -240 720 {lab=p1}
C {lab_pin.sym} -240 720 0 1 {name=l59 sig_type=std_logic lab=p1}
N -100 720 -80 720 {lab=p1b}
C {lab_pin.sym} -100 720 0 0 {name=l60 sig_type=std_logic lab=p1b}
T {as MW2} -820 782 0 1 0.2 0.2 {}
T {as MW1} -560 782 0 0 0.2 0.2 {}
T {as MW9} -300 782 0 1 0.2 0.2 {}
T {as MW10} -40 782 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 200 670 3 0 {name=CR2 model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
T {half the sense cap, refreshed in p1} 240 640 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 500 720 2 0 {name=MW8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 720 0 0 {name=MW7 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1020 720 0 1 {name=MW15 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1240 720 2 1 {name=MW16 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 230 670 360 670 {lab=rn}
N 360 670 480 670 {lab=rn}
C {lab_wire.sym} 360 670 0 0 {name=l61 sig_type=std_logic lab=rn}
N 480 690 480 670 {lab=rn}
N 740 690 740 670 {lab=rn}
N 1000 690 1000 670 {lab=rn}
N 1260 690 1260 670 {lab=rn}
N 480 670 740 670 {lab=rn}
N 740 670 1000 670 {lab=rn}
N 1000 670 1260 670 {lab=rn}
N 480 750 480 770 {lab=cmc}
N 740 750 740 770 {lab=cmc}
N 480 770 740 770 {lab=cmc}
N 400 770 480 770 {lab=cmc}
C {lab_pin.sym} 400 770 0 0 {name=l62 sig_type=std_logic lab=cmc}
N 1000 750 1000 770 {lab=pb}
N 1260 750 1260 770 {lab=pb}
N 1000 770 1260 770 {lab=pb}
N 1260 770 1340 770 {lab=pb}
C {lab_pin.sym} 1340 770 0 1 {name=l63 sig_type=std_logic lab=pb}
N 360 720 480 720 {lab=vdd}
C {lab_pin.sym} 360 720 0 0 {name=l64 sig_type=std_logic lab=vdd}
N 740 720 880 720 {lab=vss}
N 880 720 1000 720 {lab=vss}
C {lab_wire.sym} 880 720 0 0 {name=l65 sig_type=std_logic lab=vss}
N 1260 720 1380 720 {lab=vdd}
C {lab_pin.sym} 1380 720 0 1 {name=l66 sig_type=std_logic lab=vdd}
N 520 720 540 720 {lab=p2b}
C {lab_pin.sym} 540 720 0 1 {name=l67 sig_type=std_logic lab=p2b}
N 680 720 700 720 {lab=p2}
C {lab_pin.sym} 680 720 0 0 {name=l68 sig_type=std_logic lab=p2}
N 1040 720 1060 720 {lab=p1}
C {lab_pin.sym} 1060 720 0 1 {name=l69 sig_type=std_logic lab=p1}
N 1200 720 1220 720 {lab=p1b}
C {lab_pin.sym} 1200 720 0 0 {name=l70 sig_type=std_logic lab=p1b}
T {as MW4} 480 782 0 1 0.2 0.2 {}
T {as MW3} 740 782 0 0 0.2 0.2 {}
T {as MW11} 1000 782 0 1 0.2 0.2 {}
T {as MW12} 1260 782 0 0 0.2 0.2 {}

T {output CMFB sense} 1500 260 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 420 0 0 {name=CS1 model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 420 0 0 {name=CS2 model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 420 0 0 {name=CS3 model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 420 0 0 {name=CS4 model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
N 1560 390 1560 370 {lab=outp}
N 1740 390 1740 370 {lab=outp}
N 1480 370 1560 370 {lab=outp}
N 1560 370 1740 370 {lab=outp}
C {lab_pin.sym} 1480 370 0 0 {name=l71 sig_type=std_logic lab=outp}
N 1920 390 1920 370 {lab=outn}
N 2100 390 2100 370 {lab=outn}
N 1920 370 2100 370 {lab=outn}
N 2100 370 2180 370 {lab=outn}
C {lab_pin.sym} 2180 370 0 1 {name=l72 sig_type=std_logic lab=outn}
N 1560 450 1560 470 {lab=cmc}
N 1740 450 1740 470 {lab=cmc}
N 1920 450 1920 470 {lab=cmc}
N 2100 450 2100 470 {lab=cmc}
N 1560 470 1740 470 {lab=cmc}
N 1740 470 1920 470 {lab=cmc}
N 1920 470 2100 470 {lab=cmc}
N 2100 470 2180 470 {lab=cmc}
C {lab_pin.sym} 2180 470 0 1 {name=l73 sig_type=std_logic lab=cmc}
T {50 fF unit} 1530 482 0 0 0.2 0.2 {}
T {50 fF unit} 1710 482 0 0 0.2 0.2 {}
T {50 fF unit} 1890 482 0 0 0.2 0.2 {}
T {50 fF unit} 2070 482 0 0 0.2 0.2 {}
