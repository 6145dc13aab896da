v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm ~17 mS at 1.5 mA, short L for 915 MHz} 40 -60 0 0 0.2 0.2 {}
T {R_deg ~2/gm, so gm Rs ~1 per side for IIP3} 220 90 0 0 0.2 0.2 {}
T {1.5 mA sink, 75 x the NB reference} 40 240 0 0 0.2 0.2 {}
T {replica at 1/4 of the pair, so its 0.38 mA slews the two DC blocks at wake} 840 -60 0 0 0.2 0.2 {}
T {0.3 V for the sink drain at 0.38 mA} 820 240 0 0 0.2 0.2 {}
T {5.52 um cannot be drawn: 5.73 um, L 12.97 keeps 807 ohm} 820 270 0 0 0.2 0.2 {}
T {0.38 mA from PB, off in power-down} 840 -260 0 0 0.2 0.2 {}
T {R_B 2 kohm, 40 ns with the 20 pF DC block} 1120 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=96 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=DP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RFP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=source_p}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=96 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=DN}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=RFN}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=source_n}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 L=1 W=600 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=source_p}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M4 L=1 W=600 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l13 lab=source_n}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 420 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 100 0 0 {name=R1 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 200 70 0 1 {name=l17 lab=source_p}
C {lab_pin.sym} 200 130 0 1 {name=l18 lab=source_n}
C {lab_pin.sym} 180 100 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5 L=0.15 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l20 lab=gate_bias}
C {lab_pin.sym} 780 0 0 0 {name=l21 lab=gate_bias}
C {lab_pin.sym} 820 30 0 1 {name=l22 lab=replica_source}
C {lab_pin.sym} 820 0 0 1 {name=l23 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 800 200 0 0 {name=R2 L=12.97 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 1 {name=l24 lab=replica_source}
C {lab_pin.sym} 800 230 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 780 200 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M6 L=1 W=376 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l28 lab=PB}
C {lab_pin.sym} 820 -170 0 1 {name=l29 lab=gate_bias}
C {lab_pin.sym} 820 -200 0 1 {name=l30 lab=VDD}
C {sky130_fd_pr/res_high_po_1p41.sym} 1100 0 0 0 {name=R3 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -30 0 1 {name=l31 lab=gate_bias}
C {lab_pin.sym} 1100 30 0 1 {name=l32 lab=RFP}
C {lab_pin.sym} 1080 0 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 0 0 0 {name=R4 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l34 lab=gate_bias}
C {lab_pin.sym} 1300 30 0 1 {name=l35 lab=RFN}
C {lab_pin.sym} 1280 0 0 0 {name=l36 lab=VSS}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=RFP}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=RFN}
C {opin.sym} -200 -100 0 0 {name=p3 lab=DP}
C {opin.sym} -200 -60 0 0 {name=p4 lab=DN}
C {ipin.sym} -300 -20 0 0 {name=p5 lab=NB}
C {ipin.sym} -300 20 0 0 {name=p6 lab=PB}
C {iopin.sym} -200 -20 0 0 {name=p7 lab=VDD}
C {iopin.sym} -200 20 0 0 {name=p8 lab=VSS}
