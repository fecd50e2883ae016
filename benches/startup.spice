Nukiva start-up from the supply and from power-down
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

* Bridge held at +2 mV
* A live macro then settles at vref + 200 mV, so an amplifier that never wakes
* cannot pass by resting near vref.
xbridge 0 bp bn bridge
vsig inp bp dc 2m
rinn bn inn 1m

* Macro at code 0, pd high from 1.0 ms to 1.5 ms
vpd pdin 0 pwl 0 0 1m 0 1.0001m {vdd} 1.5m {vdd} 1.5001m 0
xdrivers vddio 0 pdin pd trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 pin_drivers
xdut vdd 0 inp inn vref out pd trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 nukiva
cload out 0 2p

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(out) v(vref) i(vdd)

* Power up from a discharged macro
tran 1u 2.5m 0 1u uic
linearize v(out) v(vref) i(vdd)

* Current with pd high, after the output has discharged
meas tran pd_current_a avg i(vdd) from=1.3m to=1.5m
let pd_current_na = -1e9 * pd_current_a
print pd_current_na

* Settling from the end of the ramp and from the fall of pd
* Each final value must lie within the gain row's 0.3 dB of vref + 200 mV.
let t = time
meas tran final_supply_v find v(out) at=0.99m
meas tran final_wake_v find v(out) at=2.49m
meas tran vref_v find v(vref) at=0.99m
let step_supply = final_supply_v - vref_v
let step_wake = final_wake_v - vref_v
let outside_supply = (abs(v(out) - final_supply_v) gt 3m) and (t le 1m)
let outside_wake = (abs(v(out) - final_wake_v) gt 3m) and (t ge 1.5001m)
let supply_us = 1e6 * (vecmax(outside_supply * t) - 10u)
let power_down_us = 1e6 * (vecmax(outside_wake * t) - 1.5001m)

* Count an output that never leaves its band as settled at once
if supply_us lt 0
  let supply_us = 0
end
if power_down_us lt 0
  let power_down_us = 0
end
echo "output step after the ramp $&step_supply V, after pd $&step_wake V"
if (step_supply gt 0.1932) and (step_supply lt 0.2070)
  print supply_us
else
  echo "output after the supply ramp is not vref + 200 mV within 0.3 dB"
end
if (step_wake gt 0.1932) and (step_wake lt 0.2070)
  print power_down_us
else
  echo "output after the pd release is not vref + 200 mV within 0.3 dB"
end

* Write the waveforms for the datasheet
wrdata startup_waveforms.txt v(out) v(vref) i(vdd)
.endc
.end
