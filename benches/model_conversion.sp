* model conversion: conversion gain of core, LO buffer, bias and common-mode feedback over exact cycles

.include ${HEADER}
.include ${NETLIST}
.include ${ROOT}/benches/model_cells.sp
.include ${DIR}/wires.spice
xlobuf lop lon lobp lobn nb vdd 0 lobuf

* RF: 50 ohm per side behind the 20 pF DC block
vrfp rfsp 0 sin(0 ${RF_EMF_HALF} 915meg)
vrfn rfsn 0 sin(0 -${RF_EMF_HALF} 915meg)
rrfp rfsp rfbp 50
rrfn rfsn rfbn 50
crfp rfbp rfp 20p
crfn rfbn rfn 20p

* LO: 913 MHz square, 0.9/1.5 V per side, 100 ps edges, 50 ohm
.param lo_period={1/913e6}
vlop losp 0 pulse(0.9 1.5 0 100p 100p {lo_period/2-100p} {lo_period})
vlon losn 0 pulse(1.5 0.9 0 100p 100p {lo_period/2-100p} {lo_period})
rlop losp lop 50
rlon losn lon 50

* IF LOAD: 1 pF per side, 50 kohm differential
cifp ifp 0 1p
cifn ifn 0 1p
rif ifp ifn 50k

.save v(ifp) v(ifn) v(rfsp) v(rfsn)
.control
set num_threads=1
op
* Maximum step 40 ps: against 20 ps it moved no figure by more than 0.04 dB or 0.001 mV (design note "CI records cut to the windows they read").
tran 20p ${STOP} 0 40p
set wr_singlescale
set wr_vecnames
wrdata conversion.txt v(ifp) v(ifn) v(rfsp) v(rfsn)
.endc
.end
