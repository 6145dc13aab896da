v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref = 0.69 VDD, VDD - 0.55 V at tt, so the PMOS loads keep headroom for the IF swing; 12 uA} -400 -400 0 0 0.2 0.2 {}
T {opens the divider in power-down} -60 300 0 0 0.2 0.2 {}
T {PMOS diodes at L = 1, about 1.2 V of V_SG at ss_cold} 420 -360 0 0 0.2 0.2 {}
T {copies the reference current} 100 -330 0 0 0.2 0.2 {}
T {copies the sense current to PG} 1050 -330 0 0 0.2 0.2 {}
T {reference side of the pair} 320 30 0 0 0.2 0.2 {}
T {input pair, L = 1 for drain headroom under the PMOS diodes at ss_cold} 960 50 0 0 0.2 0.2 {}
T {degeneration, loop crossover near 5 MHz with the gates of the 640/2 um load sources on PG} 620 40 0 0 0.2 0.2 {}
T {10 uA} 420 230 0 0 0.2 0.2 {}
T {10 uA} 950 230 0 0 0.2 0.2 {}
T {L = 2, its copy at PG sees much less V_DS} 20 340 0 0 0.2 0.2 {}
T {reaches 0.25 V at PG} 1200 240 0 0 0.2 0.2 {}
T {40 uA at most, for the PG load gates of the 640/2 um sources} 480 560 0 0 0.2 0.2 {}
T {on only while CMS sits far below its target} 480 690 0 0 0.2 0.2 {}
T {detect diode at L = 0.5, so the detect node stays light and the kick ends fast} 100 940 0 0 0.2 0.2 {}
T {drains the detect node, so the kick ends as soon as CMS is up} 560 970 0 0 0.2 0.2 {}
T {up to 400 uA out of PG during start-up} 1000 880 0 0 0.2 0.2 {}
T {PG to VDD turns the load sources off} 1050 470 0 0 0.2 0.2 {}
T {pull the PMOS diodes off in power-down, minimum switches} 1300 440 0 0 0.2 0.2 {}
T {same for the reference diode} 1660 470 0 0 0.2 0.2 {}
T {holds the output mirror off in power-down} 1950 880 0 0 0.2 0.2 {}
N -100 -190 -100 -130 {lab=ref}
N -100 -70 -100 -10 {lab=ref_1}
N -100 50 -100 110 {lab=ref_2}
N -100 170 -100 230 {lab=ref_off}
N -100 -160 -60 -160 {lab=ref}
N -100 -40 -60 -40 {lab=ref_1}
N -100 80 -60 80 {lab=ref_2}
N -100 200 -60 200 {lab=ref_off}
N -140 260 -180 260 {lab=EN}
N -120 -220 -140 -220 {lab=VSS}
N -120 -100 -140 -100 {lab=VSS}
N -120 20 -140 20 {lab=VSS}
N -120 140 -140 140 {lab=VSS}
N 480 0 440 0 {lab=ref}
N 270 -200 480 -200 {lab=ref_drain}
N 400 -200 400 -140 {lab=ref_drain}
N 400 -140 520 -140 {lab=ref_drain}
N 520 -170 520 -30 {lab=ref_drain}
N 520 -100 480 -100 {lab=ref_drain}
N 520 30 520 170 {lab=ref_source}
N 520 100 670 100 {lab=ref_source}
N 520 150 480 150 {lab=ref_source}
N 920 0 960 0 {lab=CMS}
N 920 -200 1130 -200 {lab=sense_drain}
N 1000 -200 1000 -140 {lab=sense_drain}
N 1000 -140 880 -140 {lab=sense_drain}
N 880 -170 880 -30 {lab=sense_drain}
N 880 -100 920 -100 {lab=sense_drain}
N 880 30 880 170 {lab=sense_source}
N 880 100 730 100 {lab=sense_source}
N 880 150 920 150 {lab=sense_source}
N 700 80 700 60 {lab=VSS}
N 560 200 840 200 {lab=NB}
N 620 200 620 170 {lab=NB}
N 520 230 520 270 {lab=VSS}
N 880 230 880 270 {lab=VSS}
N 440 270 520 270 {lab=VSS}
N 520 270 880 270 {lab=VSS}
N 230 -170 230 170 {lab=mirror}
N 270 200 300 200 {lab=mirror}
N 300 200 300 140 {lab=mirror}
N 300 140 230 140 {lab=mirror}
N 300 200 300 320 {lab=mirror}
N 300 320 1090 320 {lab=mirror}
N 1090 320 1090 200 {lab=mirror}
N 1090 200 1130 200 {lab=mirror}
N 230 60 190 60 {lab=mirror}
N 1170 -170 1170 170 {lab=PG}
N 1170 0 1500 0 {lab=PG}
N -400 -300 -100 -300 {lab=VDD}
N -100 -300 230 -300 {lab=VDD}
N 230 -300 520 -300 {lab=VDD}
N 520 -300 880 -300 {lab=VDD}
N 880 -300 1170 -300 {lab=VDD}
N -100 -250 -100 -300 {lab=VDD}
N 230 -230 230 -300 {lab=VDD}
N 520 -230 520 -300 {lab=VDD}
N 880 -230 880 -300 {lab=VDD}
N 1170 -230 1170 -300 {lab=VDD}
N -400 420 -100 420 {lab=VSS}
N -100 420 230 420 {lab=VSS}
N 230 420 1170 420 {lab=VSS}
N -100 290 -100 420 {lab=VSS}
N 230 230 230 420 {lab=VSS}
N 1170 230 1170 420 {lab=VSS}
N 320 610 320 670 {lab=limit}
N 320 730 320 800 {lab=detect}
N 280 830 260 830 {lab=detect}
N 260 830 260 765 {lab=detect}
N 260 765 320 765 {lab=detect}
N 320 765 660 765 {lab=detect}
N 660 765 840 765 {lab=detect}
N 840 765 840 830 {lab=detect}
N 840 830 880 830 {lab=detect}
N 660 800 660 765 {lab=detect}
N 320 640 360 640 {lab=limit}
N 500 765 500 735 {lab=detect}
N 280 580 240 580 {lab=PB}
N 280 700 240 700 {lab=CMS}
N 620 830 580 830 {lab=NB}
N 920 800 920 770 {lab=PG}
N 1080 580 1040 580 {lab=EN}
N 1120 610 1120 650 {lab=PG}
N 1380 580 1340 580 {lab=EN}
N 1420 610 1420 650 {lab=sense_drain}
N 1680 580 1640 580 {lab=EN}
N 1720 610 1720 650 {lab=ref_drain}
N 1980 830 1940 830 {lab=ENB}
N 2020 800 2020 770 {lab=mirror}
N -400 500 320 500 {lab=VDD}
N 320 500 1120 500 {lab=VDD}
N 1120 500 1420 500 {lab=VDD}
N 1420 500 1720 500 {lab=VDD}
N 320 550 320 500 {lab=VDD}
N 1120 550 1120 500 {lab=VDD}
N 1420 550 1420 500 {lab=VDD}
N 1720 550 1720 500 {lab=VDD}
N -400 900 320 900 {lab=VSS}
N 320 900 660 900 {lab=VSS}
N 660 900 920 900 {lab=VSS}
N 920 900 2020 900 {lab=VSS}
N 320 860 320 900 {lab=VSS}
N 660 860 660 900 {lab=VSS}
N 920 860 920 900 {lab=VSS}
N 2020 860 2020 900 {lab=VSS}
N -400 600 -340 600 {lab=CMS}
N -400 650 -340 650 {lab=NB}
N -400 700 -340 700 {lab=PB}
N -400 750 -340 750 {lab=EN}
N -400 800 -340 800 {lab=ENB}
N -100 260 10 260 {lab=VSS}
N 880 0 770 0 {lab=VSS}
N 520 0 630 0 {lab=VSS}
N 880 200 990 200 {lab=VSS}
N 520 200 410 200 {lab=VSS}
N 880 -200 770 -200 {lab=VDD}
N 520 -200 630 -200 {lab=VDD}
N 1170 -200 1280 -200 {lab=VDD}
N 230 -200 120 -200 {lab=VDD}
N 230 200 120 200 {lab=VSS}
N 1170 200 1280 200 {lab=VSS}
N 320 580 430 580 {lab=VDD}
N 320 700 430 700 {lab=VDD}
N 320 830 430 830 {lab=VSS}
N 920 830 1030 830 {lab=VSS}
N 1120 580 1230 580 {lab=VDD}
N 1420 580 1530 580 {lab=VDD}
N 1720 580 1830 580 {lab=VDD}
N 2020 830 2130 830 {lab=VSS}
N 660 830 770 830 {lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -100 -220 0 0 {name=R1 W=1 L=132 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -100 -100 0 0 {name=R2 W=1 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -100 20 0 0 {name=R3 W=1 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -100 140 0 0 {name=R4 W=1 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -120 260 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 1 {name=M2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 700 100 1 0 {name=R5 W=0.35 L=7 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 860 200 0 0 {name=M4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 540 200 0 1 {name=M5 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 1 {name=M6 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M7 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -200 0 0 {name=M8 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 250 -200 0 1 {name=M9 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 250 200 0 1 {name=M10 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1150 200 0 0 {name=M11 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 580 0 0 {name=M12 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 700 0 0 {name=M13 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 830 0 0 {name=M14 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 830 0 0 {name=M15 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 580 0 0 {name=M16 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 580 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 580 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 830 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 830 0 0 {name=M20 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -60 -160 0 1 {name=l1 lab=ref}
C {lab_pin.sym} -60 -40 0 1 {name=l2 lab=ref_1}
C {lab_pin.sym} -60 80 0 1 {name=l3 lab=ref_2}
C {lab_pin.sym} -60 200 0 1 {name=l4 lab=ref_off}
C {lab_pin.sym} -180 260 0 0 {name=l5 lab=EN}
C {lab_pin.sym} -140 -220 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -140 -100 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -140 20 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} -140 140 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 440 0 0 0 {name=l10 lab=ref}
C {lab_pin.sym} 480 -100 0 0 {name=l11 lab=ref_drain}
C {lab_pin.sym} 480 150 0 0 {name=l12 lab=ref_source}
C {lab_pin.sym} 960 0 0 1 {name=l13 lab=CMS}
C {lab_pin.sym} 920 -100 0 1 {name=l14 lab=sense_drain}
C {lab_pin.sym} 920 150 0 1 {name=l15 lab=sense_source}
C {lab_pin.sym} 700 60 3 0 {name=l16 lab=VSS}
C {lab_pin.sym} 620 170 3 0 {name=l17 lab=NB}
C {lab_pin.sym} 440 270 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 190 60 0 0 {name=l19 lab=mirror}
C {lab_pin.sym} 360 640 0 1 {name=l20 lab=limit}
C {lab_pin.sym} 500 735 3 0 {name=l21 lab=detect}
C {lab_pin.sym} 240 580 0 0 {name=l22 lab=PB}
C {lab_pin.sym} 240 700 0 0 {name=l23 lab=CMS}
C {lab_pin.sym} 580 830 0 0 {name=l24 lab=NB}
C {lab_pin.sym} 920 770 3 0 {name=l25 lab=PG}
C {lab_pin.sym} 1040 580 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 1120 650 1 0 {name=l27 lab=PG}
C {lab_pin.sym} 1340 580 0 0 {name=l28 lab=EN}
C {lab_pin.sym} 1420 650 1 0 {name=l29 lab=sense_drain}
C {lab_pin.sym} 1640 580 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 1720 650 1 0 {name=l31 lab=ref_drain}
C {lab_pin.sym} 1940 830 0 0 {name=l32 lab=ENB}
C {lab_pin.sym} 2020 770 3 0 {name=l33 lab=mirror}
C {lab_pin.sym} -400 500 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} -400 900 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} -340 600 0 1 {name=l36 lab=CMS}
C {lab_pin.sym} -340 650 0 1 {name=l37 lab=NB}
C {lab_pin.sym} -340 700 0 1 {name=l38 lab=PB}
C {lab_pin.sym} -340 750 0 1 {name=l39 lab=EN}
C {lab_pin.sym} -340 800 0 1 {name=l40 lab=ENB}
C {lab_pin.sym} 10 260 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 770 0 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 630 0 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 990 200 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 410 200 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 770 -200 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 630 -200 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1280 -200 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 120 -200 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 120 200 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1280 200 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 430 580 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 430 700 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 430 830 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1030 830 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1230 580 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 1530 580 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1830 580 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 2130 830 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 770 830 0 1 {name=l60 lab=VSS}
C {ipin.sym} -400 600 0 0 {name=p1 lab=CMS}
C {opin.sym} 1500 0 0 0 {name=p2 lab=PG}
C {ipin.sym} -400 650 0 0 {name=p3 lab=NB}
C {ipin.sym} -400 700 0 0 {name=p4 lab=PB}
C {ipin.sym} -400 750 0 0 {name=p5 lab=EN}
C {ipin.sym} -400 800 0 0 {name=p6 lab=ENB}
C {iopin.sym} -400 -300 0 1 {name=p7 lab=VDD}
C {iopin.sym} -400 420 0 1 {name=p8 lab=VSS}
