* Bench IBIAS: a PMOS mirror on the bench's own supply feeds the pin through vibias. Its reference
* stays on in power-down, as a receiver's would. W/L = 16/4 delivers 19.96 uA at tt into the pin
* at 0.72 V, and 19.93 to 19.98 uA at ss_cold and ff_hot.
vbench vbench 0 {vdd}
iref ibias_ref 0 20u
xmref ibias_ref ibias_ref vbench vbench sky130_fd_pr__pfet_01v8 l=4 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmout ibias_out ibias_ref vbench vbench sky130_fd_pr__pfet_01v8 l=4 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
vibias ibias_out ibias_pin 0
