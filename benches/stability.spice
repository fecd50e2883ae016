Nukiva loop gains
.include ../spice/input_stage.spice
.include ../spice/difference_stage.spice
.include fixture.spice

* Supplies and reference
vdd vdd 0 {vdd}
vddio vddio 0 {vdd}
vref vref_source 0 0.6
rref vref_source vref 100

* Bridge with a held imbalance in series with inp
xbridge 0 bp bn bridge
vsig inp bp dc 0
rinn bn inn 1m

* Macro at code 0 with its loops broken
vpd pdin 0 0
xdrivers vddio 0 pdin pd trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 pin_drivers
xloops vdd 0 inp inn vref out pd trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 fb1 fb1 broken_loops
cload out 0 2p

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(out) v(xloops.outa) v(xloops.o1) v(xloops.o1a) i(vdd) i(v.xloops.vtest1) i(v.xloops.vtest3)
foreach held 0 3m -3m
  alter vsig dc=$held
  op
  let supply_ua = -1e6 * i(vdd)
  echo "bridge held at $held: supply $&supply_ua uA"
  if supply_ua < 2
    echo "bias did not start at the operating point"
    quit 1
  end

  * Break each loop in turn: 1 differential, 2 common mode, 3 difference stage
  foreach loop 1 2 3
    if $loop = 3
      set drive1 = 0
      set drive2 = 0
      set drive3 = 1
    else
      set drive1 = 1
      set drive2 = 1
      set drive3 = 0
      if $loop = 1
        set drive2 = -1
      end
    end

    * Voltage injection
    alter @v.xloops.vtest1[acmag] = $drive1
    alter @v.xloops.vtest2[acmag] = $drive2
    alter @v.xloops.vtest3[acmag] = $drive3
    ac dec 20 10 100meg
    if $loop = 3
      let loop_tv = -v(xloops.outa) / v(out)
    else
      let loop_tv = -v(xloops.o1a) / v(xloops.o1)
    end
    set loop_voltage_plot = $curplot
    alter @v.xloops.vtest1[acmag] = 0
    alter @v.xloops.vtest2[acmag] = 0
    alter @v.xloops.vtest3[acmag] = 0

    * Current injection
    alter @i.xloops.itest1[acmag] = $drive1
    alter @i.xloops.itest2[acmag] = $drive2
    alter @i.xloops.itest3[acmag] = $drive3
    ac dec 20 10 100meg
    if $loop = 3
      let loop_test_current = i(v.xloops.vtest3)
    else
      let loop_test_current = i(v.xloops.vtest1)
    end
    alter @i.xloops.itest1[acmag] = 0
    alter @i.xloops.itest2[acmag] = 0
    alter @i.xloops.itest3[acmag] = 0

    * Combine the two and read the margin
    echo "loop $loop with the bridge held at $held"
    source $ROOT/benches/loop_gain.control
    echo "loop $loop crossover $&loop_crossover_hz Hz"
    if $loop = 1
      let pm_input_dm_deg = loop_margin
      print pm_input_dm_deg
    end
    if $loop = 2
      let pm_input_cm_deg = loop_margin
      print pm_input_cm_deg
    end
    if $loop = 3
      let pm_difference_deg = loop_margin
      print pm_difference_deg
    end
  end
end
.endc
.end
