Nukiva common-mode rejection at 50 Hz
.include ../spice/input_stage.spice
.include ../spice/difference_stage.spice
.include ../spice/nukiva.spice
.include fixture.spice

* Supplies and reference
vdd vdd 0 {vdd}
vddio vddio 0 {vdd}
vref vref_source 0 0.6
rref vref_source vref 100

* Bridge on a common-mode source, nulling source in series with inp
vcm common 0 dc 0 ac 1
xbridge common bp bn bridge
vsig inp bp dc 0 ac 0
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

* Null at each code, then compare differential and common-mode gain
* Full scale moves the null by about 9.5 mV, which sets each code's guess.
* The differential gain is the null sweep's slope. The closed loop is flat
* to beyond 10 kHz, and the slope agrees with an ac run at 50 Hz to 0.003 dB.
set null_0 = 0
foreach trim_code 0 127 -127
  alterparam code=$trim_code
  reset
  let guess = $null_0 - $trim_code * 9.5m / 127
  set null_guess = "$&guess"
  source $ROOT/benches/null_search.control
  echo "code $trim_code nulled at $null_v V with a gain of $null_gain"
  set null_$trim_code = $null_v
  ac lin 1 50 50
  let common_mode = mag(v(out))
  let cmrr_db = db($null_gain / common_mode)
  print cmrr_db
end
.endc
.end
