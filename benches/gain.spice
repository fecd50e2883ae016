Nukiva gain from power-up
.include ../spice/input_stage.spice
.include ../spice/difference_stage.spice
.include ../spice/nukiva.spice
.include fixture.spice

* Supplies and reference
xramp ramp ramp_io supply_ramp
vdd vdd ramp 0
vddio vddio ramp_io 0
vref vref_source 0 0.6
rref vref_source vref 100

* Bridge with a 3 mV, 100 Hz imbalance in series with inp
xbridge 0 bp bn bridge
vsig inp bp dc 0 sin(0 3m 100 0 0 0)
rinn bn inn 1m

* Macro at code 0, pd low
vpd pdin 0 0
xdrivers vddio 0 pdin pd trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 pin_drivers
xdut vdd 0 inp inn vref out pd trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 nukiva
cload out 0 2p

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(out) v(vref)

* Power up from a discharged macro
tran 20u 30m 0 20u uic

* Fit the 100 Hz component over the last two periods
linearize v(out) v(vref)
let t = time
let window = (t ge 10m) and (t le 30m)
let sine = sin(2 * pi * 100 * t)
let cosine = cos(2 * pi * 100 * t)
let share = mean(window)
let in_phase = 2 * mean(window * (v(out) - v(vref)) * sine) / share
let quadrature = 2 * mean(window * (v(out) - v(vref)) * cosine) / share
let amplitude = sqrt(in_phase * in_phase + quadrature * quadrature)

* Report with a sign check
* A macro that inverts from inp is reported with a negative swing and no gain.
meas tran out_max max v(out) from=10m to=30m
meas tran out_min min v(out) from=10m to=30m
let swing_mv = 1000 * (out_max - out_min)
if in_phase > 0
  let gain_db = 20 * log10(amplitude / 3m)
  print swing_mv
  print gain_db
else
  let swing_mv = -swing_mv
  print swing_mv
  echo "sign check failed: out moves against inp - inn"
end
.endc
.end
