v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {R_L ~1.4 kohm, about a quarter of the current; gain held near 13.5 dB so the IF swing fits} 20 -60 0 0 0.2 0.2 {}
T {R_L as two 5.07 um halves in series for the ABBA layout; every half adds a head, so not 11.4 / 2} 20 -90 0 0 0.2 0.2 {}
T {~1.1 mA source; W = 640 keeps V_SD 0.1 V over Vdsat with 0.15 V of IF swing} 320 -60 0 0 0.2 0.2 {}
T {60 kohm CM sense, light against R_L} 620 -60 0 0 0.2 0.2 {}
T {2.5 pF per side, IF pole ~25 MHz with the wiring and load} 920 -60 0 0 0.2 0.2 {}
T {two 24.69 um units per side, the area and rim of one 35 um plate; a unit is at most 30 um} 920 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 0 0 0 {name=R1 L=5.07 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=MIDP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=IFP}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 70 0 0 0 {name=R5 L=5.07 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 70 -30 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 70 30 0 1 {name=l30 lab=MIDP}
C {lab_pin.sym} 50 0 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 150 0 0 0 {name=R2 L=5.07 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 150 -30 0 1 {name=l4 lab=MIDN}
C {lab_pin.sym} 150 30 0 1 {name=l5 lab=IFN}
C {lab_pin.sym} 130 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 220 0 0 0 {name=R6 L=5.07 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 220 -30 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 220 30 0 1 {name=l33 lab=MIDN}
C {lab_pin.sym} 200 0 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M1 L=1 W=640 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=PG}
C {lab_pin.sym} 320 30 0 1 {name=l9 lab=IFP}
C {lab_pin.sym} 320 0 0 1 {name=l10 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 450 0 0 0 {name=M2 L=1 W=640 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 430 0 0 0 {name=l12 lab=PG}
C {lab_pin.sym} 470 30 0 1 {name=l13 lab=IFN}
C {lab_pin.sym} 470 0 0 1 {name=l14 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=R3 L=63.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 1 {name=l15 lab=IFP}
C {lab_pin.sym} 600 30 0 1 {name=l16 lab=CMS}
C {lab_pin.sym} 580 0 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 750 0 0 0 {name=R4 L=63.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 750 -30 0 1 {name=l18 lab=IFN}
C {lab_pin.sym} 750 30 0 1 {name=l19 lab=CMS}
C {lab_pin.sym} 730 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C1 model=cap_mim_m3_1 W=24.69 L=24.69 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l21 lab=IFP}
C {lab_pin.sym} 900 30 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C3 model=cap_mim_m3_1 W=24.69 L=24.69 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l25 lab=IFP}
C {lab_pin.sym} 1000 30 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=C2 model=cap_mim_m3_1 W=24.69 L=24.69 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l23 lab=IFN}
C {lab_pin.sym} 1100 30 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C4 model=cap_mim_m3_1 W=24.69 L=24.69 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l27 lab=IFN}
C {lab_pin.sym} 1200 30 0 1 {name=l28 lab=VSS}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=IFP}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=IFN}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=PG}
C {opin.sym} -300 20 0 0 {name=p4 lab=CMS}
C {iopin.sym} -200 -20 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 20 0 0 {name=p6 lab=VSS}
