v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {440 ohm for 0.8 V swing below VDD} 720 -200 0 0 0.2 0.2 {}
T {full switching with 0.6 V per side in} 830 30 0 0 0.2 0.2 {}
T {1.8 mA tail, 90 x the NB reference} 830 170 0 0 0.2 0.2 {}
N -200 -260 320 -260 {lab=VDD}
N 320 -260 680 -260 {lab=VDD}
N 320 -260 320 -180 {lab=VDD}
N 680 -260 680 -180 {lab=VDD}
N 660 -150 640 -150 {lab=VSS}
N 300 -150 280 -150 {lab=VSS}
N 320 -120 320 -30 {lab=LOBN}
N 680 -120 680 -30 {lab=LOBP}
N 680 -80 1100 -80 {lab=LOBP}
N 320 -60 1100 -60 {lab=LOBN}
N -200 0 280 0 {lab=LOP}
N -200 280 800 280 {lab=LON}
N 800 280 800 0 {lab=LON}
N 800 0 720 0 {lab=LON}
N 320 30 320 70 {lab=tail}
N 320 70 680 70 {lab=tail}
N 680 70 680 30 {lab=tail}
N 520 70 520 120 {lab=tail}
N 420 70 420 100 {lab=tail}
N -200 150 480 150 {lab=NB}
N 520 180 520 220 {lab=VSS}
N -200 220 520 220 {lab=VSS}
N 320 0 430 0 {lab=VSS}
N 680 0 570 0 {lab=VSS}
N 520 150 630 150 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 L=0.15 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 1 {name=M2 L=0.15 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=M3 L=1 W=720 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 680 -150 0 0 {name=R1 W=2.85 L=2.64 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 320 -150 0 0 {name=R2 W=2.85 L=2.64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 -150 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 280 -150 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 420 100 1 0 {name=l3 lab=tail}
C {lab_pin.sym} 430 0 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 570 0 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 630 150 0 1 {name=l6 lab=VSS}
C {ipin.sym} -200 0 0 0 {name=p1 lab=LOP}
C {ipin.sym} -200 280 0 0 {name=p2 lab=LON}
C {opin.sym} 1100 -80 0 0 {name=p3 lab=LOBP}
C {opin.sym} 1100 -60 0 0 {name=p4 lab=LOBN}
C {ipin.sym} -200 150 0 0 {name=p5 lab=NB}
C {iopin.sym} -200 -260 0 1 {name=p6 lab=VDD}
C {iopin.sym} -200 220 0 1 {name=p7 lab=VSS}
