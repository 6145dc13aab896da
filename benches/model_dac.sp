* model dac: differential sink current of the trim DAC at every forced code, IF held at its common mode

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
.include $ROOT/benches/ibias.spice
ven ens 0 {vdd}
ren ens en 100
xbias ibias_pin en enb nb pb vdd 0 bias

* IF HELD
* if_cm is the model's IF common mode at the corner, given with --at
.param if_cm=1.3
vifp ifp 0 {if_cm}
vifn ifn 0 {if_cm}

* CODES
* A binary count, one code per 40 ns slot: codes 0 to 63 with CMPEN low, then again with it high.
.param slot=40n edge=100p
vt0 t0 0 pulse(0 {vdd} {slot} {edge} {edge} {slot-edge} {2*slot})
vt1 t1 0 pulse(0 {vdd} {2*slot} {edge} {edge} {2*slot-edge} {4*slot})
vt2 t2 0 pulse(0 {vdd} {4*slot} {edge} {edge} {4*slot-edge} {8*slot})
vt3 t3 0 pulse(0 {vdd} {8*slot} {edge} {edge} {8*slot-edge} {16*slot})
vt4 t4 0 pulse(0 {vdd} {16*slot} {edge} {edge} {16*slot-edge} {32*slot})
vt5 t5 0 pulse(0 {vdd} {32*slot} {edge} {edge} {32*slot-edge} {64*slot})
vcmpen cmpen 0 pulse(0 {vdd} {64*slot} {edge} {edge} {64*slot-edge} {128*slot})
xdac ifp ifn t5 t4 t3 t2 t1 t0 cmpen nb vdd 0 trimdac

.save i(vifp) i(vifn) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(cmpen)
.tran 0.2n 5.12u 0 0.2n
.control
run
set wr_singlescale
set wr_vecnames
wrdata dac.txt i(vifp) i(vifn) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(cmpen)
.endc
.end
