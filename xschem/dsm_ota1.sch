v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dsm_ota1 -- first integrator two-stage Miller op-amp} -1600 -260 0 0 0.5 0.5 {}
T {input pair} -60 -90 0 0 0.4 0.4 {}
T {second stage} -1250 -90 0 0 0.4 0.4 {}
T {second stage} 960 -90 0 0 0.4 0.4 {}
T {first-stage CM amplifier} 1600 -90 0 0 0.4 0.4 {}
T {compensation} -770 320 0 0 0.4 0.4 {}
T {compensation} 640 320 0 0 0.4 0.4 {}
T {output loop-break points} -1395 380 0 0 0.4 0.4 {}
T {output loop-break points} 1130 380 0 0 0.4 0.4 {}
T {first-stage loads} -100 650 0 0 0.4 0.4 {}
T {output CMFB sense} -100 1150 0 0 0.4 0.4 {}
T {output CMFB refresh} -1000 1150 0 0 0.4 0.4 {}
T {output CMFB refresh} 800 1150 0 0 0.4 0.4 {}
C {devices/ipin.sym} -1600 120 0 0 {name=p1 lab=vgp}
C {devices/ipin.sym} -1600 170 0 0 {name=p2 lab=vgn}
C {devices/opin.sym} 2760 120 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 2760 170 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} 2760 220 0 0 {name=p5 lab=trimp}
C {devices/iopin.sym} 2760 270 0 0 {name=p6 lab=trimn}
C {devices/ipin.sym} -1600 220 0 0 {name=p7 lab=vcm}
C {devices/ipin.sym} -1600 270 0 0 {name=p8 lab=v1cm}
C {devices/ipin.sym} -1600 320 0 0 {name=p9 lab=pb}
C {devices/ipin.sym} -1600 370 0 0 {name=p10 lab=p1}
C {devices/ipin.sym} -1600 420 0 0 {name=p11 lab=p1b}
C {devices/ipin.sym} -1600 470 0 0 {name=p12 lab=p2}
C {devices/ipin.sym} -1600 520 0 0 {name=p13 lab=p2b}
C {devices/iopin.sym} -1600 0 0 1 {name=p14 lab=vdd}
C {devices/iopin.sym} -1600 900 0 1 {name=p15 lab=vss}

N -1600 0 2420 0 {lab=vdd}
N -1600 900 2180 900 {lab=vss}

