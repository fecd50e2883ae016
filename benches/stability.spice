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
  * Voltage and current injection combine as T = (Tv Ti - 1)/(Tv + Ti + 2).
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
    alter @v.xloops.vtest1[acmag] = $drive1
    alter @v.xloops.vtest2[acmag] = $drive2
    alter @v.xloops.vtest3[acmag] = $drive3
    ac dec 20 10 100meg
    if $loop = 3
      let tv = -v(xloops.outa) / v(out)
    else
      let tv = -v(xloops.o1a) / v(xloops.o1)
    end
    set voltage_plot = $curplot
    alter @v.xloops.vtest1[acmag] = 0
    alter @v.xloops.vtest2[acmag] = 0
    alter @v.xloops.vtest3[acmag] = 0
    alter @i.xloops.itest1[acmag] = $drive1
    alter @i.xloops.itest2[acmag] = $drive2
    alter @i.xloops.itest3[acmag] = $drive3
    ac dec 20 10 100meg
    if $loop = 3
      let ti = i(v.xloops.vtest3) / (1 + i(v.xloops.vtest3))
    else
      let ti = i(v.xloops.vtest1) / (1 + i(v.xloops.vtest1))
    end
    alter @i.xloops.itest1[acmag] = 0
    alter @i.xloops.itest2[acmag] = 0
    alter @i.xloops.itest3[acmag] = 0
    let loop_gain = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
    let loop_db = db(loop_gain)
    * cph takes the branch of the first point. A loop gain whose phase at
    * 10 Hz lies just past -180 deg starts on the +180 deg branch, so that
    * branch is moved down by a turn.
    let loop_phase = 180 / pi * cph(loop_gain)
    let phase_start = loop_phase[0]
    if phase_start > 90
      let loop_phase = loop_phase - 360
    end

    * Read the crossover, and stop if either measure found none
    let crossover_hz = -1
    let crossover_phase = 1000
    meas ac crossover_hz when loop_db=0 fall=1
    meas ac crossover_phase find loop_phase when loop_db=0 fall=1
    if (crossover_hz lt 0) or (crossover_phase gt 360)
      echo "error: loop $loop has no crossover with the bridge held at $held"
      quit 1
    end
    let margin = 180 + crossover_phase
    echo "loop $loop crossover $&crossover_hz Hz"
    if $loop = 1
      let pm_input_dm_deg = margin
      print pm_input_dm_deg
    end
    if $loop = 2
      let pm_input_cm_deg = margin
      print pm_input_cm_deg
    end
    if $loop = 3
      let pm_difference_deg = margin
      print pm_difference_deg
    end
  end
end
.endc
.end
