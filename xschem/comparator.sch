v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {about 50 kohm, 10 uA puts the StrongARM gates near 1.3 V; 0.69 x 98 um for 0.35 % mismatch} 0 -490 0 0 0.2 0.2 {}
T {64 um2 per side, 0.6 mV sigma; weak inversion for a gain near 8 into 50 kohm} 0 -460 0 0 0.2 0.2 {}
T {tail 20 uA, the reference geometry} 290 100 0 0 0.2 0.2 {}
T {off while CMPEN is low, so the preamplifier draws nothing after the search} 0 530 0 0 0.2 0.2 {}
T {resets} 720 -360 0 0 0.2 0.2 {}
T {latch pairs 0.6 um2} 1500 -360 0 0 0.2 0.2 {}
T {pair 4 um2, its mismatch is divided by the preamplifier gain} 1200 530 0 0 0.2 0.2 {}
T {tail switch at minimum L, so it turns on fast at the strobe edge} 1200 560 0 0 0.2 0.2 {}
T {equal loads on la and lb} 2700 530 0 0 0.2 0.2 {}
T {Each StrongARM output drives one inverter, so both carry the same load whatever the last decision.} 2700 560 0 0 0.2 0.2 {}
T {q = NOR(sb, qb, cmpenb), held low while CMPEN is low} 3350 530 0 0 0.2 0.2 {}
T {qb = NOR(sa, q)} 4250 530 0 0 0.2 0.2 {}
T {CMP high when INP is above INN} 4800 530 0 0 0.2 0.2 {}
T {minimum gates, static while CMPEN is low} 0 1180 0 0 0.2 0.2 {}
T {strobe_n = NOR(CLK, cmpenb), high while CLK is low and CMPEN is high} 700 1180 0 0 0.2 0.2 {}
T {minimum stage ahead of the wide driver} 1350 1210 0 0 0.2 0.2 {}
T {drives the tail and four resets} 1700 1240 0 0 0.2 0.2 {}
N 50 -240 50 -130 {lab=pan}
N 450 -240 450 -130 {lab=pap}
N 50 -180 90 -180 {lab=pan}
N 450 -180 490 -180 {lab=pap}
N 30 -270 10 -270 {lab=VSS}
N 430 -270 410 -270 {lab=VSS}
N 50 -70 50 -30 {lab=ptail}
N 50 -30 450 -30 {lab=ptail}
N 450 -30 450 -70 {lab=ptail}
N 250 -30 250 30 {lab=ptail}
N 150 -30 150 0 {lab=ptail}
N 250 90 250 150 {lab=ptail_sw}
N 250 120 290 120 {lab=ptail_sw}
N 210 60 170 60 {lab=NB}
N 210 180 170 180 {lab=cmpend}
N 250 210 250 240 {lab=VSS}
N -300 -100 10 -100 {lab=INP}
N -300 300 530 300 {lab=INN}
N 530 300 530 -100 {lab=INN}
N 530 -100 490 -100 {lab=INN}
N 1400 -220 1400 -80 {lab=la}
N 1800 -220 1800 -80 {lab=lb}
N 1400 -20 1400 170 {lab=x1}
N 1800 -20 1800 170 {lab=x2}
N 1440 -250 1460 -250 {lab=lb}
N 1460 -250 1460 -50 {lab=lb}
N 1460 -50 1440 -50 {lab=lb}
N 1760 -250 1740 -250 {lab=la}
N 1740 -250 1740 -50 {lab=la}
N 1740 -50 1760 -50 {lab=la}
N 1400 -150 1740 -150 {lab=la}
N 1800 -120 1460 -120 {lab=lb}
N 1080 -220 1080 -180 {lab=la}
N 1080 -180 1400 -180 {lab=la}
N 720 -220 720 100 {lab=x1}
N 720 100 1400 100 {lab=x1}
N 2120 -220 2120 -180 {lab=lb}
N 2120 -180 1800 -180 {lab=lb}
N 2480 -220 2480 100 {lab=x2}
N 2480 100 1800 100 {lab=x2}
N 1400 -100 1360 -100 {lab=la}
N 1800 -100 1840 -100 {lab=lb}
N 1400 40 1360 40 {lab=x1}
N 1800 40 1840 40 {lab=x2}
N 1400 230 1400 270 {lab=satail}
N 1400 270 1800 270 {lab=satail}
N 1800 270 1800 230 {lab=satail}
N 1600 270 1600 320 {lab=satail}
N 1500 270 1500 300 {lab=satail}
N 1360 200 1320 200 {lab=pap}
N 1840 200 1880 200 {lab=pan}
N 1040 -250 1000 -250 {lab=strobe}
N 680 -250 640 -250 {lab=strobe}
N 1560 350 1520 350 {lab=strobe}
N 2160 -250 2200 -250 {lab=strobe}
N 2520 -250 2560 -250 {lab=strobe}
N 2780 -170 2760 -170 {lab=la}
N 2760 -170 2760 -30 {lab=la}
N 2760 -30 2780 -30 {lab=la}
N 2820 -140 2820 -60 {lab=sa}
N 3080 -170 3060 -170 {lab=lb}
N 3060 -170 3060 -30 {lab=lb}
N 3060 -30 3080 -30 {lab=lb}
N 3120 -140 3120 -60 {lab=sb}
N 2760 -100 2720 -100 {lab=la}
N 3060 -100 3020 -100 {lab=lb}
N 2820 -100 2860 -100 {lab=sa}
N 3400 -300 3400 -260 {lab=q_p1}
N 3400 -200 3400 -160 {lab=q_p2}
N 3400 -280 3440 -280 {lab=q_p1}
N 3400 -180 3440 -180 {lab=q_p2}
N 3360 -130 3340 -130 {lab=sb}
N 3340 -130 3340 150 {lab=sb}
N 3340 150 3360 150 {lab=sb}
N 3120 -100 3340 -100 {lab=sb}
N 3200 -100 3200 -70 {lab=sb}
N 3400 -100 3400 120 {lab=q}
N 3400 120 3750 120 {lab=q}
N 3750 120 4100 120 {lab=q}
N 3400 0 3440 0 {lab=q}
N 3360 -330 3320 -330 {lab=cmpenb}
N 3360 -230 3320 -230 {lab=qb}
N 3710 150 3670 150 {lab=qb}
N 4060 150 4020 150 {lab=cmpenb}
N 4300 -300 4300 -260 {lab=qb_p1}
N 4300 -280 4340 -280 {lab=qb_p1}
N 4260 -230 4240 -230 {lab=sa}
N 4240 -230 4240 150 {lab=sa}
N 4240 150 4260 150 {lab=sa}
N 4240 0 4200 0 {lab=sa}
N 4300 -200 4300 120 {lab=qb}
N 4300 120 4650 120 {lab=qb}
N 4260 -330 4220 -330 {lab=q}
N 4610 150 4570 150 {lab=q}
N 4880 -170 4860 -170 {lab=qb}
N 4860 -170 4860 -30 {lab=qb}
N 4860 -30 4880 -30 {lab=qb}
N 4920 -140 4920 -60 {lab=CMP}
N 4300 -100 4860 -100 {lab=qb}
N 4600 -100 4600 -70 {lab=qb}
N 4920 -100 5100 -100 {lab=CMP}
N -300 -400 50 -400 {lab=VDD}
N 50 -400 450 -400 {lab=VDD}
N 450 -400 720 -400 {lab=VDD}
N 720 -400 1080 -400 {lab=VDD}
N 1080 -400 1400 -400 {lab=VDD}
N 1400 -400 1800 -400 {lab=VDD}
N 1800 -400 2120 -400 {lab=VDD}
N 2120 -400 2480 -400 {lab=VDD}
N 2480 -400 2820 -400 {lab=VDD}
N 2820 -400 3120 -400 {lab=VDD}
N 3120 -400 3400 -400 {lab=VDD}
N 3400 -400 4300 -400 {lab=VDD}
N 4300 -400 4920 -400 {lab=VDD}
N 50 -300 50 -400 {lab=VDD}
N 450 -300 450 -400 {lab=VDD}
N 1080 -280 1080 -400 {lab=VDD}
N 2120 -280 2120 -400 {lab=VDD}
N 720 -280 720 -400 {lab=VDD}
N 2480 -280 2480 -400 {lab=VDD}
N 1400 -280 1400 -400 {lab=VDD}
N 1800 -280 1800 -400 {lab=VDD}
N 2820 -200 2820 -400 {lab=VDD}
N 3120 -200 3120 -400 {lab=VDD}
N 3400 -360 3400 -400 {lab=VDD}
N 4300 -360 4300 -400 {lab=VDD}
N 4920 -200 4920 -400 {lab=VDD}
N -300 500 1600 500 {lab=VSS}
N 1600 500 2820 500 {lab=VSS}
N 2820 500 3120 500 {lab=VSS}
N 3120 500 3400 500 {lab=VSS}
N 3400 500 3750 500 {lab=VSS}
N 3750 500 4100 500 {lab=VSS}
N 4100 500 4300 500 {lab=VSS}
N 4300 500 4650 500 {lab=VSS}
N 4650 500 4920 500 {lab=VSS}
N 1600 380 1600 500 {lab=VSS}
N 2820 0 2820 500 {lab=VSS}
N 3120 0 3120 500 {lab=VSS}
N 3400 180 3400 500 {lab=VSS}
N 3750 180 3750 500 {lab=VSS}
N 4100 180 4100 500 {lab=VSS}
N 4300 180 4300 500 {lab=VSS}
N 4650 180 4650 500 {lab=VSS}
N 4920 0 4920 500 {lab=VSS}
N 80 870 60 870 {lab=CMPEN}
N 60 870 60 1010 {lab=CMPEN}
N 60 1010 80 1010 {lab=CMPEN}
N 120 900 120 980 {lab=cmpenb}
N 380 870 360 870 {lab=cmpenb}
N 360 870 360 1010 {lab=cmpenb}
N 360 1010 380 1010 {lab=cmpenb}
N 420 900 420 980 {lab=cmpend}
N -300 940 60 940 {lab=CMPEN}
N 120 940 360 940 {lab=cmpenb}
N 300 940 300 970 {lab=cmpenb}
N 420 940 460 940 {lab=cmpend}
N 800 760 800 820 {lab=strobe_pu}
N 800 790 760 790 {lab=strobe_pu}
N 760 730 720 730 {lab=CLK}
N 760 1040 720 1040 {lab=CLK}
N 760 850 720 850 {lab=cmpenb}
N 1100 1040 1060 1040 {lab=cmpenb}
N 800 880 800 940 {lab=strobe_n}
N 800 940 1140 940 {lab=strobe_n}
N 800 1010 800 940 {lab=strobe_n}
N 1140 1010 1140 940 {lab=strobe_n}
N 1430 870 1410 870 {lab=strobe_n}
N 1410 870 1410 1010 {lab=strobe_n}
N 1410 1010 1430 1010 {lab=strobe_n}
N 1470 900 1470 980 {lab=strobe_b}
N 1730 870 1710 870 {lab=strobe_b}
N 1710 870 1710 1010 {lab=strobe_b}
N 1710 1010 1730 1010 {lab=strobe_b}
N 1770 900 1770 980 {lab=strobe}
N 1140 940 1410 940 {lab=strobe_n}
N 1300 940 1300 970 {lab=strobe_n}
N 1470 940 1710 940 {lab=strobe_b}
N 1650 940 1650 970 {lab=strobe_b}
N 1770 940 1810 940 {lab=strobe}
N -300 650 120 650 {lab=VDD}
N 120 650 420 650 {lab=VDD}
N 420 650 800 650 {lab=VDD}
N 800 650 1470 650 {lab=VDD}
N 1470 650 1770 650 {lab=VDD}
N 120 840 120 650 {lab=VDD}
N 420 840 420 650 {lab=VDD}
N 800 700 800 650 {lab=VDD}
N 1470 840 1470 650 {lab=VDD}
N 1770 840 1770 650 {lab=VDD}
N -300 1150 120 1150 {lab=VSS}
N 120 1150 420 1150 {lab=VSS}
N 420 1150 800 1150 {lab=VSS}
N 800 1150 1140 1150 {lab=VSS}
N 1140 1150 1470 1150 {lab=VSS}
N 1470 1150 1770 1150 {lab=VSS}
N 120 1040 120 1150 {lab=VSS}
N 420 1040 420 1150 {lab=VSS}
N 800 1070 800 1150 {lab=VSS}
N 1140 1070 1140 1150 {lab=VSS}
N 1470 1040 1470 1150 {lab=VSS}
N 1770 1040 1770 1150 {lab=VSS}
N -300 380 -240 380 {lab=NB}
N -300 460 -240 460 {lab=CLK}
N 120 870 230 870 {lab=VDD}
N 120 1010 230 1010 {lab=VSS}
N 420 870 530 870 {lab=VDD}
N 420 1010 530 1010 {lab=VSS}
N 800 730 910 730 {lab=VDD}
N 800 850 910 850 {lab=VDD}
N 800 1040 910 1040 {lab=VSS}
N 1140 1040 1250 1040 {lab=VSS}
N 1470 870 1580 870 {lab=VDD}
N 1470 1010 1580 1010 {lab=VSS}
N 1770 870 1880 870 {lab=VDD}
N 1770 1010 1880 1010 {lab=VSS}
N 50 -100 160 -100 {lab=VSS}
N 450 -100 340 -100 {lab=VSS}
N 250 60 360 60 {lab=VSS}
N 250 180 360 180 {lab=VSS}
N 1080 -250 1190 -250 {lab=VDD}
N 2120 -250 2010 -250 {lab=VDD}
N 720 -250 830 -250 {lab=VDD}
N 2480 -250 2370 -250 {lab=VDD}
N 1400 -250 1290 -250 {lab=VDD}
N 1800 -250 1910 -250 {lab=VDD}
N 1400 -50 1290 -50 {lab=VSS}
N 1800 -50 1910 -50 {lab=VSS}
N 1400 200 1510 200 {lab=VSS}
N 1800 200 1690 200 {lab=VSS}
N 1600 350 1710 350 {lab=VSS}
N 2820 -170 2930 -170 {lab=VDD}
N 2820 -30 2930 -30 {lab=VSS}
N 3120 -170 3230 -170 {lab=VDD}
N 3120 -30 3230 -30 {lab=VSS}
N 3400 -330 3510 -330 {lab=VDD}
N 3400 -230 3510 -230 {lab=VDD}
N 3400 -130 3510 -130 {lab=VDD}
N 3400 150 3510 150 {lab=VSS}
N 3750 150 3860 150 {lab=VSS}
N 4100 150 4210 150 {lab=VSS}
N 4300 -330 4410 -330 {lab=VDD}
N 4300 -230 4410 -230 {lab=VDD}
N 4300 150 4410 150 {lab=VSS}
N 4650 150 4760 150 {lab=VSS}
N 4920 -170 5030 -170 {lab=VDD}
N 4920 -30 5030 -30 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 870 0 0 {name=MPE1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 1010 0 0 {name=MNE1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 870 0 0 {name=MPE2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 1010 0 0 {name=MNE2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 780 730 0 0 {name=MPG1 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 780 850 0 0 {name=MPG2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 1040 0 0 {name=MNG1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1040 0 0 {name=MNG2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1450 870 0 0 {name=MPS1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1450 1010 0 0 {name=MNS1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1750 870 0 0 {name=MPS2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1750 1010 0 0 {name=MNS2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 50 -270 0 0 {name=RPA W=0.69 L=98 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 450 -270 0 0 {name=RPB W=0.69 L=98 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 30 -100 0 0 {name=MPA L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 470 -100 0 1 {name=MPB L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 230 60 0 0 {name=MPT L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 230 180 0 0 {name=MPS L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -250 0 0 {name=MR1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -250 0 1 {name=MR2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -250 0 0 {name=MR3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -250 0 1 {name=MR4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -250 0 1 {name=ML5 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -250 0 0 {name=ML6 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -50 0 1 {name=ML3 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -50 0 0 {name=ML4 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 200 0 0 {name=MS1 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 200 0 1 {name=MS2 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1580 350 0 0 {name=MST L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -170 0 0 {name=MPLA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -30 0 0 {name=MNLA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -170 0 0 {name=MPLB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -30 0 0 {name=MNLB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3380 -330 0 0 {name=MQP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3380 -230 0 0 {name=MQP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3380 -130 0 0 {name=MQP3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3380 150 0 0 {name=MQN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3730 150 0 0 {name=MQN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4080 150 0 0 {name=MQN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4280 -330 0 0 {name=MBP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4280 -230 0 0 {name=MBP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4280 150 0 0 {name=MBN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4630 150 0 0 {name=MBN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4900 -170 0 0 {name=MPO L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4900 -30 0 0 {name=MNO L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 90 -180 0 1 {name=l1 lab=pan}
C {lab_pin.sym} 490 -180 0 1 {name=l2 lab=pap}
C {lab_pin.sym} 10 -270 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 410 -270 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 150 0 1 0 {name=l5 lab=ptail}
C {lab_pin.sym} 290 120 0 1 {name=l6 lab=ptail_sw}
C {lab_pin.sym} 170 60 0 0 {name=l7 lab=NB}
C {lab_pin.sym} 170 180 0 0 {name=l8 lab=cmpend}
C {lab_pin.sym} 250 240 1 0 {name=l9 lab=VSS}
C {lab_pin.sym} 1360 -100 0 0 {name=l10 lab=la}
C {lab_pin.sym} 1840 -100 0 1 {name=l11 lab=lb}
C {lab_pin.sym} 1360 40 0 0 {name=l12 lab=x1}
C {lab_pin.sym} 1840 40 0 1 {name=l13 lab=x2}
C {lab_pin.sym} 1500 300 1 0 {name=l14 lab=satail}
C {lab_pin.sym} 1320 200 0 0 {name=l15 lab=pap}
C {lab_pin.sym} 1880 200 0 1 {name=l16 lab=pan}
C {lab_pin.sym} 1000 -250 0 0 {name=l17 lab=strobe}
C {lab_pin.sym} 640 -250 0 0 {name=l18 lab=strobe}
C {lab_pin.sym} 1520 350 0 0 {name=l19 lab=strobe}
C {lab_pin.sym} 2200 -250 0 1 {name=l20 lab=strobe}
C {lab_pin.sym} 2560 -250 0 1 {name=l21 lab=strobe}
C {lab_pin.sym} 2720 -100 0 0 {name=l22 lab=la}
C {lab_pin.sym} 3020 -100 0 0 {name=l23 lab=lb}
C {lab_pin.sym} 2860 -100 0 1 {name=l24 lab=sa}
C {lab_pin.sym} 3440 -280 0 1 {name=l25 lab=q_p1}
C {lab_pin.sym} 3440 -180 0 1 {name=l26 lab=q_p2}
C {lab_pin.sym} 3200 -70 1 0 {name=l27 lab=sb}
C {lab_pin.sym} 3440 0 0 1 {name=l28 lab=q}
C {lab_pin.sym} 3320 -330 0 0 {name=l29 lab=cmpenb}
C {lab_pin.sym} 3320 -230 0 0 {name=l30 lab=qb}
C {lab_pin.sym} 3670 150 0 0 {name=l31 lab=qb}
C {lab_pin.sym} 4020 150 0 0 {name=l32 lab=cmpenb}
C {lab_pin.sym} 4340 -280 0 1 {name=l33 lab=qb_p1}
C {lab_pin.sym} 4200 0 0 0 {name=l34 lab=sa}
C {lab_pin.sym} 4220 -330 0 0 {name=l35 lab=q}
C {lab_pin.sym} 4570 150 0 0 {name=l36 lab=q}
C {lab_pin.sym} 4600 -70 1 0 {name=l37 lab=qb}
C {lab_pin.sym} 300 970 1 0 {name=l38 lab=cmpenb}
C {lab_pin.sym} 460 940 0 1 {name=l39 lab=cmpend}
C {lab_pin.sym} 760 790 0 0 {name=l40 lab=strobe_pu}
C {lab_pin.sym} 720 730 0 0 {name=l41 lab=CLK}
C {lab_pin.sym} 720 1040 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 720 850 0 0 {name=l43 lab=cmpenb}
C {lab_pin.sym} 1060 1040 0 0 {name=l44 lab=cmpenb}
C {lab_pin.sym} 1300 970 1 0 {name=l45 lab=strobe_n}
C {lab_pin.sym} 1650 970 1 0 {name=l46 lab=strobe_b}
C {lab_pin.sym} 1810 940 0 1 {name=l47 lab=strobe}
C {lab_pin.sym} -300 650 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} -300 1150 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} -240 380 0 1 {name=l50 lab=NB}
C {lab_pin.sym} -240 460 0 1 {name=l51 lab=CLK}
C {lab_pin.sym} 230 870 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 230 1010 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 530 870 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 530 1010 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 910 730 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 910 850 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 910 1040 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1250 1040 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1580 870 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 1580 1010 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1880 870 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 1880 1010 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 160 -100 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 340 -100 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 360 60 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 360 180 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1190 -250 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 2010 -250 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 830 -250 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 2370 -250 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1290 -250 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 1910 -250 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1290 -50 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 1910 -50 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1510 200 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 1690 200 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 1710 350 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 2930 -170 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 2930 -30 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 3230 -170 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 3230 -30 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 3510 -330 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 3510 -230 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 3510 -130 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 3510 150 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 3860 150 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 4210 150 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 4410 -330 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 4410 -230 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 4410 150 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 4760 150 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 5030 -170 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 5030 -30 0 1 {name=l94 lab=VSS}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 300 0 0 {name=p2 lab=INN}
C {ipin.sym} -300 460 0 0 {name=p3 lab=CLK}
C {ipin.sym} -300 940 0 0 {name=p4 lab=CMPEN}
C {opin.sym} 5100 -100 0 0 {name=p5 lab=CMP}
C {ipin.sym} -300 380 0 0 {name=p6 lab=NB}
C {iopin.sym} -300 -400 0 1 {name=p8 lab=VDD}
C {iopin.sym} -300 500 0 1 {name=p9 lab=VSS}
