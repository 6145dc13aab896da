* core conversion: conversion gain of the extracted core with its schematic neighbours

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
.include $ROOT/benches/ibias.spice

* RF: 50 ohm per side behind the 20 pF DC block
.param rf_emf=10m
vrfp rfsp 0 sin(0 {rf_emf/2} 915meg)
vrfn rfsn 0 sin(0 {-rf_emf/2} 915meg)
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

* CONTROL: DAC at mid code 100000, comparator idle, EN high through 100 ohm
ven ens 0 {vdd}
ren ens en 100
vclk clk 0 0
vcmpen cmpen 0 0
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* IF LOAD: 1 pF per side, 50 kohm differential
cifp ifp 0 1p
cifn ifn 0 1p
rif ifp ifn 50k

* The core itself is the extracted layout, supplied by the sign-off.
.include $ROOT/build/netlists/lobuf.spice
.include $ROOT/build/netlists/bias.spice
.include $ROOT/build/netlists/cmfbamp.spice
.include $ROOT/build/netlists/trimdac.spice
.include $ROOT/build/netlists/comparator.spice
.include $ROOT/spice/cesmix.spice
xdut vdd 0 rfp rfn lop lon ifp ifn ibias_pin en clk cmpen cmp t5 t4 t3 t2 t1 t0 cesmix

* The window in the post script, 0.25 to 1.25 us, holds whole cycles of RF, LO and IF.
.save v(ifp) v(ifn) v(rfsp) v(rfsn)
.control
op
* Maximum step 40 ps: against 20 ps it moved no figure by more than 0.04 dB or 0.001 mV (design note "CI records cut to the windows they read").
tran 20p 1.25u 0 40p
set wr_singlescale
set wr_vecnames
wrdata core_conversion.txt v(ifp) v(ifn) v(rfsp) v(rfsn)
.endc
.end
