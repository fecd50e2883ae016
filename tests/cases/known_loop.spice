Known loop for the loop-gain measurement
* A 1 mS transconductor drives 1 MOhm and 1 pF, which drive a 100 kOhm and
* 10 pF load. A buffer and an RC low-pass return the load to the
* transconductor's input, and the loop is broken between its output and the
* load as the stability bench breaks the macro's loops.
.param gm=1m feedback_c=1e-18
g1 amp 0 fb 0 {gm}
ro amp 0 1meg
co amp 0 1p
vtest amp load dc 0 ac 0
itest 0 load dc 0 ac 0
rl load 0 100k
cl load 0 10p
e1 fbk 0 load 0 1
rf fbk fb 1k
cf fb 0 {feedback_c}

.control
* Voltage injection
alter @vtest[acmag] = 1
ac dec 20 10 100meg
let loop_tv = -v(amp) / v(load)
set loop_voltage_plot = $curplot

* Current injection
alter @vtest[acmag] = 0
alter @itest[acmag] = 1
ac dec 20 10 100meg
let loop_test_current = i(vtest)

* Combine and read the margin
source $ROOT/benches/loop_gain.control
wrdata loop_gain.txt loop_gain
echo "loop_crossover_hz = $&loop_crossover_hz"
echo "loop_margin = $&loop_margin"
.endc
.end
