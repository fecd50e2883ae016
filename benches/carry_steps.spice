Nukiva trim DAC carries in the macro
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

* Null the output on both sides of each upper carry
* The DAC's top two carries are its shortest one-code steps, so they are
* read on the whole macro, through the decoder, as the trim sees them.
set null_0 = 0
foreach trim_code 0 31 32 63 64 -31 -32 -63 -64
  alterparam code=$trim_code
  reset
  let guess = $null_0 - $trim_code * 9.5m / 127
  set null_guess = "$&guess"
  source $ROOT/benches/null_search.control
  echo "code $trim_code nulled at $null_v V"
  set null_$trim_code = $null_v
end

* Take each carry step in input-referred uV, positive where the step moves out up
let carry_32_uv = 1e6 * ($null_31 - $null_32)
let carry_64_uv = 1e6 * ($null_63 - $null_64)
let carry_minus_32_uv = 1e6 * ($null_-32 - $null_-31)
let carry_minus_64_uv = 1e6 * ($null_-64 - $null_-63)
print carry_32_uv carry_64_uv carry_minus_32_uv carry_minus_64_uv
let carry_step_uv = carry_32_uv
print carry_step_uv
let carry_step_uv = carry_64_uv
print carry_step_uv
let carry_step_uv = carry_minus_32_uv
print carry_step_uv
let carry_step_uv = carry_minus_64_uv
print carry_step_uv
.endc
.end
