Nukiva input stage gain
.include ../spice/bias.spice
.include ../spice/input_stage.spice
.include ../spice/difference_stage.spice
.include fixture.spice

* Supplies and reference
vdd vdd 0 {vdd}
vref vref_source 0 0.6
rref vref_source vref 100

* Bridge with a 3 mV, 100 Hz imbalance in series with inp
xbridge 0 bp bn bridge
vsig inp bp dc 0 sin(0 3m 100 0 0 0)
rinn bn inn 1m

* Input stage with its loops joined as in the macro
* Its outputs drive the difference stage's quad, whose out node is held at
* vref in place of A3. The trim nodes carry no DAC, as at code 0.
xbias vdd 0 0 vbp vbpc bias
xinput vdd 0 inp inn fb1 fb2 fb1 fb2 o1 o2 o1 o2 vbp vbpc trim_up trim_down input_stage
xquad 0 o1 o2 vref pos neg vref difference_network

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(o1) v(o2)
tran 20u 30m 0 20u

* Fit the 100 Hz component over the last two periods
linearize v(o1) v(o2)
let t = time
let window = (t ge 10m) and (t le 30m)
let sine = sin(2 * pi * 100 * t)
let cosine = cos(2 * pi * 100 * t)
let share = mean(window)
let difference = v(o1) - v(o2)
let in_phase = 2 * mean(window * difference * sine) / share
let quadrature = 2 * mean(window * difference * cosine) / share
let amplitude = sqrt(in_phase * in_phase + quadrature * quadrature)

* Report with a sign check
if in_phase > 0
  let gain_db = 20 * log10(amplitude / 3m)
  print gain_db
else
  echo "sign check failed: o1 - o2 moves against inp - inn"
end
.endc
.end
