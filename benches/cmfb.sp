* cmfb: loop gain of the IF common-mode feedback, by voltage and current injection at the PG net

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
.include $ROOT/benches/ibias.spice

* RF: 50 ohm per side behind the 20 pF DC block, no signal
rrfp rfbp 0 50
rrfn rfbn 0 50
crfp rfbp rfp 20p
crfn rfbn rfn 20p

* LO held at its common mode, so every quad switch is equally on
vlop losp 0 1.2
vlon losn 0 1.2
rlop losp lop 50
rlon losn lon 50

* CONTROL: enabled, DAC at mid code, comparator idle
ven en 0 {vdd}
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

* BLOCKS AS IN CESMIX
* The PG net is split into pg_amp (cmfbamp output) and pg_load (PMOS load gates) for the probe.
.include $ROOT/spice/core.spice
xbias ibias_pin en enb nb pb vdd 0 bias
xlobuf lop lon lobp lobn nb vdd 0 lobuf
xcore rfp rfn lobp lobn ifp ifn pg_load cms nb pb vdd 0 core
xcmfb cms pg_amp nb pb en enb vdd 0 cmfbamp
xdac ifp ifn t5 t4 t3 t2 t1 t0 cmpen nb vdd 0 trimdac
xcmp ifp ifn clk cmpen cmp nb vdd 0 comparator
cwpg pg_load 0 60f
cwcms cms 0 20f
cwnb nb 0 80f
cwpb pb 0 40f
cwifpc ifp 0 30f
cwifnc ifn 0 30f

* PROBE
* Voltage injection runs first, then the current injection, with the same operating point.
vinject pg_load pg_amp dc 0 ac 1
iinject 0 pg_amp dc 0 ac 0

.control
op
let if_cm_v = (v(ifp) + v(ifn))/2
let pg_v = v(pg_amp)
print if_cm_v pg_v

ac dec 40 1k 1g
alter @iinject[acmag]=1
alter @vinject[acmag]=0
ac dec 40 1k 1g

* LOOP GAIN
* Middlebrook's combination of the two return ratios, exact for a bilateral break point.
let t_voltage = -ac1.v(pg_amp)/ac1.v(pg_load)
let i_load = -ac2.i(vinject)
let t_current = (1 - i_load)/i_load
let loop_gain = (t_voltage*t_current - 1)/(t_voltage + t_current + 2)
let loop_db = db(loop_gain)
let loop_deg = 180/pi*cph(loop_gain)
meas ac dc_gain_db find loop_db at=1k
meas ac ugf_hz when loop_db=0 cross=1
meas ac phase_at_ugf find loop_deg when loop_db=0 cross=1

* A negative real loop gain at low frequency is positive feedback, reported as no margin.
let dc_phase = loop_deg[0]
if abs(dc_phase) < 90
  let phase_margin_deg = 180 + phase_at_ugf
else
  let phase_margin_deg = -180
end
let ugf_mhz = ugf_hz/1e6
print dc_gain_db ugf_mhz phase_margin_deg
.endc
.end
