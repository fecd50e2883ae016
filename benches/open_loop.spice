Nukiva input amplifier open-loop gain into its load
.include ../spice/input_stage.spice
.include ../spice/difference_stage.spice
.include fixture.spice

* Supplies and reference
vdd vdd 0 {vdd}
vddio vddio 0 {vdd}
vref vref_source 0 0.6
rref vref_source vref 100

* Bridge at rest
xbridge 0 inp inn bridge

* Macro at code 0, A1's inverting input fed back at DC only
vpd pdin 0 0
xdrivers vddio 0 pdin pd trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 pin_drivers
xloops vdd 0 inp inn vref out pd trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 fb1 a1_inn broken_loops
lbreak fb1 a1_inn 1g
cdrive a1_inn drive 1
vdrive drive 0 dc 0 ac 1
cload out 0 2p

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(xloops.o1) v(a1_inn) i(vdd)
op
let supply_ua = -1e6 * i(vdd)
echo "supply at the operating point: $&supply_ua uA"
if supply_ua < 2
  echo "bias did not start at the operating point"
  quit 1
end

* Gain from A1's inverting input to o1 at 10 Hz
* A1 drives R1a, Rg into A2's held inverting input, and R2' into A3.
ac dec 10 1 100
let a0 = mag(v(xloops.o1) / v(a1_inn))
meas ac a0_mag find a0 at=10
let a0_db = db(a0_mag)
print a0_db
.endc
.end
