* wake: enable to calibrated IF, then conversion gain of the whole circuit

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
.include $ROOT/benches/ibias.spice

* RF: 50 ohm per side behind the 20 pF DC block, tone after calibration
.param rf_emf=10m
vrfp rfsp 0 sin(0 {rf_emf/2} 915meg 1.3u)
vrfn rfsn 0 sin(0 {-rf_emf/2} 915meg 1.3u)
rrfp rfsp rfbp 50
rrfn rfsn rfbn 50
crfp rfbp rfp 20p
crfn rfbn rfn 20p

* LO: 913 MHz square, 0.6 Vpp per side around 1.2 V, 100 ps edges, 50 ohm
.param lo_period={1/913e6}
vlop losp 0 pulse(0.9 1.5 0 100p 100p {lo_period/2-100p} {lo_period})
vlon losn 0 pulse(1.5 0.9 0 100p 100p {lo_period/2-100p} {lo_period})
rlop losp lop 50
rlon losn lon 50

* CLOCK AND ENABLE: EN rises just after a clock edge, the longest latency
vclk clks 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clks clk 100
ven ens 0 pwl(0 0 52n 0 53n {vdd})
ren ens en 100

* IF LOAD: 1 pF per side, 50 kohm differential
cifp ifp 0 1p
cifn ifn 0 1p
rif ifp ifn 50k

.include $ROOT/spice/core.spice
.include $ROOT/spice/cesmix.spice
xdut vdd 0 rfp rfn lop lon ifp ifn ibias_pin en clk cmpen cmp t5 t4 t3 t2 t1 t0 cesmix

* CALIBRATION LOGIC
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cesmix_cal_cosim.vvp"]
.model to_logic adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=200p t_fall=200p
abin [clk en cmp] [dclk den dcmp] to_logic
alogic [dcmp den dclk] [ddone dcmpen d5 d4 d3 d2 d1 d0] cal_logic
aout [ddone dcmpen d5 d4 d3 d2 d1 d0] [done cmpen t5 t4 t3 t2 t1 t0] to_analog

.save v(ifp) v(ifn) v(en) v(clk) v(done) v(rfsp) v(rfsn) i(vdd) i(vibias) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
* The record ends with the tone window of wake_post.py, one IF period from 1.35 us.
* Maximum step 40 ps: against 20 ps it moved no figure by more than 0.04 dB or 0.001 mV (design note "CI records cut to the windows they read").
.tran 20p 1.85u 0 40p
.control
run
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(ifp) v(ifn) v(en) v(clk) v(done) v(rfsp) v(rfsn) i(vdd) i(vibias) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
.endc
.end