N 0 0 0 70 {lab=vdd}
N 0 100 120 100 {lab=vdd}
N 120 100 120 0 {lab=vdd}
N -100 100 -40 100 {lab=pb}
C {devices/lab_pin.sym} -100 100 0 0 {name=l1 lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} -20 100 0 0 {name=MP3 W=192 L=4 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pb density at L=4,
high output resistance} 140 60 0 0 0.2 0.2 {}
N 0 130 0 190 {lab=tail}
N -180 190 0 190 {lab=tail}
N 0 190 180 190 {lab=tail}
N -180 190 -180 230 {lab=tail}
N 180 190 180 230 {lab=tail}
C {devices/lab_wire.sym} -100 190 0 0 {name=l2 lab=tail}
N -300 260 -220 260 {lab=vgp}
C {devices/lab_pin.sym} -300 260 0 0 {name=l3 lab=vgp}
N 220 260 300 260 {lab=vgn}
C {devices/lab_pin.sym} 300 260 0 1 {name=l4 lab=vgn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 260 0 0 {name=MP1 W=100 L=1 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 260 0 1 {name=MP2 W=100 L=1 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -180 260 -120 260 {lab=vdd}
C {devices/lab_pin.sym} -120 260 0 1 {name=l72 lab=vdd}
N 180 260 120 260 {lab=vdd}
C {devices/lab_pin.sym} 120 260 0 0 {name=l73 lab=vdd}
T {LVT leaves 0.40 V on the tail
at ss_cold, inputs near 0.49 V} -560 220 0 0 0.2 0.2 {}
T {bodies on vdd, so the body effect
lifts the tail where vdd is high
and the inputs lowest} -120 300 0 0 0.2 0.2 {}
T {100 um2 a side for 1/f,
weak inversion for gm} 350 220 0 0 0.2 0.2 {}

N -180 290 -180 380 {lab=trimn}
N -180 380 -180 720 {lab=trimn}
N -180 720 -180 790 {lab=trimn}
N -520 380 -180 380 {lab=trimn}
N -520 380 -520 410 {lab=trimn}
N -1040 720 -360 720 {lab=trimn}
N -360 720 -180 720 {lab=trimn}
C {devices/lab_wire.sym} -300 380 0 0 {name=l5 lab=trimn}
N 180 290 180 380 {lab=trimp}
N 180 380 180 720 {lab=trimp}
N 180 720 180 790 {lab=trimp}
N 180 380 520 380 {lab=trimp}
N 520 380 520 410 {lab=trimp}
N 180 720 360 720 {lab=trimp}
N 360 720 1040 720 {lab=trimp}
C {devices/lab_wire.sym} 300 380 0 0 {name=l6 lab=trimp}

N -180 850 -180 900 {lab=vss}
N -180 820 -290 820 {lab=vss}
N -290 780 -290 820 {lab=vss}
N -290 820 -290 900 {lab=vss}
N -360 720 -360 750 {lab=trimn}
N -360 810 -360 900 {lab=vss}
N -340 780 -290 780 {lab=vss}
N 180 850 180 900 {lab=vss}
N 180 820 290 820 {lab=vss}
N 290 780 290 820 {lab=vss}
N 290 820 290 900 {lab=vss}
N 360 720 360 750 {lab=trimp}
N 360 810 360 900 {lab=vss}
N 340 780 290 780 {lab=vss}
N -140 820 140 820 {lab=ng}
C {devices/lab_wire.sym} -30 820 0 0 {name=l7 lab=ng}
C {sky130_fd_pr/nfet_01v8.sym} -160 820 0 1 {name=MN1 W=24 L=10 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 820 0 0 {name=MN2 W=24 L=10 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -360 780 0 1 {name=RL1 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 360 780 0 0 {name=RL2 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
T {long, low gm, so 1/f
stays below the input pair's} -170 858 0 0 0.2 0.2 {}
T {matches MN1} 195 858 0 0 0.2 0.2 {}
T {1 Mohm sets the stage-1 CM resistance,
so the vg-to-tail loop stays below unity} -720 830 0 0 0.2 0.2 {}
T {matches RL1} 380 830 0 0 0.2 0.2 {}

N 1080 0 1080 170 {lab=vdd}
N 1080 200 1200 200 {lab=vdd}
N 1200 200 1200 0 {lab=vdd}
N 980 200 1040 200 {lab=cmc}
C {devices/lab_pin.sym} 980 200 0 0 {name=l8 lab=cmc}
N 1080 230 1080 440 {lab=d2p}
N 1080 440 1080 630 {lab=d2p}
N 1080 630 1080 690 {lab=d2p}
N 1080 750 1080 900 {lab=vss}
N 1080 720 1200 720 {lab=vss}
N 1200 720 1200 900 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 200 0 0 {name=MP10 W=32 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 720 0 0 {name=MN4 W=40 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {pb fingers, so cmc
rests near pb} 1220 140 0 0 0.2 0.2 {}
T {v1cm replica fingers,
8 x 5 uA} 1220 740 0 0 0.2 0.2 {}

N 440 440 500 440 {lab=vss}
C {devices/lab_pin.sym} 440 440 0 0 {name=l9 lab=vss}
N 520 470 520 500 {lab=zp}
N 520 500 640 500 {lab=zp}
N 640 500 860 500 {lab=zp}
N 640 500 640 530 {lab=zp}
N 860 500 860 530 {lab=zp}
C {devices/lab_wire.sym} 580 500 0 0 {name=l10 lab=zp}
N 640 590 640 630 {lab=d2p}
N 860 590 860 630 {lab=d2p}
N 640 630 860 630 {lab=d2p}
N 860 630 1080 630 {lab=d2p}
C {devices/lab_wire.sym} 960 630 0 0 {name=l11 lab=d2p}
C {sky130_fd_pr/res_high_po.sym} 520 440 0 0 {name=RZ1 W=1.41 L=8.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 560 0 0 {name=CC1A model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 560 0 0 {name=CC1B model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
T {about 2.3 kohm, zero above
the second pole; a width
the kit draws} 630 405 0 0 0.2 0.2 {}
T {2.2 pF in two units,
sets GBW and slew} 600 648 0 0 0.2 0.2 {}
T {a unit is at most
30 x 30 um} 800 648 0 0 0.2 0.2 {}

N 1080 440 1240 440 {lab=d2p}
N 1240 440 1240 470 {lab=d2p}
N 1240 530 1240 580 {lab=outp}
N 1240 580 1320 580 {lab=outp}
C {devices/lab_pin.sym} 1320 580 0 1 {name=l12 lab=outp}
C {sky130_fd_pr/res_generic_m1.sym} 1240 500 0 0 {name=RB2 W=0.5 L=4 model=res_generic_m1 mult=1}
T {about 1 ohm} 1260 600 0 0 0.2 0.2 {}

N -1080 0 -1080 170 {lab=vdd}
N -1080 200 -1200 200 {lab=vdd}
N -1200 200 -1200 0 {lab=vdd}
N -1040 200 -980 200 {lab=cmc}
C {devices/lab_pin.sym} -980 200 0 1 {name=l13 lab=cmc}
N -1080 230 -1080 440 {lab=d2n}
N -1080 440 -1080 630 {lab=d2n}
N -1080 630 -1080 690 {lab=d2n}
N -1080 750 -1080 900 {lab=vss}
N -1080 720 -1200 720 {lab=vss}
N -1200 720 -1200 900 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1060 200 0 1 {name=MP11 W=32 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1060 720 0 1 {name=MN5 W=40 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matches MP10} -1290 140 0 0 0.2 0.2 {}
T {matches MN4} -1290 760 0 0 0.2 0.2 {}

N -500 440 -440 440 {lab=vss}
C {devices/lab_pin.sym} -440 440 0 1 {name=l14 lab=vss}
N -520 470 -520 500 {lab=zn}
N -640 500 -520 500 {lab=zn}
N -860 500 -640 500 {lab=zn}
N -640 500 -640 530 {lab=zn}
N -860 500 -860 530 {lab=zn}
C {devices/lab_wire.sym} -600 500 0 0 {name=l15 lab=zn}
N -640 590 -640 630 {lab=d2n}
N -860 590 -860 630 {lab=d2n}
N -860 630 -640 630 {lab=d2n}
N -1080 630 -860 630 {lab=d2n}
C {devices/lab_wire.sym} -980 630 0 0 {name=l16 lab=d2n}
C {sky130_fd_pr/res_high_po.sym} -520 440 0 1 {name=RZ2 W=1.41 L=8.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -640 560 0 1 {name=CC2A model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -860 560 0 1 {name=CC2B model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
T {matches RZ1} -700 410 0 0 0.2 0.2 {}
T {matches CC1A} -720 648 0 0 0.2 0.2 {}
T {matches CC1B} -940 648 0 0 0.2 0.2 {}

N -1240 440 -1080 440 {lab=d2n}
N -1240 440 -1240 470 {lab=d2n}
N -1240 530 -1240 580 {lab=outn}
N -1320 580 -1240 580 {lab=outn}
C {devices/lab_pin.sym} -1320 580 0 0 {name=l17 lab=outn}
C {sky130_fd_pr/res_generic_m1.sym} -1240 500 0 1 {name=RB3 W=0.5 L=4 model=res_generic_m1 mult=1}
T {about 1 ohm} -1326 600 0 0 0.2 0.2 {}

N 1800 0 1800 70 {lab=vdd}
N 1800 100 1900 100 {lab=vdd}
N 1900 100 1900 0 {lab=vdd}
N 1700 100 1760 100 {lab=pb}
C {devices/lab_pin.sym} 1700 100 0 0 {name=l18 lab=pb}
N 1800 130 1800 190 {lab=cms1}
N 1680 190 1800 190 {lab=cms1}
N 1800 190 1920 190 {lab=cms1}
N 1800 190 1800 260 {lab=cms1}
N 1680 260 1800 260 {lab=cms1}
N 1800 260 1920 260 {lab=cms1}
N 1680 190 1680 230 {lab=cms1}
N 1920 190 1920 230 {lab=cms1}
C {devices/lab_wire.sym} 1740 190 0 0 {name=l19 lab=cms1}
N 1580 260 1640 260 {lab=trimn}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l20 lab=trimn}
N 1960 260 2160 260 {lab=v1cm}
C {devices/lab_wire.sym} 2040 260 0 0 {name=l21 lab=v1cm}
C {sky130_fd_pr/pfet_01v8.sym} 1780 100 0 0 {name=MP4 W=32 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 260 0 0 {name=MP5 W=6 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1940 260 0 1 {name=MP6 W=6 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {two tail fingers, so
the loads track the tail} 1580 140 0 0 0.2 0.2 {}
T {LVT, the gates sit at
v1cm near 0.55 V} 1530 300 0 0 0.2 0.2 {}
T {matches MP5} 1950 300 0 0 0.2 0.2 {}

N 2320 0 2320 70 {lab=vdd}
N 2320 100 2420 100 {lab=vdd}
N 2420 100 2420 0 {lab=vdd}
N 2220 100 2280 100 {lab=pb}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l22 lab=pb}
N 2320 130 2320 190 {lab=cms2}
N 2200 190 2320 190 {lab=cms2}
N 2320 190 2440 190 {lab=cms2}
N 2320 190 2320 260 {lab=cms2}
N 2200 260 2320 260 {lab=cms2}
N 2320 260 2440 260 {lab=cms2}
N 2200 190 2200 230 {lab=cms2}
N 2440 190 2440 230 {lab=cms2}
C {devices/lab_wire.sym} 2260 190 0 0 {name=l23 lab=cms2}
N 2480 260 2540 260 {lab=trimp}
C {devices/lab_pin.sym} 2540 260 0 1 {name=l24 lab=trimp}
C {sky130_fd_pr/pfet_01v8.sym} 2300 100 0 0 {name=MP7 W=32 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2460 260 0 1 {name=MP8 W=6 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 260 0 0 {name=MP9 W=6 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matches MP4} 2450 60 0 0 0.2 0.2 {}
T {matches MP5} 2230 300 0 0 0.2 0.2 {}
T {matches MP5} 2550 300 0 0 0.2 0.2 {}

N 1920 290 1920 400 {lab=cmd}
N 2200 290 2200 400 {lab=cmd}
N 1760 400 1920 400 {lab=cmd}
N 1920 400 2060 400 {lab=cmd}
N 2060 400 2200 400 {lab=cmd}
N 2060 400 2060 480 {lab=cmd}
N 2060 480 2060 530 {lab=cmd}
N 2020 560 2000 560 {lab=cmd}
N 2000 480 2000 560 {lab=cmd}
N 2000 480 2060 480 {lab=cmd}
C {devices/lab_wire.sym} 1860 400 0 0 {name=l25 lab=cmd}
N 2060 590 2060 900 {lab=vss}
N 2060 560 2180 560 {lab=vss}
N 2180 560 2180 900 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2040 560 0 0 {name=MN3 W=9.4 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {diode, 1.18 load fingers, so the
loads leave out the trim
and RL currents} 2200 600 0 0 0.2 0.2 {}
N 1760 400 1760 450 {lab=cmd}
N 1760 510 1760 560 {lab=ng}
N 1760 560 1840 560 {lab=ng}
C {devices/lab_pin.sym} 1840 560 0 1 {name=l26 lab=ng}
C {sky130_fd_pr/res_generic_m1.sym} 1760 480 0 0 {name=RB1 W=0.5 L=4 model=res_generic_m1 mult=1}
T {loop-break point,
about 1 ohm} 1700 590 0 0 0.2 0.2 {}

N 1680 290 1680 620 {lab=cmx}
N 1680 620 1680 670 {lab=cmx}
N 1640 700 1620 700 {lab=cmx}
N 1620 620 1620 700 {lab=cmx}
N 1620 620 1680 620 {lab=cmx}
C {devices/lab_wire.sym} 1680 450 0 0 {name=l27 lab=cmx}
N 1680 730 1680 900 {lab=vss}
N 1680 700 1800 700 {lab=vss}
N 1800 700 1800 900 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1660 700 0 0 {name=MN6 W=9.4 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {dummy diode, equal drain
voltages in the pairs} 1820 740 0 0 0.2 0.2 {}
N 2440 290 2440 340 {lab=cmx}
N 2440 340 2520 340 {lab=cmx}
C {devices/lab_pin.sym} 2520 340 0 1 {name=l28 lab=cmx}

N -120 1280 0 1280 {lab=cmc}
N 0 1280 120 1280 {lab=cmc}
N 120 1280 120 1310 {lab=cmc}
N -120 1280 -120 1310 {lab=cmc}
N 0 1280 0 1620 {lab=cmc}
C {devices/lab_wire.sym} 0 1450 0 0 {name=l29 lab=cmc}
N 120 1370 120 1400 {lab=outp}
N 120 1400 440 1400 {lab=outp}
C {devices/lab_wire.sym} 300 1400 0 0 {name=l30 lab=outp}
N -120 1370 -120 1400 {lab=outn}
N -440 1400 -120 1400 {lab=outn}
C {devices/lab_wire.sym} -300 1400 0 0 {name=l31 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 1340 0 0 {name=CS1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 1340 0 1 {name=CS2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {100 fF} 140 1415 0 0 0.2 0.2 {}
T {matches CS1} -205 1415 0 0 0.2 0.2 {}

N 440 1250 680 1250 {lab=rap}
N 680 1250 940 1250 {lab=rap}
N 940 1250 1240 1250 {lab=rap}
N 1240 1250 1480 1250 {lab=rap}
C {devices/lab_wire.sym} 800 1250 0 0 {name=l32 lab=rap}
N 440 1250 440 1280 {lab=rap}
N 680 1250 680 1280 {lab=rap}
N 440 1340 440 1370 {lab=outp}
N 440 1370 440 1400 {lab=outp}
N 680 1340 680 1370 {lab=outp}
N 440 1370 680 1370 {lab=outp}
N 480 1310 520 1310 {lab=p2}
C {devices/lab_pin.sym} 520 1310 0 1 {name=l33 lab=p2}
N 600 1310 640 1310 {lab=p2b}
C {devices/lab_pin.sym} 600 1310 0 0 {name=l34 lab=p2b}
N 330 1310 440 1310 {lab=vss}
C {devices/lab_pin.sym} 330 1310 0 0 {name=l35 lab=vss}
N 680 1310 790 1310 {lab=vdd}
C {devices/lab_pin.sym} 790 1310 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 460 1310 0 1 {name=MS5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 660 1310 2 1 {name=MS6 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}

N 940 1250 940 1360 {lab=rap}
N 940 1420 940 1500 {lab=rbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 1390 0 0 {name=CR1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {100 fF, half the charge
refreshed each cycle} 960 1430 0 0 0.2 0.2 {}

N 1240 1250 1240 1280 {lab=rap}
N 1480 1250 1480 1280 {lab=rap}
N 1240 1340 1240 1370 {lab=vcm}
N 1480 1340 1480 1370 {lab=vcm}
N 1240 1370 1480 1370 {lab=vcm}
N 1480 1370 1580 1370 {lab=vcm}
C {devices/lab_pin.sym} 1580 1370 0 1 {name=l37 lab=vcm}
N 1280 1310 1320 1310 {lab=p1}
C {devices/lab_pin.sym} 1320 1310 0 1 {name=l38 lab=p1}
N 1400 1310 1440 1310 {lab=p1b}
C {devices/lab_pin.sym} 1400 1310 0 0 {name=l39 lab=p1b}
N 1130 1310 1240 1310 {lab=vss}
C {devices/lab_pin.sym} 1130 1310 0 0 {name=l40 lab=vss}
N 1480 1310 1590 1310 {lab=vdd}
C {devices/lab_pin.sym} 1590 1310 0 1 {name=l41 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1310 0 1 {name=MS1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1310 2 1 {name=MS2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum switches
for low injection} 1260 1395 0 0 0.2 0.2 {}

N 440 1500 680 1500 {lab=rbp}
N 680 1500 940 1500 {lab=rbp}
N 940 1500 1240 1500 {lab=rbp}
N 1240 1500 1480 1500 {lab=rbp}
C {devices/lab_wire.sym} 800 1500 0 0 {name=l42 lab=rbp}
N 440 1500 440 1530 {lab=rbp}
N 680 1500 680 1530 {lab=rbp}
N 440 1590 440 1620 {lab=cmc}
N 680 1590 680 1620 {lab=cmc}
N 440 1620 680 1620 {lab=cmc}
N 0 1620 440 1620 {lab=cmc}
N 480 1560 520 1560 {lab=p2}
C {devices/lab_pin.sym} 520 1560 0 1 {name=l43 lab=p2}
N 600 1560 640 1560 {lab=p2b}
C {devices/lab_pin.sym} 600 1560 0 0 {name=l44 lab=p2b}
N 330 1560 440 1560 {lab=vss}
C {devices/lab_pin.sym} 330 1560 0 0 {name=l45 lab=vss}
N 680 1560 790 1560 {lab=vdd}
C {devices/lab_pin.sym} 790 1560 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 460 1560 0 1 {name=MS7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 660 1560 2 1 {name=MS8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}

N 1240 1500 1240 1530 {lab=rbp}
N 1480 1500 1480 1530 {lab=rbp}
N 1240 1590 1240 1620 {lab=pb}
N 1480 1590 1480 1620 {lab=pb}
N 1240 1620 1480 1620 {lab=pb}
N 1480 1620 1580 1620 {lab=pb}
C {devices/lab_pin.sym} 1580 1620 0 1 {name=l47 lab=pb}
N 1280 1560 1320 1560 {lab=p1}
C {devices/lab_pin.sym} 1320 1560 0 1 {name=l48 lab=p1}
N 1400 1560 1440 1560 {lab=p1b}
C {devices/lab_pin.sym} 1400 1560 0 0 {name=l49 lab=p1b}
N 1130 1560 1240 1560 {lab=vss}
C {devices/lab_pin.sym} 1130 1560 0 0 {name=l50 lab=vss}
N 1480 1560 1590 1560 {lab=vdd}
C {devices/lab_pin.sym} 1590 1560 0 1 {name=l51 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1560 0 1 {name=MS3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1560 2 1 {name=MS4 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}

N -680 1250 -440 1250 {lab=ran}
N -940 1250 -680 1250 {lab=ran}
N -1240 1250 -940 1250 {lab=ran}
N -1480 1250 -1240 1250 {lab=ran}
C {devices/lab_wire.sym} -820 1250 0 0 {name=l52 lab=ran}
N -440 1250 -440 1280 {lab=ran}
N -680 1250 -680 1280 {lab=ran}
N -440 1340 -440 1370 {lab=outn}
N -440 1370 -440 1400 {lab=outn}
N -680 1340 -680 1370 {lab=outn}
N -680 1370 -440 1370 {lab=outn}
N -520 1310 -480 1310 {lab=p2}
C {devices/lab_pin.sym} -520 1310 0 0 {name=l53 lab=p2}
N -640 1310 -600 1310 {lab=p2b}
C {devices/lab_pin.sym} -600 1310 0 1 {name=l54 lab=p2b}
N -440 1310 -330 1310 {lab=vss}
C {devices/lab_pin.sym} -330 1310 0 1 {name=l55 lab=vss}
N -790 1310 -680 1310 {lab=vdd}
C {devices/lab_pin.sym} -790 1310 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -460 1310 0 0 {name=MS13 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -660 1310 2 0 {name=MS14 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}

N -940 1250 -940 1360 {lab=ran}
N -940 1420 -940 1500 {lab=rbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} -940 1390 0 1 {name=CR2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {100 fF} -1000 1430 0 0 0.2 0.2 {}

N -1240 1250 -1240 1280 {lab=ran}
N -1480 1250 -1480 1280 {lab=ran}
N -1240 1340 -1240 1370 {lab=vcm}
N -1480 1340 -1480 1370 {lab=vcm}
N -1480 1370 -1240 1370 {lab=vcm}
N -1580 1370 -1480 1370 {lab=vcm}
C {devices/lab_pin.sym} -1580 1370 0 0 {name=l57 lab=vcm}
N -1320 1310 -1280 1310 {lab=p1}
C {devices/lab_pin.sym} -1320 1310 0 0 {name=l58 lab=p1}
N -1440 1310 -1400 1310 {lab=p1b}
C {devices/lab_pin.sym} -1400 1310 0 1 {name=l59 lab=p1b}
N -1240 1310 -1130 1310 {lab=vss}
C {devices/lab_pin.sym} -1130 1310 0 1 {name=l60 lab=vss}
N -1590 1310 -1480 1310 {lab=vdd}
C {devices/lab_pin.sym} -1590 1310 0 0 {name=l61 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1260 1310 0 0 {name=MS9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1460 1310 2 0 {name=MS10 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}

N -680 1500 -440 1500 {lab=rbn}
N -940 1500 -680 1500 {lab=rbn}
N -1240 1500 -940 1500 {lab=rbn}
N -1480 1500 -1240 1500 {lab=rbn}
C {devices/lab_wire.sym} -820 1500 0 0 {name=l62 lab=rbn}
N -440 1500 -440 1530 {lab=rbn}
N -680 1500 -680 1530 {lab=rbn}
N -440 1590 -440 1620 {lab=cmc}
N -680 1590 -680 1620 {lab=cmc}
N -680 1620 -440 1620 {lab=cmc}
N -440 1620 0 1620 {lab=cmc}
N -520 1560 -480 1560 {lab=p2}
C {devices/lab_pin.sym} -520 1560 0 0 {name=l63 lab=p2}
N -640 1560 -600 1560 {lab=p2b}
C {devices/lab_pin.sym} -600 1560 0 1 {name=l64 lab=p2b}
N -440 1560 -330 1560 {lab=vss}
C {devices/lab_pin.sym} -330 1560 0 1 {name=l65 lab=vss}
N -790 1560 -680 1560 {lab=vdd}
C {devices/lab_pin.sym} -790 1560 0 0 {name=l66 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -460 1560 0 0 {name=MS15 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -660 1560 2 0 {name=MS16 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}

N -1240 1500 -1240 1530 {lab=rbn}
N -1480 1500 -1480 1530 {lab=rbn}
N -1240 1590 -1240 1620 {lab=pb}
N -1480 1590 -1480 1620 {lab=pb}
N -1480 1620 -1240 1620 {lab=pb}
N -1580 1620 -1480 1620 {lab=pb}
C {devices/lab_pin.sym} -1580 1620 0 0 {name=l67 lab=pb}
N -1320 1560 -1280 1560 {lab=p1}
C {devices/lab_pin.sym} -1320 1560 0 0 {name=l68 lab=p1}
N -1440 1560 -1400 1560 {lab=p1b}
C {devices/lab_pin.sym} -1400 1560 0 1 {name=l69 lab=p1b}
N -1240 1560 -1130 1560 {lab=vss}
C {devices/lab_pin.sym} -1130 1560 0 1 {name=l70 lab=vss}
N -1590 1560 -1480 1560 {lab=vdd}
C {devices/lab_pin.sym} -1590 1560 0 0 {name=l71 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1260 1560 0 0 {name=MS11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1460 1560 2 0 {name=MS12 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
