* search: the first two decisions of the trim search with a known IF offset of each sign

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
.include $ROOT/benches/ibias.spice

* RF: 50 ohm per side behind the 20 pF DC block, no signal
rrfp rfbp 0 50
rrfn rfbn 0 50
crfp rfbp rfp 20p
crfn rfbn rfn 20p

* LO held in one state through the real buffer, 0.9/1.5 V per side through 50 ohm
* A held LO leaves the transient nothing faster than the clock and the latch to follow.
vlop losp 0 1.5
vlon losn 0 0.9
rlop losp lop 50
rlon losn lon 50

* KNOWN IF OFFSET
* A differential DC current into the IF outputs, positive for the first search and negative for
* the second. 8 uA gives about 17 mV, nine DAC steps, and both scale with R_L, so the first two
* decisions keep several millivolts of margin at every corner.
.param offset_current=8u
ioffset ifn ifp pwl(0 {offset_current} 800n {offset_current} 810n {-offset_current})

* CLOCK AND ENABLE
* Two searches, each with EN rising 2 ns before a clock edge, the earliest first strobe. EN falls
* after the second decision of the first search, which resets the logic and powers the analog down.
vclk clks 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clks clk 100
ven ens 0 pwl(0 0 47n 0 48n {vdd} 700n {vdd} 701n 0 847n 0 848n {vdd})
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

.save v(ifp) v(ifn) v(en) v(clk) v(cmp) v(t5) v(t4)
.tran 100p 1.5u
.control
run
set wr_singlescale
set wr_vecnames
wrdata search.txt v(ifp) v(ifn) v(en) v(clk) v(cmp) v(t5) v(t4)
.endc
.end
