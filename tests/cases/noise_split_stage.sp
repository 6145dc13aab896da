* noise sorting case: the mixer with the split-degeneration transconductor as the schematic hierarchy

vdd vdd 0 1.8
rrfp rfsp rfbp 50
rrfn rfsn rfbn 50
crfp rfbp rfgp 20p
rgp rfgp rfp 13.5
crfn rfbn rfgn 20p
rgn rfgn rfn 13.5
rlop losp lop 50
rlon losn lon 50
rif ifp ifn 50k
xmref ibias_ref ibias_ref vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=16

.subckt gm RFP RFN DP DN NB PB VDD VSS
XM1 DP RFP source_p VSS sky130_fd_pr__nfet_01v8 L=0.15 W=96 nf=24
XM2 DN RFN source_n VSS sky130_fd_pr__nfet_01v8 L=0.15 W=96 nf=24
XM3 tail NB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1200 nf=60
XR1 tail source_p VSS sky130_fd_pr__res_high_po_5p73 L=1
XR5 tail source_p VSS sky130_fd_pr__res_high_po_5p73 L=1
XR6 source_n tail VSS sky130_fd_pr__res_high_po_5p73 L=1
XR7 source_n tail VSS sky130_fd_pr__res_high_po_5p73 L=1
XM5 gate_bias gate_bias replica_source VSS sky130_fd_pr__nfet_01v8 L=0.15 W=24
XR2 VSS replica_source VSS sky130_fd_pr__res_high_po_5p73 L=17.6
XM6 gate_bias PB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=376
XR3 RFP gate_bias VSS sky130_fd_pr__res_high_po_1p41 L=7.5
XR4 RFN gate_bias VSS sky130_fd_pr__res_high_po_1p41 L=7.5
.ends

.subckt quad DP DN LOBP LOBN IFP IFN VSS
XM1 IFP LOBP DP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=60
XM2 IFN LOBN DP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=60
XM3 IFP LOBN DN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=60
XM4 IFN LOBP DN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=60
.ends

.subckt ifload IFP IFN PG CMS VDD VSS
XR1 IFP MIDP VSS sky130_fd_pr__res_high_po W=2.85 L=5
XR5 MIDP VDD VSS sky130_fd_pr__res_high_po W=2.85 L=5
XR2 IFN MIDN VSS sky130_fd_pr__res_high_po W=2.85 L=5
XR6 MIDN VDD VSS sky130_fd_pr__res_high_po W=2.85 L=5
XM1 IFP PG VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=640
XM2 IFN PG VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=640
XR3 CMS IFP VSS sky130_fd_pr__res_high_po W=0.35 L=20
XR4 CMS IFN VSS sky130_fd_pr__res_high_po W=0.35 L=20
XC1 IFP VSS sky130_fd_pr__cap_mim_m3_1 W=35 L=35
.ends

.subckt core RFP RFN LOBP LOBN IFP IFN PG CMS NB PB VDD VSS
xgm RFP RFN DP DN NB PB VDD VSS gm
xquad DP DN LOBP LOBN IFP IFN VSS quad
xload IFP IFN PG CMS VDD VSS ifload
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
