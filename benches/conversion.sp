* conversion: gain and three-point IIP3 in one transient, plus the gain with the IF outputs displaced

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

* GATE OFFSET
* A differential current into the gate nodes, on the chip side of the DC block, where R_B is the
* only DC path. The control block scales it at the operating point so the gates see exactly the
* offset at every corner, then the post script reads it back.
.param offset=0.1
.param inject=25u
.csparam offset={offset}
.csparam inject={inject}
ioffset rfn rfp pwl(0 {inject} 0.6u {inject} 0.7u 0 1.3u 0 1.4u {-inject} 2.0u {-inject} 2.1u 0)

* IF DISPLACEMENT
* A differential DC current into the IF outputs for the last window only, moving each output
* by 0.12 to 0.16 V over the corners, the IF swing at which the intercept must still hold.
.param displace=130u
idisplace ifn ifp pwl(0 0 2.0u 0 2.1u {displace})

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

.include $ROOT/spice/core.spice
.include $ROOT/spice/cesmix.spice
xdut vdd 0 rfp rfn lop lon ifp ifn ibias_pin en clk cmpen cmp t5 t4 t3 t2 t1 t0 cesmix

* The last window of conversion_post.py ends at 2.65 us, and the record 5 ns later.
.save v(ifp) v(ifn) v(rfp) v(rfn) v(rfsp) v(rfsn) i(vdd)
.control
op
let scaled = inject * offset / (v(rfp) - v(rfn))
alterparam inject = $&scaled
reset
* Maximum step 40 ps: against 20 ps it moved no figure by more than 0.04 dB or 0.001 mV (design note "CI records cut to the windows they read").
tran 20p 2.655u 0 40p
set wr_singlescale
set wr_vecnames
wrdata conversion.txt v(ifp) v(ifn) v(rfp) v(rfn) v(rfsp) v(rfsn) i(vdd)
.endc
.end
