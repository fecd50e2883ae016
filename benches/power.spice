Nukiva idle supply power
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

* Bridge at rest, code 0, pd low
xbridge 0 inp inn bridge
vpd pdin 0 0
xdrivers vddio 0 pdin pd trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 pin_drivers
xdut vdd 0 inp inn vref out pd trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 nukiva
cload out 0 2p

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vdd) v(vdd)
tran 2u 2m 0 2u

* Average the supply current after start-up
meas tran supply_a avg i(vdd) from=1m to=2m
meas tran supply_v avg v(vdd) from=1m to=2m
let power_uw = -1e6 * supply_v * supply_a
print power_uw
.endc
.end
