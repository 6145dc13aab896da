v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {R_L ~1.4 kohm, about a quarter of the current; gain held near 13.5 dB so the IF swing fits} 60 -300 0 0 0.2 0.2 {}
T {R_L as two 5.07 um halves in series for the ABBA layout; every half adds a head, so not 11.4 / 2} 60 -275 0 0 0.2 0.2 {}
T {~1.1 mA source; L = 2 for a larger overdrive and less noise current, V_SD still 0.1 V over Vdsat at ss_cold} 550 -250 0 0 0.2 0.2 {}
T {60 kohm CM sense, light against R_L} 880 300 0 0 0.2 0.2 {}
T {2.5 pF per side, IF pole ~25 MHz with the wiring and load} -250 520 0 0 0.2 0.2 {}
T {two 24.69 um units per side, the area and rim of one 35 um plate; a unit is at most 30 um} -250 545 0 0 0.2 0.2 {}
T {In the layout the R_L halves and PMOS fingers of both sides are interleaved ABBA, with the IFP caps on the left and the IFN caps on the right.} -250 570 0 0 0.2 0.2 {}
N -250 -200 240 -200 {lab=VDD}
N 240 -200 480 -200 {lab=VDD}
N 480 -200 920 -200 {lab=VDD}
N 920 -200 1160 -200 {lab=VDD}
N 240 -200 240 -130 {lab=VDD}
N 480 -200 480 -30 {lab=VDD}
N 920 -200 920 -30 {lab=VDD}
N 1160 -200 1160 -130 {lab=VDD}
N 240 -70 240 10 {lab=MIDP}
N 1160 -70 1160 10 {lab=MIDN}
N 240 -30 200 -30 {lab=MIDP}
N 1160 -30 1200 -30 {lab=MIDN}
N 220 40 200 40 {lab=VSS}
N 1140 40 1120 40 {lab=VSS}
N 220 -100 200 -100 {lab=VSS}
N 1140 -100 1120 -100 {lab=VSS}
N 560 220 540 220 {lab=VSS}
N 840 220 860 220 {lab=VSS}
N -250 100 -100 100 {lab=IFP}
N -100 100 100 100 {lab=IFP}
N 100 100 240 100 {lab=IFP}
N 240 100 480 100 {lab=IFP}
N 480 100 580 100 {lab=IFP}
N 820 100 920 100 {lab=IFN}
N 920 100 1160 100 {lab=IFN}
N 1160 100 1300 100 {lab=IFN}
N 1300 100 1500 100 {lab=IFN}
N 1500 100 1700 100 {lab=IFN}
N -100 100 -100 220 {lab=IFP}
N 100 100 100 220 {lab=IFP}
N 240 100 240 70 {lab=IFP}
N 480 100 480 30 {lab=IFP}
N 580 100 580 190 {lab=IFP}
N 820 100 820 190 {lab=IFN}
N 920 100 920 30 {lab=IFN}
N 1160 100 1160 70 {lab=IFN}
N 1300 100 1300 220 {lab=IFN}
N 1500 100 1500 220 {lab=IFN}
N 520 0 700 0 {lab=PG}
N 700 0 880 0 {lab=PG}
N 700 0 700 -110 {lab=PG}
N 580 250 580 280 {lab=CMS}
N 580 280 700 280 {lab=CMS}
N 700 280 820 280 {lab=CMS}
N 820 280 820 250 {lab=CMS}
N 700 280 700 330 {lab=CMS}
N -250 480 -100 480 {lab=VSS}
N -100 480 100 480 {lab=VSS}
N 100 480 1300 480 {lab=VSS}
N 1300 480 1500 480 {lab=VSS}
N -100 280 -100 480 {lab=VSS}
N 100 280 100 480 {lab=VSS}
N 1300 280 1300 480 {lab=VSS}
N 1500 280 1500 480 {lab=VSS}
N 480 0 370 0 {lab=VDD}
N 920 0 1030 0 {lab=VDD}
C {sky130_fd_pr/res_high_po_2p85.sym} 240 40 0 0 {name=R1 L=5.07 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 240 -100 0 0 {name=R5 L=5.07 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1160 40 0 0 {name=R2 L=5.07 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1160 -100 0 0 {name=R6 L=5.07 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 1 {name=M1 L=2 W=640 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M2 L=2 W=640 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 580 220 0 0 {name=R3 L=63.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 220 0 1 {name=R4 L=63.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 250 0 0 {name=C1 model=cap_mim_m3_1 W=24.69 L=24.69 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 250 0 0 {name=C3 model=cap_mim_m3_1 W=24.69 L=24.69 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 250 0 0 {name=C2 model=cap_mim_m3_1 W=24.69 L=24.69 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 250 0 0 {name=C4 model=cap_mim_m3_1 W=24.69 L=24.69 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=MIDP}
C {lab_pin.sym} 1200 -30 0 1 {name=l2 lab=MIDN}
C {lab_pin.sym} 200 40 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 1120 40 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 200 -100 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 1120 -100 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 540 220 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 860 220 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 370 0 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 1030 0 0 1 {name=l10 lab=VDD}
C {iopin.sym} -250 100 0 1 {name=p1 lab=IFP}
C {iopin.sym} 1700 100 0 0 {name=p2 lab=IFN}
C {ipin.sym} 700 -110 1 0 {name=p3 lab=PG}
C {opin.sym} 700 330 1 0 {name=p4 lab=CMS}
C {iopin.sym} -250 -200 0 1 {name=p5 lab=VDD}
C {iopin.sym} -250 480 0 1 {name=p6 lab=VSS}
