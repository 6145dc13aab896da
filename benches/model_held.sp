* model held: transconductor sweep, quad steering sweep and DP/DN loss with the IF held

.include ${HEADER}
.include ${NETLIST}
.include ${ROOT}/benches/model_cells.sp
.include ${DIR}/wires.spice

* GATES: differential drive about the operating point
vgcm gcm 0 ${GATE_CM}
vgd gd 0 dc 0 ac 1
erfp rfp gcm gd 0 0.5
erfn rfn gcm gd 0 -0.5

* LO: LOBP and LOBN held about the buffer's output common mode
vlocm locm 0 ${LO_CM}
vlod lod 0 ${LO_HOLD}
elobp lobp locm lod 0 0.5
elobn lobn locm lod 0 -0.5

* IF held at the operating point
vifp ifp 0 ${IF_CM}
vifn ifn 0 ${IF_CM}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vgd -${GM_SWEEP} ${GM_SWEEP} ${GM_STEP}
wrdata gm.txt i(vifp) i(vifn)

alter vgd dc = ${STEER_GATE}
dc vlod -${LO_SWEEP} ${LO_SWEEP} ${LO_STEP}
wrdata steer_plus.txt i(vifp) i(vifn)
alter vgd dc = -${STEER_GATE}
dc vlod -${LO_SWEEP} ${LO_SWEEP} ${LO_STEP}
wrdata steer_minus.txt i(vifp) i(vifn)

alter vgd dc = 0
ac lin 1 1k 1k
print i(vifp) i(vifn) > dpdn_low.txt
ac lin 1 915meg 915meg
print i(vifp) i(vifn) > dpdn_rf.txt
.endc
.end
