* noise sorting case: the same mixer with its core extracted, flat and renumbered

vdd vdd 0 1.8
rrfp rfsp rfbp 50
rrfn rfsn rfbn 50
crfp rfbp rfp 20p
crfn rfbn rfn 20p
rlop losp lop 50
rlon losn lon 50
rif ifp ifn 50k
xmref ibias_ref ibias_ref vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=16

.subckt core RFP RFN LOBP LOBN IFP IFN PG CMS NB PB VDD VSS
X0 IFN LOBP DN VSS sky130_fd_pr__nfet_01v8 ad=7.2 as=7.2 pd=62 ps=62 w=60 l=0.15
X1 CMS IFN VSS sky130_fd_pr__res_high_po_0p35 l=20
X2 xgm_source_n NB VSS VSS sky130_fd_pr__nfet_01v8 ad=72 as=72
+ pd=620 ps=620 w=600 l=1
X3 DP RFP xgm_source_p VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15
X4 IFP PG VDD VDD sky130_fd_pr__pfet_01v8 w=640 l=1
X5 xgm_gate_bias xgm_gate_bias xgm_replica_source VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15
X6 IFP LOBN DN VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15
X7 RFN xgm_gate_bias VSS sky130_fd_pr__res_high_po_1p41 l=8
X8 xgm_source_n xgm_source_p VSS sky130_fd_pr__res_high_po_5p73 l=1.2
X9 IFN PG VDD VDD sky130_fd_pr__pfet_01v8 w=640 l=1
X10 IFP net_n6_42_88_385 VSS sky130_fd_pr__res_high_po_2p85 l=5
X11 DN RFN xgm_source_n VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15
X12 IFN LOBN DP VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15
X13 VSS xgm_replica_source VSS sky130_fd_pr__res_high_po_5p73 l=1
X14 xgm_source_p NB VSS VSS sky130_fd_pr__nfet_01v8 w=600 l=1
X15 IFP LOBP DP VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15
X16 xgm_gate_bias PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1
X17 CMS IFP VSS sky130_fd_pr__res_high_po_0p35 l=20
X18 RFP xgm_gate_bias VSS sky130_fd_pr__res_high_po_1p41 l=8
X19 net_n3_09_88_385 VDD VSS sky130_fd_pr__res_high_po_2p85 l=5
X20 IFP VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
X21 VDD net_n6_42_88_385 VSS sky130_fd_pr__res_high_po_2p85 l=5
X22 IFN net_n3_09_88_385 VSS sky130_fd_pr__res_high_po_2p85 l=5
C0 DP VSS 21.3f
C1 xgm_source_p xgm_source_n 4.1f
C2 IFP IFN 2.2f
.ends core

.subckt lobuf LOP LON LOBP LOBN NB VDD VSS
XM1 LOBN LOP tail VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20
XM3 tail NB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=720
XR1 LOBP VDD VSS sky130_fd_pr__res_high_po W=2.85 L=2
.ends

.subckt cmfbamp CMS PG NB EN VDD VSS
XM2 sense_drain CMS sense_source VSS sky130_fd_pr__nfet_01v8 L=1 W=10
XM16 PG EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2
.ends

.subckt trimdac IFP IFN T5 NB VDD VSS
XMP5A VDD T5 t5b VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMSP5 IFP t5b sink5 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2
XMU5 sink5 NB VSS VSS sky130_fd_pr__nfet_01v8 L=5 W=1.3
.ends

.subckt comparator INP INN NB VDD VSS
XMPA pan INP ptail VSS sky130_fd_pr__nfet_01v8 L=2 W=32
XRPA pan VDD VSS sky130_fd_pr__res_high_po W=0.69 L=4
.ends

.subckt cesmix VDD VSS RFP RFN LOP LON IFP IFN EN T5
xlobuf LOP LON LOBP LOBN NB VDD VSS lobuf
xcore RFP RFN LOBP LOBN IFP IFN PG CMS NB PB VDD VSS core
xcmfb CMS PG NB EN VDD VSS cmfbamp
xdac IFP IFN T5 NB VDD VSS trimdac
xcmp IFP IFN NB VDD VSS comparator
cwpg PG VSS 60f     $ wire load
.ends cesmix

xdut vdd 0 rfp rfn lop lon ifp ifn en t5 cesmix
.control
noise v(ifp,ifn) vrfp lin 1 2e6 2e6 1
.endc
.end
