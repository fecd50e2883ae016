Nukiva gain from power-up
.include ../spice/input_stage.spice
.include ../spice/difference_stage.spice
.include ../spice/nukiva.spice
.include fixture.spice

* Supplies and reference
* 10 us supply ramp with a corner every 0.5 us. Each corner is a
* breakpoint at which the time step starts small again. Over a plain ramp
* at the fixed maximum step, runs stopped near 2 us with "timestep too
* small", at one corner or another depending on the node shunt.
vdd vdd 0 pwl 0 0 0.5u {vdd*0.05} 1u {vdd*0.1} 1.5u {vdd*0.15} 2u {vdd*0.2} 2.5u {vdd*0.25} 3u {vdd*0.3} 3.5u {vdd*0.35} 4u {vdd*0.4} 4.5u {vdd*0.45} 5u {vdd*0.5} 5.5u {vdd*0.55} 6u {vdd*0.6} 6.5u {vdd*0.65} 7u {vdd*0.7} 7.5u {vdd*0.75} 8u {vdd*0.8} 8.5u {vdd*0.85} 9u {vdd*0.9} 9.5u {vdd*0.95} 10u {vdd*1}
vddio vddio 0 pwl 0 0 0.5u {vdd*0.05} 1u {vdd*0.1} 1.5u {vdd*0.15} 2u {vdd*0.2} 2.5u {vdd*0.25} 3u {vdd*0.3} 3.5u {vdd*0.35} 4u {vdd*0.4} 4.5u {vdd*0.45} 5u {vdd*0.5} 5.5u {vdd*0.55} 6u {vdd*0.6} 6.5u {vdd*0.65} 7u {vdd*0.7} 7.5u {vdd*0.75} 8u {vdd*0.8} 8.5u {vdd*0.85} 9u {vdd*0.9} 9.5u {vdd*0.95} 10u {vdd*1}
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
tran 20u 30m 0 20u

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
