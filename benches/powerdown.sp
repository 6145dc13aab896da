* powerdown: supply current with EN low, the clock running and the LO stopped

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
.include $ROOT/benches/ibias.spice

* RF: 50 ohm per side behind the 20 pF DC block, no signal
rrfp rfbp 0 50
rrfn rfbn 0 50
crfp rfbp rfp 20p
crfn rfbn rfn 20p

* LO stopped in one state, 0.9/1.5 V per side through 50 ohm
vlop losp 0 1.5
vlon losn 0 0.9
rlop losp lop 50
rlon losn lon 50

* CLOCK AND ENABLE: clock running, EN held low
vclk clks 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clks clk 100
ven ens 0 0
ren ens en 100

* IF LOAD: 1 pF per side, 50 kohm differential
cifp ifp 0 1p
cifn ifn 0 1p
rif ifp ifn 50k

.include $ROOT/spice/core.spice
.include $ROOT/spice/cesmix.spice
xdut vdd 0 rfp rfn lop lon ifp ifn ibias_pin en clk cmpen cmp t5 t4 t3 t2 t1 t0 cesmix

* CALIBRATION LOGIC
* EN low holds it in reset, so CMPEN is low and the comparator latch must stay reset.
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cesmix_cal_cosim.vvp"]
.model to_logic adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=200p t_fall=200p
abin [clk en cmp] [dclk den dcmp] to_logic
alogic [dcmp den dclk] [ddone dcmpen d5 d4 d3 d2 d1 d0] cal_logic
aout [ddone dcmpen d5 d4 d3 d2 d1 d0] [done cmpen t5 t4 t3 t2 t1 t0] to_analog

.save i(vdd) i(vibias) v(cmp) v(cmpen) v(xdut.pg) v(xdut.nb) v(xdut.pb)
.tran 1n 10u 0 1n
.control
run

* CURRENT
* Means over the last 2 us, 20 clock periods, long after every node has discharged. The mirror's
* reference current is left out, since it flows whatever the mixer does, but what its output
* delivers into IBIAS is counted.
meas tran supply_mean avg i(vdd) from=8u to=10u
meas tran ibias_mean avg i(vibias) from=8u to=10u
let supply_ua = (abs(supply_mean) + abs(ibias_mean))*1e6
let vdd_ua = abs(supply_mean)*1e6
let ibias_ua = abs(ibias_mean)*1e6
print supply_ua vdd_ua ibias_ua

* CLAMPS AND THE RESET LATCH
meas tran cmp_max max v(cmp) from=8u to=10u
meas tran cmpen_max max v(cmpen) from=8u to=10u
meas tran pg_v find v(xdut.pg) at=10u
meas tran nb_v find v(xdut.nb) at=10u
meas tran pb_v find v(xdut.pb) at=10u
.endc
.end
