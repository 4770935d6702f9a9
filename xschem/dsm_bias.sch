v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dsm_bias -- mirror bias tree and common-mode levels} -300 -580 0 0 0.6 0.6 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=ibias}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=refp}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=refn}
C {opin.sym} 3300 -100 0 0 {name=p4 lab=nb}
C {opin.sym} 3300 -60 0 0 {name=p5 lab=pb}
C {opin.sym} 3300 -20 0 0 {name=p6 lab=ntrim}
C {opin.sym} 3300 20 0 0 {name=p7 lab=vcm}
C {opin.sym} 3300 60 0 0 {name=p8 lab=v1cm}
C {iopin.sym} 3300 100 0 0 {name=p9 lab=vdd}
C {iopin.sym} 3300 140 0 0 {name=p10 lab=vss}

N 260 -140 320 -140 {lab=vdd}
N 320 -140 660 -140 {lab=vdd}
N 660 -140 1020 -140 {lab=vdd}
C {lab_pin.sym} 260 -140 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -160 140 -100 140 {lab=vss}
N -100 140 60 140 {lab=vss}
N 60 140 320 140 {lab=vss}
N 320 140 460 140 {lab=vss}
N 460 140 660 140 {lab=vss}
N 660 140 780 140 {lab=vss}
N 780 140 1020 140 {lab=vss}
N 1020 140 1140 140 {lab=vss}
C {lab_pin.sym} -160 140 0 0 {name=l2 sig_type=std_logic lab=vss}

