* model load: IF impedance and compression at the operating point, and IF conductance across the LO crossing

.include ${HEADER}
.include ${NETLIST}
.include ${ROOT}/benches/model_cells.sp
.include ${DIR}/wires.spice

* LO: LOBP and LOBN held about the buffer's output common mode
vlocm locm 0 ${LO_CM}
vlod lod 0 ${LO_HOLD}
elobp lobp locm lod 0 0.5
elobn lobn locm lod 0 -0.5

* IF LOAD: 1 pF per side, 50 kohm differential, and a differential test current
cifp ifp 0 1p
cifn ifn 0 1p
rif ifp ifn 50k
iif ifn ifp dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 10k 100meg
wrdata load_ac.txt v(ifp,ifn)
dc iif -${IF_SWING} ${IF_SWING} ${IF_SWING_STEP}
wrdata load_swing.txt v(ifp,ifn)

alter iif dc = ${TEST_CURRENT}
dc vlod -${LO_SWEEP} ${LO_SWEEP} ${LO_STEP}
wrdata load_plus.txt v(ifp,ifn)
alter iif dc = -${TEST_CURRENT}
dc vlod -${LO_SWEEP} ${LO_SWEEP} ${LO_STEP}
wrdata load_minus.txt v(ifp,ifn)
.endc
.end
