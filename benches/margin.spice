Nukiva input OTA saturation margin
.include ../spice/input_stage.spice
.include ../spice/difference_stage.spice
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

* Macro built from the ota cell, loops closed
vpd pdin 0 0
xdrivers vddio 0 pdin pd trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 pin_drivers
xloops vdd 0 inp inn vref out pd trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 ota_loops
cload out 0 2p

.option method=gear reltol=1e-4
.control
set num_threads=1

* Null each code, then read vds - vdss of every first-stage device
foreach trim_code 0 127 -127
  alterparam code=$trim_code
  reset
  dc vsig -20m 20m 1m
  meas dc null_v when v(out)=v(vref)
  set null = $&null_v
  alter vsig dc=$null
  op
  echo "code $trim_code nulled at $null V"
  foreach amplifier xa1 xa2
    foreach device xt1 xt2 xt3 xt4 xtc xm1ca xm1cb xm2ca xm2cb
      let vds = abs(@n.xloops.{$amplifier}.{$device}.nsg13_lv_pmos[vds])
      let vdss = abs(@n.xloops.{$amplifier}.{$device}.nsg13_lv_pmos[vdss])
      let sat_margin_mv = 1000 * (vds - vdss)
      echo "code $trim_code $amplifier $device vds $&vds vdss $&vdss margin $&sat_margin_mv mV"
      print sat_margin_mv
    end
    foreach device xm4c xm3a xm3b xm4a xm4b
      let vds = abs(@n.xloops.{$amplifier}.{$device}.nsg13_lv_nmos[vds])
      let vdss = abs(@n.xloops.{$amplifier}.{$device}.nsg13_lv_nmos[vdss])
      let sat_margin_mv = 1000 * (vds - vdss)
      echo "code $trim_code $amplifier $device vds $&vds vdss $&vdss margin $&sat_margin_mv mV"
      print sat_margin_mv
    end
  end
end
.endc
.end
