Nukiva input-referred noise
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
vsig inp bp dc 0 ac 1
rinn bn inn 1m

* Macro with the code from the parameter, pd low
vpd pdin 0 0
xdrivers vddio 0 pdin pd trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 pin_drivers
xdut vdd 0 inp inn vref out pd trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 nukiva
cload out 0 2p

.option reltol=1e-4
.control
set num_threads=1
save v(out) v(vref) i(vdd)

* Null at each code, then integrate from 0.5 Hz to 1 kHz
* The DAC and bias noise grows with the code, so every code is reported.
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
  noise v(out) vsig dec 20 0.5 1k
  let vn_rms_uv = 1e6 * inoise_total
  print vn_rms_uv

  * Write the spectrum for the datasheet
  * The spectrum is the plot before the integrated one.
  setplot previous
  wrdata noise_code_{$trim_code}.txt inoise_spectrum
end
.endc
.end
