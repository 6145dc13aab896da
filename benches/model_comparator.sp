* model comparator: trip point and input noise of the comparator alone, inputs about the IF common mode

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
.include $ROOT/benches/ibias.spice
ven ens 0 {vdd}
ren ens en 100
xbias ibias_pin en enb nb pb vdd 0 bias

* INPUTS
* if_cm is the model's IF common mode at the corner, given with --at
.param if_cm=1.3 vin=0
vcm cm 0 {if_cm}
vinp inp cm dc {vin/2} ac 1
vinn inn cm dc {-vin/2}

* STROBE: CMPEN high, CLK falls once at 20 ns
vcmpen cmpen 0 {vdd}
vclk clk 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
xcmp inp inn clk cmpen cmp nb vdd 0 comparator
ccmp cmp 0 5f

* Each trial starts from the operating point (reset), so no decision leans on the one before.
* The bisection keeps CMP high above the upper bound and low below the lower one.
.control
let lower = -30e-3
let upper = 30e-3
let trial = 0
while trial < 16
  let middle = (lower + upper) / 2
  alterparam vin = $&middle
  reset
  tran 20p 30n
  meas tran decision find v(cmp) at=29n
  meas tran supply find v(vdd) at=29n
  if decision > supply / 2
    let upper = middle
  else
    let lower = middle
  end
  let trial = trial + 1
end
let trip_mv = 500 * (lower + upper)
let bracket_uv = 1e6 * (upper - lower)
print trip_mv
print bracket_uv

* PREAMPLIFIER NOISE
* The output noise up to 10 GHz, with CLK high as before a strobe, over the gain at 1 kHz. Input
* referral at each frequency would count the noise far above the preamplifier's band at full weight.
alterparam vin = 0
reset
noise v(xcmp.pan, xcmp.pap) vinp dec 10 1k 10g
let output_noise = onoise_total
set output_noise = $&output_noise
ac lin 1 1k 1k
let preamp_gain = abs(v(xcmp.pan, xcmp.pap))
let input_noise_uv = 1e6 * $output_noise / preamp_gain
print preamp_gain
print input_noise_uv
.endc
.end
