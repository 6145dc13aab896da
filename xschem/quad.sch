v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {all four alike, sized for ~0.7 V at the gm drains} 100 -230 0 0 0.2 0.2 {}
T {Drawn in the finger order of the layout row, whose right half mirrors this one.} 100 -205 0 0 0.2 0.2 {}
T {dummy gates of the layout row, two at each end, gates and outer stripes on VSS; the inner two run from IFP to VSS} 60 580 0 0 0.2 0.2 {}
N 120 -30 120 -160 {lab=IFP}
N 120 -160 1180 -160 {lab=IFP}
N 1180 -160 1180 -30 {lab=IFP}
N 1180 -160 1400 -160 {lab=IFP}
N 480 -30 480 -100 {lab=IFN}
N 480 -100 820 -100 {lab=IFN}
N 820 -100 820 -30 {lab=IFN}
N 820 -100 1400 -100 {lab=IFN}
N 120 30 120 60 {lab=DP}
N 120 60 480 60 {lab=DP}
N 480 60 480 30 {lab=DP}
N 300 60 300 320 {lab=DP}
N 820 30 820 60 {lab=DN}
N 820 60 1180 60 {lab=DN}
N 1180 60 1180 30 {lab=DN}
N 1000 60 1000 320 {lab=DN}
N 80 0 80 140 {lab=LOBP}
N 780 0 780 140 {lab=LOBP}
N -200 140 80 140 {lab=LOBP}
N 80 140 780 140 {lab=LOBP}
N 520 0 520 200 {lab=LOBN}
N 1220 0 1220 200 {lab=LOBN}
N -200 200 520 200 {lab=LOBN}
N 520 200 1220 200 {lab=LOBN}
N 120 0 230 0 {lab=VSS}
N 480 0 370 0 {lab=VSS}
N 820 0 930 0 {lab=VSS}
N 1180 0 1070 0 {lab=VSS}
N -200 320 -140 320 {lab=VSS}
N 120 450 120 410 {lab=VSS}
N 80 480 40 480 {lab=VSS}
N 120 510 120 550 {lab=VSS}
N 120 480 180 480 {lab=VSS}
N 420 450 420 410 {lab=IFP}
N 380 480 340 480 {lab=VSS}
N 420 510 420 550 {lab=VSS}
N 420 480 480 480 {lab=VSS}
N 820 450 820 410 {lab=IFP}
N 780 480 740 480 {lab=VSS}
N 820 510 820 550 {lab=VSS}
N 820 480 880 480 {lab=VSS}
N 1120 450 1120 410 {lab=VSS}
N 1080 480 1040 480 {lab=VSS}
N 1120 510 1120 550 {lab=VSS}
N 1120 480 1180 480 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M1 L=0.15 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 1 {name=M2 L=0.15 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 1 {name=M3 L=0.15 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M4 L=0.15 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 0 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 370 0 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 930 0 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 1070 0 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} -140 320 0 1 {name=l5 lab=VSS}
C {ipin.sym} 300 320 3 0 {name=p1 lab=DP}
C {ipin.sym} 1000 320 3 0 {name=p2 lab=DN}
C {ipin.sym} -200 140 0 0 {name=p3 lab=LOBP}
C {ipin.sym} -200 200 0 0 {name=p4 lab=LOBN}
C {opin.sym} 1400 -160 0 0 {name=p5 lab=IFP}
C {opin.sym} 1400 -100 0 0 {name=p6 lab=IFN}
C {iopin.sym} -200 320 0 1 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 480 0 0 {name=MD1 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=MD2 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 480 0 0 {name=MD3 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 480 0 0 {name=MD4 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 410 3 0 {name=l6 lab=VSS}
C {lab_pin.sym} 40 480 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 120 550 1 0 {name=l8 lab=VSS}
C {lab_pin.sym} 180 480 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 420 410 3 0 {name=l10 lab=IFP}
C {lab_pin.sym} 340 480 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 420 550 1 0 {name=l12 lab=VSS}
C {lab_pin.sym} 480 480 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 820 410 3 0 {name=l14 lab=IFP}
C {lab_pin.sym} 740 480 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 820 550 1 0 {name=l16 lab=VSS}
C {lab_pin.sym} 880 480 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1120 410 3 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1040 480 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1120 550 1 0 {name=l20 lab=VSS}
C {lab_pin.sym} 1180 480 0 1 {name=l21 lab=VSS}
