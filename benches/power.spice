Nukiva idle supply power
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

* Power up from a discharged macro
tran 2u 2m 0 2u uic

* Average the supply current after start-up
meas tran supply_a avg i(vdd) from=1m to=2m
meas tran supply_v avg v(vdd) from=1m to=2m
let power_uw = -1e6 * supply_v * supply_a
let supply_ua = -1e6 * supply_a
print power_uw supply_ua
.endc
.end
