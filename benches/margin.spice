Nukiva saturation margin of every amplifier device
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
save v(out) v(vref) i(vdd)

* Null each code, then read vds - vdss of every device at rest and at +-3 mV
* A3's tail cascode runs in triode by design, and the pair's lower halves are
* the bottom devices of self-cascodes, so neither is read.
set null_0 = 0
foreach trim_code 0 127 -127
  alterparam code=$trim_code
  reset
  let guess = $null_0 - $trim_code * 9.5m / 127
  set null_guess = "$&guess"
  source $ROOT/benches/null_search.control
  set null = $null_v
  set null_$trim_code = $null_v
  echo "code $trim_code nulled at $null V"

  foreach held 0 3m -3m
    let bridge_v = $null + $held
    alter vsig dc=$&bridge_v
    op
    let out_v = v(out)
    echo "code $trim_code bridge held at $held: out $&out_v V"
    foreach amplifier xa1 xa2
      let vds = abs(@n.xloops.{$amplifier}.xtc.nsg13_lv_pmos[vds])
      let vdss = abs(@n.xloops.{$amplifier}.xtc.nsg13_lv_pmos[vdss])
      let sat_margin_mv = 1000 * (vds - vdss)
      echo "code $trim_code held $held $amplifier xtc vds $&vds vdss $&vdss margin $&sat_margin_mv mV"
      print sat_margin_mv
    end
    foreach amplifier xa1 xa2 xrest.xa3
      foreach device xt1 xt2 xt3 xt4 xm1ca xm1cb xm2ca xm2cb xr0 xl1 xl2 xl3 xl4 xl5 xl6 xl7 xl8
        let vds = abs(@n.xloops.{$amplifier}.{$device}.nsg13_lv_pmos[vds])
        let vdss = abs(@n.xloops.{$amplifier}.{$device}.nsg13_lv_pmos[vdss])
        let sat_margin_mv = 1000 * (vds - vdss)
        echo "code $trim_code held $held $amplifier $device vds $&vds vdss $&vdss margin $&sat_margin_mv mV"
        print sat_margin_mv
      end
      foreach device xm3a xm3b xm4a xm4b xm4c xrc xrs xm6
        let vds = abs(@n.xloops.{$amplifier}.{$device}.nsg13_lv_nmos[vds])
        let vdss = abs(@n.xloops.{$amplifier}.{$device}.nsg13_lv_nmos[vdss])
        let sat_margin_mv = 1000 * (vds - vdss)
        echo "code $trim_code held $held $amplifier $device vds $&vds vdss $&vdss margin $&sat_margin_mv mV"
        print sat_margin_mv
      end

      * Tail units with the tail where the macro puts it
      if $held eq 0
        foreach device xt1 xt2 xt3 xt4
          let vsd = abs(@n.xloops.{$amplifier}.{$device}.nsg13_lv_pmos[vds])
          let vdss = abs(@n.xloops.{$amplifier}.{$device}.nsg13_lv_pmos[vdss])
          let tail_margin_mv = 1000 * (vsd - vdss)
          print tail_margin_mv
        end
      end
    end
  end
end
.endc
.end