T {input diode} 0 -240 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_generic_m1.sym} 60 -100 0 0 {name=RW1 W=0.5 L=10 model=res_generic_m1 mult=1}
N 60 -130 60 -150 {lab=ibias}
C {lab_pin.sym} 60 -150 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {sky130_fd_pr/nfet_01v8.sym} 80 60 0 1 {name=MN1 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 60 -70 60 -30 {lab=nb}
N 60 -30 60 10 {lab=nb}
N 60 10 60 30 {lab=nb}
N 60 10 140 10 {lab=nb}
N 140 10 140 60 {lab=nb}
N 100 60 140 60 {lab=nb}
N 140 60 220 60 {lab=nb}
N 220 60 280 60 {lab=nb}
C {lab_wire.sym} 220 60 0 0 {name=l4 sig_type=std_logic lab=nb}
N 60 60 60 90 {lab=vss}
N 60 90 60 140 {lab=vss}
C {capa.sym} -100 0 0 0 {name=CW1 m=1 value=10f}
N -100 -30 60 -30 {lab=nb}
N -100 30 -100 140 {lab=vss}
T {pad route into the diode, 2.5 ohm} 75 -168 0 0 0.2 0.2 {}
T {nb reference finger, 10 uA} 50 92 0 1 0.2 0.2 {}
T {estimated wire load} -85 20 0 0 0.2 0.2 {}

T {pmos reference} 240 -240 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MN2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 340 -60 0 1 {name=MP1 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 320 -30 320 0 {lab=pb}
N 320 0 320 30 {lab=pb}
N 320 0 380 0 {lab=pb}
N 380 0 380 -60 {lab=pb}
N 360 -60 380 -60 {lab=pb}
N 380 -60 460 -60 {lab=pb}
N 460 -60 540 -60 {lab=pb}
N 540 -60 620 -60 {lab=pb}
C {lab_wire.sym} 540 -60 0 0 {name=l5 sig_type=std_logic lab=pb}
N 320 -60 320 -90 {lab=vdd}
N 320 -90 320 -140 {lab=vdd}
N 320 60 320 90 {lab=vss}
N 320 90 320 140 {lab=vss}
C {capa.sym} 460 -10 0 0 {name=CW2 m=1 value=10f}
N 460 -60 460 -40 {lab=pb}
N 460 20 460 140 {lab=vss}
T {pb diode, two 5 uA fingers} 310 -30 0 1 0.2 0.2 {}
T {one nb finger, 10 uA} 330 92 0 0 0.2 0.2 {}
T {into the pb diode} 330 104 0 0 0.2 0.2 {}
T {estimated wire load} 475 12 0 0 0.2 0.2 {}

T {v1cm replica} 580 -240 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -60 0 0 {name=MP2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 60 0 1 {name=MN3 W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 660 -30 660 0 {lab=v1cm}
N 660 0 660 30 {lab=v1cm}
N 660 0 720 0 {lab=v1cm}
N 720 0 720 60 {lab=v1cm}
N 700 60 720 60 {lab=v1cm}
N 720 0 780 0 {lab=v1cm}
N 780 0 840 0 {lab=v1cm}
C {lab_pin.sym} 840 0 0 1 {name=l6 sig_type=std_logic lab=v1cm}
N 660 -60 660 -90 {lab=vdd}
N 660 -90 660 -140 {lab=vdd}
N 660 60 660 90 {lab=vss}
N 660 90 660 140 {lab=vss}
C {capa.sym} 780 60 0 0 {name=CW3 m=1 value=5f}
N 780 30 780 0 {lab=v1cm}
N 780 90 780 140 {lab=vss}
T {one pb finger, 5 uA} 670 -30 0 0 0.2 0.2 {}
T {copy of one second-stage} 650 92 0 1 0.2 0.2 {}
T {finger of the op-amps} 650 104 0 1 0.2 0.2 {}
T {estimated wire load} 795 80 0 0 0.2 0.2 {}

T {trim reference} 940 -240 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -60 0 0 {name=MP3 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 60 0 1 {name=MU[33:0] W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 980 -60 960 -60 {lab=pb}
C {lab_pin.sym} 960 -60 0 0 {name=l7 sig_type=std_logic lab=pb}
N 1020 -30 1020 0 {lab=ntrim}
N 1020 0 1020 30 {lab=ntrim}
N 1020 0 1080 0 {lab=ntrim}
N 1080 0 1080 60 {lab=ntrim}
N 1060 60 1080 60 {lab=ntrim}
N 1080 0 1140 0 {lab=ntrim}
N 1140 0 1200 0 {lab=ntrim}
C {lab_pin.sym} 1200 0 0 1 {name=l8 sig_type=std_logic lab=ntrim}
N 1020 -60 1020 -90 {lab=vdd}
N 1020 -90 1020 -140 {lab=vdd}
N 1020 60 1020 90 {lab=vss}
N 1020 90 1020 140 {lab=vss}
C {capa.sym} 1140 60 0 0 {name=CW4 m=1 value=5f}
N 1140 30 1140 0 {lab=ntrim}
N 1140 90 1140 140 {lab=vss}
T {one pb finger, 5 uA} 1030 -30 0 0 0.2 0.2 {}
T {34 trim units, I_u = 5 uA / 34 = 147 nA} 1010 112 0 1 0.2 0.2 {}
T {estimated wire load} 1155 80 0 0 0.2 0.2 {}

T {bias decoupling} 1300 -240 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=CD1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
N 1400 -30 1400 -50 {lab=nb}
C {lab_pin.sym} 1400 -50 0 0 {name=l9 sig_type=std_logic lab=nb}
N 1400 30 1400 50 {lab=vss}
C {lab_pin.sym} 1400 50 0 0 {name=l10 sig_type=std_logic lab=vss}
T {0.5 pF holds nb} 1360 70 0 0 0.2 0.2 {}
T {against gate kick} 1360 82 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 0 0 0 {name=CD2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
N 1580 -30 1580 -50 {lab=vdd}
C {lab_pin.sym} 1580 -50 0 0 {name=l11 sig_type=std_logic lab=vdd}
N 1580 30 1580 50 {lab=pb}
C {lab_pin.sym} 1580 50 0 0 {name=l12 sig_type=std_logic lab=pb}
T {0.5 pF ties pb} 1540 70 0 0 0.2 0.2 {}
T {to the pfet sources} 1540 82 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 0 0 0 {name=CD3 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
N 1760 -30 1760 -50 {lab=v1cm}
C {lab_pin.sym} 1760 -50 0 0 {name=l13 sig_type=std_logic lab=v1cm}
N 1760 30 1760 50 {lab=vss}
C {lab_pin.sym} 1760 50 0 0 {name=l14 sig_type=std_logic lab=vss}
T {0.5 pF, v1cm feeds} 1720 70 0 0 0.2 0.2 {}
T {sampled CM loops} 1720 82 0 0 0.2 0.2 {}

T {vcm divider} 2000 -500 0 0 0.4 0.4 {}
N 2100 -380 2100 -400 {lab=refp}
C {lab_pin.sym} 2100 -400 0 1 {name=l15 sig_type=std_logic lab=refp}
C {sky130_fd_pr/res_high_po.sym} 2100 -350 0 0 {name=RV1 W=0.69 L=52 model=res_high_po spiceprefix=X mult=1}
N 2100 -320 2100 -300 {lab=va}
N 2100 -300 2100 -280 {lab=va}
N 2100 -300 2160 -300 {lab=va}
C {lab_pin.sym} 2160 -300 0 1 {name=l16 sig_type=std_logic lab=va}
C {sky130_fd_pr/res_high_po.sym} 2100 -250 0 0 {name=RV2 W=0.69 L=52 model=res_high_po spiceprefix=X mult=1}
N 2100 -220 2100 -200 {lab=vb}
N 2100 -200 2100 -180 {lab=vb}
N 2100 -200 2160 -200 {lab=vb}
C {lab_pin.sym} 2160 -200 0 1 {name=l17 sig_type=std_logic lab=vb}
C {sky130_fd_pr/res_high_po.sym} 2100 -150 0 0 {name=RV3 W=0.69 L=52 model=res_high_po spiceprefix=X mult=1}
N 2100 -120 2100 -100 {lab=vc}
N 2100 -100 2100 -80 {lab=vc}
N 2100 -100 2160 -100 {lab=vc}
C {lab_pin.sym} 2160 -100 0 1 {name=l18 sig_type=std_logic lab=vc}
C {sky130_fd_pr/res_high_po.sym} 2100 -50 0 0 {name=RV4 W=0.69 L=52 model=res_high_po spiceprefix=X mult=1}
N 2100 -20 2100 0 {lab=vcm}
N 2100 0 2100 20 {lab=vcm}
N 2100 0 2220 0 {lab=vcm}
N 2220 0 2300 0 {lab=vcm}
C {lab_wire.sym} 2220 0 0 0 {name=l19 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/res_high_po.sym} 2100 50 0 0 {name=RV5 W=0.69 L=52 model=res_high_po spiceprefix=X mult=1}
N 2100 80 2100 100 {lab=vd}
N 2100 100 2100 120 {lab=vd}
N 2100 100 2160 100 {lab=vd}
C {lab_pin.sym} 2160 100 0 1 {name=l20 sig_type=std_logic lab=vd}
C {sky130_fd_pr/res_high_po.sym} 2100 150 0 0 {name=RV6 W=0.69 L=52 model=res_high_po spiceprefix=X mult=1}
N 2100 180 2100 200 {lab=ve}
N 2100 200 2100 220 {lab=ve}
N 2100 200 2160 200 {lab=ve}
C {lab_pin.sym} 2160 200 0 1 {name=l21 sig_type=std_logic lab=ve}
C {sky130_fd_pr/res_high_po.sym} 2100 250 0 0 {name=RV7 W=0.69 L=52 model=res_high_po spiceprefix=X mult=1}
N 2100 280 2100 300 {lab=vf}
N 2100 300 2100 320 {lab=vf}
N 2100 300 2160 300 {lab=vf}
C {lab_pin.sym} 2160 300 0 1 {name=l22 sig_type=std_logic lab=vf}
C {sky130_fd_pr/res_high_po.sym} 2100 350 0 0 {name=RV8 W=0.69 L=52 model=res_high_po spiceprefix=X mult=1}
N 2100 380 2100 400 {lab=refn}
C {lab_pin.sym} 2100 400 0 1 {name=l23 sig_type=std_logic lab=refn}
N 2080 -350 2060 -350 {lab=vss}
N 2080 -250 2060 -250 {lab=vss}
N 2080 -150 2060 -150 {lab=vss}
N 2080 -50 2060 -50 {lab=vss}
N 2080 50 2060 50 {lab=vss}
N 2080 150 2060 150 {lab=vss}
N 2080 250 2060 250 {lab=vss}
N 2080 350 2060 350 {lab=vss}
N 2060 -350 2060 -250 {lab=vss}
N 2060 -250 2060 -150 {lab=vss}
N 2060 -150 2060 -50 {lab=vss}
N 2060 -50 2060 50 {lab=vss}
N 2060 50 2060 150 {lab=vss}
N 2060 150 2060 250 {lab=vss}
N 2060 250 2060 350 {lab=vss}
N 2060 350 2060 400 {lab=vss}
C {lab_pin.sym} 2060 400 0 0 {name=l24 sig_type=std_logic lab=vss}
T {25 kohm segment, 5 uA from refp to refn} 2200 -365 0 0 0.2 0.2 {}
T {25 kohm} 2200 -265 0 0 0.2 0.2 {}
T {25 kohm} 2200 -165 0 0 0.2 0.2 {}
T {25 kohm} 2200 -65 0 0 0.2 0.2 {}
T {25 kohm} 2200 35 0 0 0.2 0.2 {}
T {25 kohm} 2200 135 0 0 0.2 0.2 {}
T {25 kohm} 2200 235 0 0 0.2 0.2 {}
T {25 kohm} 2200 335 0 0 0.2 0.2 {}

T {vcm decoupling} 2360 -180 0 0 0.4 0.4 {}
N 2300 0 2300 -60 {lab=vcm}
N 2300 -60 2400 -60 {lab=vcm}
N 2400 -60 2580 -60 {lab=vcm}
N 2580 -60 2760 -60 {lab=vcm}
N 2760 -60 2940 -60 {lab=vcm}
N 2940 -60 3120 -60 {lab=vcm}
N 2400 60 2580 60 {lab=vss}
N 2580 60 2760 60 {lab=vss}
N 2760 60 2940 60 {lab=vss}
N 2940 60 3120 60 {lab=vss}
N 3120 60 3180 60 {lab=vss}
C {lab_pin.sym} 3180 60 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=CV1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
N 2400 -60 2400 -30 {lab=vcm}
N 2400 30 2400 60 {lab=vss}
T {1.25 pF of 5 pF against} 2360 75 0 0 0.2 0.2 {}
T {the Cs2 and CMFB kicks} 2360 87 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2580 0 0 0 {name=CV2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
N 2580 -60 2580 -30 {lab=vcm}
N 2580 30 2580 60 {lab=vss}
T {1.25 pF} 2560 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 0 0 0 {name=CV3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
N 2760 -60 2760 -30 {lab=vcm}
N 2760 30 2760 60 {lab=vss}
T {1.25 pF} 2740 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2940 0 0 0 {name=CV4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
N 2940 -60 2940 -30 {lab=vcm}
N 2940 30 2940 60 {lab=vss}
T {1.25 pF} 2920 75 0 0 0.2 0.2 {}
C {capa.sym} 3120 0 0 0 {name=CW5 m=1 value=10f}
N 3120 -60 3120 -30 {lab=vcm}
N 3120 30 3120 60 {lab=vss}
T {estimated wire load} 3080 75 0 0 0.2 0.2 {}
