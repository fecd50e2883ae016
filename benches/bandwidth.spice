Nukiva closed-loop bandwidth
.include ../spice/input_stage.spice
.include ../spice/difference_stage.spice
.include ../spice/nukiva.spice
.include fixture.spice

* Supplies and reference
vdd vdd 0 {vdd}
vddio vddio 0 {vdd}
vref vref_source 0 0.6
rref vref_source vref 100

* Bridge with the test source in series with inp
xbridge 0 bp bn bridge
vsig inp bp dc 0 ac 1
rinn bn inn 1m

* Macro at code 0, pd low
vpd pdin 0 0
xdrivers vddio 0 pdin pd trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 pin_drivers
xdut vdd 0 inp inn vref out pd trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 nukiva
cload out 0 2p

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(out) i(vdd)
op
let supply_ua = -1e6 * i(vdd)
echo "supply at the operating point: $&supply_ua uA"
if supply_ua < 2
  echo "bias did not start at the operating point"
  quit 1
end

* Find -3 dB against the gain at 100 Hz
ac dec 50 10 10meg
let response_db = db(v(out))
meas ac reference_db find response_db at=100
let corner_db = reference_db - 3
meas ac corner_hz when response_db=corner_db fall=1
let f3db_khz = corner_hz / 1000
print f3db_khz

* Write the response for the datasheet
wrdata bandwidth_response.txt response_db
.endc
.end
