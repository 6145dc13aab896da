v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {0.38 mA from PB, off in power-down} 280 -440 0 0 0.2 0.2 {}
T {replica at 1/4 of the pair, so its 0.38 mA slews the two DC blocks at wake} 280 -300 0 0 0.2 0.2 {}
T {0.4 V at 0.38 mA, the tail's drain plus the drop of R_deg/2} 250 -160 0 0 0.2 0.2 {}
T {5.73 um is the nearest drawable width, so L sets the value} 250 -140 0 0 0.2 0.2 {}
T {R_B 2 kohm, 40 ns with the 20 pF DC block} 630 -220 0 0 0.2 0.2 {}
T {gm ~17 mS at 1.5 mA, short L for 915 MHz} 1250 40 0 0 0.2 0.2 {}
T {R_deg ~2/gm, so gm Rs ~1 per side for IIP3; each half is two L = 1 units in parallel} 1250 80 0 0 0.2 0.2 {}
T {one 3 mA tail at the centre of R_deg, so its noise is common mode} 1100 250 0 0 0.2 0.2 {}
T {In the layout the tail is two rows below the pair, the four R_deg/2 units between the tail and the pair, and the replica and both R_B on the left.} 400 400 0 0 0.2 0.2 {}
N -200 -500 120 -500 {lab=VDD}
N 120 -500 120 -450 {lab=VDD}
N -200 -420 80 -420 {lab=PB}
N 120 -390 120 -310 {lab=gate_bias}
N 80 -280 60 -280 {lab=gate_bias}
N 60 -280 60 -350 {lab=gate_bias}
N 60 -350 120 -350 {lab=gate_bias}
N 120 -350 600 -350 {lab=gate_bias}
N 600 -350 1400 -350 {lab=gate_bias}
N 1400 -350 1400 -110 {lab=gate_bias}
N 600 -350 600 -110 {lab=gate_bias}
N 1300 -350 1300 -320 {lab=gate_bias}
N 120 -250 120 -180 {lab=replica_source}
N 120 -200 170 -200 {lab=replica_source}
N 120 -120 120 -100 {lab=VSS}
N 100 -150 80 -150 {lab=VSS}
N -200 0 600 0 {lab=RFP}
N 600 0 780 0 {lab=RFP}
N 600 -50 600 0 {lab=RFP}
N 1220 0 1400 0 {lab=RFN}
N 1400 0 1550 0 {lab=RFN}
N 1400 -50 1400 0 {lab=RFN}
N 580 -80 560 -80 {lab=VSS}
N 1380 -80 1360 -80 {lab=VSS}
N 820 -30 820 -120 {lab=DP}
N 1180 -30 1180 -120 {lab=DN}
N 820 30 820 90 {lab=source_p}
N 820 90 820 150 {lab=source_p}
N 820 90 850 90 {lab=source_p}
N 820 150 850 150 {lab=source_p}
N 820 90 780 90 {lab=source_p}
N 1180 30 1180 90 {lab=source_n}
N 1180 90 1180 150 {lab=source_n}
N 1150 90 1180 90 {lab=source_n}
N 1150 150 1180 150 {lab=source_n}
N 1180 90 1220 90 {lab=source_n}
N 910 90 1000 90 {lab=tail}
N 1000 90 1090 90 {lab=tail}
N 910 150 1000 150 {lab=tail}
N 1000 150 1090 150 {lab=tail}
N 1000 90 1000 120 {lab=tail}
N 1000 120 1000 150 {lab=tail}
N 1000 150 1000 190 {lab=tail}
N 1000 120 1040 120 {lab=tail}
N 960 220 900 220 {lab=NB}
N 1000 220 1090 220 {lab=VSS}
N -200 200 -140 200 {lab=NB}
N 1000 250 1000 340 {lab=VSS}
N -200 340 1000 340 {lab=VSS}
N 820 0 930 0 {lab=VSS}
N 1180 0 1070 0 {lab=VSS}
N 120 -280 230 -280 {lab=VSS}
N 120 -420 230 -420 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M1 L=0.15 W=96 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 1 {name=M2 L=0.15 W=96 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 220 0 0 {name=M3 L=1 W=1200 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_5p73.sym} 880 90 3 0 {name=R1 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 880 150 3 0 {name=R5 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1120 90 3 0 {name=R6 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1120 150 3 0 {name=R7 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 100 -280 0 0 {name=M5 L=0.15 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 -150 0 0 {name=R2 L=17.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 100 -420 0 0 {name=M6 L=1 W=376 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 -80 0 0 {name=R3 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 -80 0 0 {name=R4 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -320 1 0 {name=l1 lab=gate_bias}
C {lab_pin.sym} 170 -200 0 1 {name=l2 lab=replica_source}
C {lab_pin.sym} 120 -100 1 0 {name=l3 lab=VSS}
C {lab_pin.sym} 80 -150 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 560 -80 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 1360 -80 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -140 200 0 1 {name=l11 lab=NB}
C {lab_pin.sym} 930 0 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 1070 0 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 230 -280 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 230 -420 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 780 90 0 0 {name=l7 lab=source_p}
C {lab_pin.sym} 1220 90 0 1 {name=l8 lab=source_n}
C {lab_pin.sym} 1040 120 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 900 220 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 1090 220 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 880 110 1 0 {name=l15 lab=VSS}
C {lab_pin.sym} 880 170 1 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1120 110 1 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1120 170 1 0 {name=l20 lab=VSS}
C {ipin.sym} -200 0 0 0 {name=p1 lab=RFP}
C {ipin.sym} 1550 0 0 1 {name=p2 lab=RFN}
C {opin.sym} 820 -120 3 0 {name=p3 lab=DP}
C {opin.sym} 1180 -120 3 0 {name=p4 lab=DN}
C {ipin.sym} -200 200 0 0 {name=p5 lab=NB}
C {ipin.sym} -200 -420 0 0 {name=p6 lab=PB}
C {iopin.sym} -200 -500 0 1 {name=p7 lab=VDD}
C {iopin.sym} -200 340 0 1 {name=p8 lab=VSS}
