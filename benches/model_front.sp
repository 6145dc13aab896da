* model front: operating point, input network and LO waveform through the real LO buffer

.include ${HEADER}
.include ${NETLIST}
.include ${ROOT}/benches/model_cells.sp
.include ${DIR}/wires.spice
xlobuf lop lon lobp lobn nb vdd 0 lobuf

* RF: 50 ohm per side behind the 20 pF DC block
vrfp rfsp 0 dc 0 ac 0.5
vrfn rfsn 0 dc 0 ac -0.5
rrfp rfsp rfbp 50
rrfn rfsn rfbn 50
crfp rfbp rfp 20p
crfn rfbn rfn 20p

* LO: LOP high at DC, the 913 MHz square in the transient
.param lo_period={1/913e6}
vlop losp 0 dc 1.5 pulse(0.9 1.5 0 100p 100p {lo_period/2-100p} {lo_period})
vlon losn 0 dc 0.9 pulse(1.5 0.9 0 100p 100p {lo_period/2-100p} {lo_period})
rlop losp lop 50
rlon losn lon 50

* IF LOAD: 1 pF per side, 50 kohm differential
cifp ifp 0 1p
cifn ifn 0 1p
rif ifp ifn 50k

.control
set num_threads=1
op
print v(ifp) v(ifn) v(rfp) v(rfn) v(lobp) v(lobn) > point.txt
ac lin 1 915meg 915meg
print v(rfp,rfn) > input.txt
tran 5p 7.8n 0 5p
set wr_singlescale
set wr_vecnames
wrdata lo.txt v(lobp) v(lobn)
.endc
.end
