v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {EN buffer, first stage kept small on the input} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {ENB drives the clamps of bias and cmfbamp} 1180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {IBIAS diode, 2.5 uA per um at L = 1} -20 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M7 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {3 x 20 uA into the PB diode} 280 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=M8 L=1 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {PB diode, 1 uA per um at L = 1} 580 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=M9 L=1 W=60 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {copy of the PB diode current into the NB diode} 880 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=M10 L=1 W=60 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {NB diode at the density of the IBIAS diode, 3 x its current for a fast NB} 1180 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=M11 L=1 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds the IBIAS mirror gates low in power-down, while the pin switch is open. W = 2 empties their 0.3 pF within a few ns} 1480 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M13 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=M14 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=en_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=en_n}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=en_buf}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=en_n}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=en_n}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=en_buf}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=ENB}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=en_buf}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=en_buf}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=ENB}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 20 220 0 1 {name=l25 lab=ibias_gate}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=ibias_gate}
C {lab_pin.sym} 20 280 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 320 220 0 1 {name=l29 lab=PB}
C {lab_pin.sym} 280 250 0 0 {name=l30 lab=ibias_gate}
C {lab_pin.sym} 320 280 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 320 250 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 620 220 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 580 250 0 0 {name=l34 lab=PB}
C {lab_pin.sym} 620 280 0 1 {name=l35 lab=PB}
C {lab_pin.sym} 620 250 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 920 220 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 880 250 0 0 {name=l38 lab=PB}
C {lab_pin.sym} 920 280 0 1 {name=l39 lab=NB}
C {lab_pin.sym} 920 250 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 1220 220 0 1 {name=l41 lab=NB}
C {lab_pin.sym} 1180 250 0 0 {name=l42 lab=NB}
C {lab_pin.sym} 1220 280 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1220 250 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 1520 220 0 1 {name=l45 lab=ibias_gate}
C {lab_pin.sym} 1480 250 0 0 {name=l46 lab=ENB}
C {lab_pin.sym} 1520 280 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 250 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 20 470 0 1 {name=l49 lab=NB}
C {lab_pin.sym} -20 500 0 0 {name=l50 lab=ENB}
C {lab_pin.sym} 20 530 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 320 470 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 280 500 0 0 {name=l54 lab=en_buf}
C {lab_pin.sym} 320 530 0 1 {name=l55 lab=PB}
C {lab_pin.sym} 320 500 0 1 {name=l56 lab=VDD}
T {start-up kick, 120 uA into NB until NB nears its final value} -20 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=M15 L=1 W=120 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} -20 750 0 0 {name=l101 lab=PB}
C {lab_pin.sym} 20 780 0 1 {name=l102 lab=kick_source}
C {lab_pin.sym} 20 750 0 1 {name=l103 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 750 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l104 lab=kick_source}
C {lab_pin.sym} 280 750 0 0 {name=l105 lab=kick_n}
C {lab_pin.sym} 320 780 0 1 {name=l106 lab=NB}
C {lab_pin.sym} 320 750 0 1 {name=l107 lab=VDD}
T {trips below the final NB, since W = 4 needs 10 uA there and the pull-up gives under 1 uA} 580 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=M17 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l108 lab=nb_low}
C {lab_pin.sym} 580 750 0 0 {name=l109 lab=NB}
C {lab_pin.sym} 620 780 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 620 750 0 1 {name=l111 lab=VSS}
T {weak pull-up, under 1 uA once NB is up} 880 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 750 0 0 {name=M18 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 880 750 0 0 {name=l113 lab=NB}
C {lab_pin.sym} 920 780 0 1 {name=l114 lab=nb_low}
C {lab_pin.sym} 920 750 0 1 {name=l115 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l116 lab=kick_n}
C {lab_pin.sym} 1180 750 0 0 {name=l117 lab=nb_low}
C {lab_pin.sym} 1220 780 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 1220 750 0 1 {name=l119 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 750 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 720 0 1 {name=l120 lab=VDD}
C {lab_pin.sym} 1480 750 0 0 {name=l121 lab=nb_low}
C {lab_pin.sym} 1520 780 0 1 {name=l122 lab=kick_n}
C {lab_pin.sym} 1520 750 0 1 {name=l123 lab=VDD}
T {IBIAS pin switch, open in power-down so the pin draws nothing. W = 8 because it has about 0.1 V of overdrive at ss_cold, where it drops 22 mV} 580 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M21 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l124 lab=IBIAS}
C {lab_pin.sym} 580 500 0 0 {name=l125 lab=en_buf}
C {lab_pin.sym} 620 530 0 1 {name=l126 lab=ibias_gate}
C {lab_pin.sym} 620 500 0 1 {name=l127 lab=VSS}
T {NB clamp} -20 550 0 0 0.2 0.2 {}
T {PB clamp} 280 550 0 0 0.2 0.2 {}
T {kick switch} 280 800 0 0 0.2 0.2 {}
T {kick buffer} 1180 800 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IBIAS}
C {ipin.sym} -400 40 0 0 {name=p2 lab=EN}
C {opin.sym} -400 80 0 0 {name=p3 lab=ENB}
C {opin.sym} -400 120 0 0 {name=p4 lab=NB}
C {opin.sym} -400 160 0 0 {name=p5 lab=PB}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
