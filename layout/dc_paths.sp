* dc paths: the mixer at its operating point, LO held in one state, for the cut count of the drawn core

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
.include ../benches/ibias.spice

* RF source through the DC blocks, LO held with LOP high
vrfp rfsp 0 0
vrfn rfsn 0 0
rrfp rfsp rfbp 50
rrfn rfsn rfbn 50
crfp rfbp rfp 20p
crfn rfbn rfn 20p
vlop lop 0 1.5
vlon lon 0 0.9

* CONTROL: DAC at mid code, comparator idle, EN high
ven en 0 {vdd}
vclk clk 0 0
vcmpen cmpen 0 0
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
rif ifp ifn 50k

.include ../spice/cesmix.spice
xdut vdd 0 rfp rfn lop lon ifp ifn ibias_pin en clk cmpen cmp t5 t4 t3 t2 t1 t0 cesmix

.control
op
print @m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[id]
print @m.xdut.xcore.xgm.xm2.msky130_fd_pr__nfet_01v8[id]
print @m.xdut.xcore.xgm.xm3.msky130_fd_pr__nfet_01v8[id]
print @m.xdut.xcore.xload.xm1.msky130_fd_pr__pfet_01v8[id]
print @m.xdut.xcore.xload.xm2.msky130_fd_pr__pfet_01v8[id]
print @m.xdut.xcore.xquad.xm1.msky130_fd_pr__nfet_01v8[id]
print @m.xdut.xcore.xquad.xm4.msky130_fd_pr__nfet_01v8[id]
print @r.xdut.xcore.xload.xr5.x0.rbody[i]
.endc
.end
