* noise: SSB noise figure estimate, quad held in each LO state through the real LO buffer

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
.include $ROOT/benches/ibias.spice

* RF: 50 ohm per side behind the 20 pF DC block
vrfp rfsp 0 0 ac 0.5
vrfn rfsn 0 0 ac -0.5
rrfp rfsp rfbp 50
rrfn rfsn rfbn 50
crfp rfbp rfgp 20p
crfn rfbn rfgn 20p

* GATE RESISTANCE
* The kit's models and the extraction leave out the gm pair's gate resistance, so it is carried
* here in series with each gate. The value is layout/gate_resistance.py's figure with the kit's
* high-end sheet and contact resistances (9.2 ohm per side at nominal), taken at every corner.
.param gate_resistance=13.5
rgp rfgp rfp {gate_resistance}
rgn rfgn rfn {gate_resistance}

* LO: 50 ohm per side. The transient sees the 913 MHz square, and each noise run holds one DC state.
.param lo_period={1/913e6}
vlop losp 0 dc 1.5 pulse(0.9 1.5 0 100p 100p {lo_period/2-100p} {lo_period})
vlon losn 0 dc 0.9 pulse(1.5 0.9 0 100p 100p {lo_period/2-100p} {lo_period})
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

* Every run below writes each generator's output density to its own file for the post script,
* which sorts the generators by the nets they touch in this deck as signoff runs it (run.sp with
* the cells it supplies), so a renumbered extraction of the core is sorted as its schematic.
* Pre-switch noise is taken in one LO state at the odd LO harmonics plus and minus the IF, and
* post-switch noise at the IF in both states and at the crossing.
.control
* LO WAVEFORM AT THE QUAD GATES
tran 5p 7.8n 2.1n 5p
set wr_singlescale
set wr_vecnames
wrdata lo_drive.txt v(xdut.lobp) v(xdut.lobn)

* STATE A: LOP high
alter vlop dc = 1.5
alter vlon dc = 0.9
foreach freq 2e6 911e6 915e6 2737e6 2741e6 4563e6 4567e6 6389e6 6393e6 8215e6 8219e6
  noise v(ifp,ifn) vrfp lin 1 $freq $freq 1
  print all > noise_a_$freq
end

* STATE B: LON high
alter vlop dc = 0.9
alter vlon dc = 1.5
noise v(ifp,ifn) vrfp lin 1 2e6 2e6 1
print all > noise_b_2e6

* CROSSING
alter vlop dc = 1.2
alter vlon dc = 1.2
noise v(ifp,ifn) vrfp lin 1 2e6 2e6 1
print all > noise_x_2e6
.endc
.end
