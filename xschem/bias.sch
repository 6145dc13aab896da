v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IBIAS pin switch, open in power-down so the pin draws nothing. W = 8 because it has about 0.1 V of overdrive at ss_cold, where it drops 22 mV} -200 -400 0 0 0.2 0.2 {}
T {PB diode, 1 uA per um at L = 1} 300 -340 0 0 0.2 0.2 {}
T {copy of the PB diode current into the NB diode} 630 -340 0 0 0.2 0.2 {}
T {start-up kick, 120 uA into NB until NB nears its final value} 940 -370 0 0 0.2 0.2 {}
T {weak pull-up, under 1 uA once NB is up} 1280 -340 0 0 0.2 0.2 {}
T {kick buffer} 1600 -170 0 0 0.2 0.2 {}
T {kick switch} 1170 -70 0 0 0.2 0.2 {}
T {IBIAS diode, 2.5 uA per um at L = 1} 0 230 0 0 0.2 0.2 {}
T {3 x 20 uA into the PB diode} 300 260 0 0 0.2 0.2 {}
T {NB diode at the density of the IBIAS diode, 3 x its current for a fast NB} 600 230 0 0 0.2 0.2 {}
T {trips below the final NB, since W = 4 needs 10 uA there and the pull-up gives under 1 uA} 1100 260 0 0 0.2 0.2 {}
T {EN buffer, first stage kept small on the input} 0 830 0 0 0.2 0.2 {}
T {ENB drives the clamps of bias and cmfbamp} 600 860 0 0 0.2 0.2 {}
T {holds the IBIAS mirror gates low in power-down, while the pin switch is open. W = 2 empties their 0.3 pF within a few ns} 1000 890 0 0 0.2 0.2 {}
T {NB clamp} 1380 760 0 0 0.2 0.2 {}
T {PB clamp} 1680 460 0 0 0.2 0.2 {}
N -200 -180 180 -180 {lab=IBIAS}
N 180 -180 180 -130 {lab=IBIAS}
N 140 -100 100 -100 {lab=en_buf}
N 180 -70 180 70 {lab=ibias_gate}
N 180 20 300 20 {lab=ibias_gate}
N 300 20 300 100 {lab=ibias_gate}
N 220 100 380 100 {lab=ibias_gate}
N 180 0 140 0 {lab=ibias_gate}
N 420 70 420 -170 {lab=PB}
N 460 -200 560 -200 {lab=PB}
N 560 -200 680 -200 {lab=PB}
N 560 -200 560 -140 {lab=PB}
N 560 -140 420 -140 {lab=PB}
N 420 -60 380 -60 {lab=PB}
N 720 -170 720 70 {lab=NB}
N 680 100 660 100 {lab=NB}
N 660 100 660 20 {lab=NB}
N 660 20 720 20 {lab=NB}
N 720 0 1020 0 {lab=NB}
N 1020 0 1260 0 {lab=NB}
N 860 0 860 30 {lab=NB}
N 980 -200 940 -200 {lab=PB}
N 1020 -170 1020 -90 {lab=kick_source}
N 1020 -130 1060 -130 {lab=kick_source}
N 980 -60 940 -60 {lab=kick_n}
N 1020 -30 1020 0 {lab=NB}
N 1280 -200 1260 -200 {lab=NB}
N 1260 -200 1260 100 {lab=NB}
N 1260 100 1280 100 {lab=NB}
N 1320 -170 1320 70 {lab=nb_low}
N 1320 0 1540 0 {lab=nb_low}
N 1580 -100 1540 -100 {lab=nb_low}
N 1540 -100 1540 100 {lab=nb_low}
N 1540 100 1580 100 {lab=nb_low}
N 1440 0 1440 -30 {lab=nb_low}
N 1620 -70 1620 70 {lab=kick_n}
N 1620 0 1660 0 {lab=kick_n}
N -200 -300 420 -300 {lab=VDD}
N 420 -300 720 -300 {lab=VDD}
N 720 -300 1020 -300 {lab=VDD}
N 1020 -300 1320 -300 {lab=VDD}
N 1320 -300 1620 -300 {lab=VDD}
N 420 -230 420 -300 {lab=VDD}
N 720 -230 720 -300 {lab=VDD}
N 1020 -230 1020 -300 {lab=VDD}
N 1320 -230 1320 -300 {lab=VDD}
N 1620 -130 1620 -300 {lab=VDD}
N -200 200 180 200 {lab=VSS}
N 180 200 420 200 {lab=VSS}
N 420 200 720 200 {lab=VSS}
N 720 200 1320 200 {lab=VSS}
N 1320 200 1620 200 {lab=VSS}
N 180 130 180 200 {lab=VSS}
N 420 130 420 200 {lab=VSS}
N 720 130 720 200 {lab=VSS}
N 1320 130 1320 200 {lab=VSS}
N 1620 130 1620 200 {lab=VSS}
N 1800 -40 1900 -40 {lab=PB}
N 1800 0 1900 0 {lab=NB}
N 80 530 60 530 {lab=EN}
N 60 530 60 670 {lab=EN}
N 60 670 80 670 {lab=EN}
N 120 560 120 640 {lab=en_n}
N 380 530 360 530 {lab=en_n}
N 360 530 360 670 {lab=en_n}
N 360 670 380 670 {lab=en_n}
N 420 560 420 640 {lab=en_buf}
N 680 530 660 530 {lab=en_buf}
N 660 530 660 670 {lab=en_buf}
N 660 670 680 670 {lab=en_buf}
N 720 560 720 640 {lab=ENB}
N -200 600 60 600 {lab=EN}
N 120 600 360 600 {lab=en_n}
N 300 600 300 630 {lab=en_n}
N 420 600 660 600 {lab=en_buf}
N 600 600 600 630 {lab=en_buf}
N 720 600 1900 600 {lab=ENB}
N 1080 700 1080 600 {lab=ENB}
N 1330 700 1330 600 {lab=ENB}
N 1120 670 1160 670 {lab=ibias_gate}
N 1370 670 1410 670 {lab=NB}
N 1580 500 1540 500 {lab=en_buf}
N 1620 530 1660 530 {lab=PB}
N -200 420 120 420 {lab=VDD}
N 120 420 420 420 {lab=VDD}
N 420 420 720 420 {lab=VDD}
N 720 420 1620 420 {lab=VDD}
N 120 500 120 420 {lab=VDD}
N 420 500 420 420 {lab=VDD}
N 720 500 720 420 {lab=VDD}
N 1620 470 1620 420 {lab=VDD}
N -200 800 120 800 {lab=VSS}
N 120 800 420 800 {lab=VSS}
N 420 800 720 800 {lab=VSS}
N 720 800 1120 800 {lab=VSS}
N 1120 800 1370 800 {lab=VSS}
N 120 700 120 800 {lab=VSS}
N 420 700 420 800 {lab=VSS}
N 720 700 720 800 {lab=VSS}
N 1120 730 1120 800 {lab=VSS}
N 1370 730 1370 800 {lab=VSS}
N 120 670 230 670 {lab=VSS}
N 120 530 230 530 {lab=VDD}
N 420 670 530 670 {lab=VSS}
N 420 530 530 530 {lab=VDD}
N 720 670 830 670 {lab=VSS}
N 720 530 830 530 {lab=VDD}
N 180 100 70 100 {lab=VSS}
N 420 100 530 100 {lab=VSS}
N 420 -200 310 -200 {lab=VDD}
N 720 -200 830 -200 {lab=VDD}
N 720 100 830 100 {lab=VSS}
N 1120 700 1230 700 {lab=VSS}
N 1370 700 1480 700 {lab=VSS}
N 1620 500 1730 500 {lab=VDD}
N 1020 -200 1130 -200 {lab=VDD}
N 1020 -60 1130 -60 {lab=VDD}
N 1320 100 1430 100 {lab=VSS}
N 1320 -200 1430 -200 {lab=VDD}
N 1620 100 1730 100 {lab=VSS}
N 1620 -100 1730 -100 {lab=VDD}
N 180 -100 290 -100 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 670 0 0 {name=M1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 530 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 670 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 530 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 670 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 530 0 0 {name=M6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 1 {name=M7 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M8 L=1 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 -200 0 1 {name=M9 L=1 W=60 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=M10 L=1 W=60 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M11 L=1 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 700 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1350 700 0 0 {name=M13 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 500 0 0 {name=M14 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M15 L=1 W=120 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -60 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=M17 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=M18 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 -100 0 0 {name=M21 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 -100 0 0 {name=l1 lab=en_buf}
C {lab_pin.sym} 140 0 0 0 {name=l2 lab=ibias_gate}
C {lab_pin.sym} 380 -60 0 0 {name=l3 lab=PB}
C {lab_pin.sym} 860 30 1 0 {name=l4 lab=NB}
C {lab_pin.sym} 940 -200 0 0 {name=l5 lab=PB}
C {lab_pin.sym} 1060 -130 0 1 {name=l6 lab=kick_source}
C {lab_pin.sym} 940 -60 0 0 {name=l7 lab=kick_n}
C {lab_pin.sym} 1440 -30 3 0 {name=l8 lab=nb_low}
C {lab_pin.sym} 1660 0 0 1 {name=l9 lab=kick_n}
C {lab_pin.sym} 1800 -40 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 1800 0 0 0 {name=l11 lab=NB}
C {lab_pin.sym} 300 630 1 0 {name=l12 lab=en_n}
C {lab_pin.sym} 600 630 1 0 {name=l13 lab=en_buf}
C {lab_pin.sym} 1160 670 0 1 {name=l14 lab=ibias_gate}
C {lab_pin.sym} 1410 670 0 1 {name=l15 lab=NB}
C {lab_pin.sym} 1540 500 0 0 {name=l16 lab=en_buf}
C {lab_pin.sym} 1660 530 0 1 {name=l17 lab=PB}
C {lab_pin.sym} -200 420 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} -200 800 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 230 670 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 230 530 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 530 670 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 530 530 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 830 670 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 830 530 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 70 100 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 530 100 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 310 -200 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 830 -200 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 830 100 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1230 700 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1480 700 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 1730 500 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1130 -200 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 1130 -60 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1430 100 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 1430 -200 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1730 100 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1730 -100 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 290 -100 0 1 {name=l40 lab=VSS}
C {ipin.sym} -200 -180 0 0 {name=p1 lab=IBIAS}
C {ipin.sym} -200 600 0 0 {name=p2 lab=EN}
C {opin.sym} 1900 600 0 0 {name=p3 lab=ENB}
C {opin.sym} 1900 0 0 0 {name=p4 lab=NB}
C {opin.sym} 1900 -40 0 0 {name=p5 lab=PB}
C {iopin.sym} -200 -300 0 1 {name=p6 lab=VDD}
C {iopin.sym} -200 200 0 1 {name=p7 lab=VSS}
