Nukiva trim range
.include ../spice/input_stage.spice
.include ../spice/difference_stage.spice
.include ../spice/nukiva.spice
.include fixture.spice

* Supplies and reference
vdd vdd 0 {vdd}
vddio vddio 0 {vdd}
vref vref_source 0 0.6
rref vref_source vref 100

* Bridge with the nulling source in series with inp
xbridge 0 bp bn bridge
vsig inp bp dc 0
rinn bn inn 1m

* Macro with the code from the parameter, pd low
vpd pdin 0 0
xdrivers vddio 0 pdin pd trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 pin_drivers
xdut vdd 0 inp inn vref out pd trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 nukiva
cload out 0 2p

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(out) v(vref) i(vdd)

* Null the output at each code
* The imbalance that brings out back to vref is the offset with its sign flipped.
* Full scale moves the null by about 9.5 mV, which sets each code's guess.
set null_0 = 0
foreach trim_code 0 127 -127
  alterparam code=$trim_code
  reset
  let guess = $null_0 - $trim_code * 9.5m / 127
  set null_guess = "$&guess"
  source $ROOT/benches/null_search.control
  echo "code $trim_code nulled at $null_v V"
  set null_$trim_code = $null_v
end

* Shift from code 0, positive where a positive code moves out up
let positive_mv = 1000 * ($null_0 - $null_127)
let negative_mv = 1000 * ($null_-127 - $null_0)
print positive_mv
print negative_mv
.endc
.end
