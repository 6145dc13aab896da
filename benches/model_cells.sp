* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
.include ibias.spice

* EN high through 100 ohm
ven ens 0 {vdd}
ren ens en 100

xbias ibias_pin en enb nb pb vdd 0 bias
xcore rfp rfn lobp lobn ifp ifn pg cms nb pb vdd 0 core
xcmfb cms pg nb pb en enb vdd 0 cmfbamp
