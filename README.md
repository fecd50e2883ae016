# Nukiva

Nukiva is an instrumentation-amplifier hard macro on IHP SG13G2 for the pressure bridge of a wearable blood-pressure patch. It amplifies the ±3 mV output of a 5 kOhm resistive bridge by 100 (40 dB) into a 2 pF sampling load, from 1.08 V to 1.32 V and 0 C to 70 C, for under 16 uW. Its input offset is trimmed at production test by an 8-bit signed code.

The macro is a three-op-amp instrumentation amplifier. Two input OTAs (A1, A2) share one gain resistor Rg for a gain of 50, and a difference stage (A3 with a matched rhigh quad) adds a gain of 2. All three amplifiers are the same two-stage Miller OTA with a self-cascoded PMOS input pair, an NMOS mirror load in weak inversion whose output-side cascode is biased from a replica, and an NMOS second stage. A constant-gm beta-multiplier bias with start-up feeds the three OTAs and a sign-magnitude M-2M current-steering trim DAC, which injects into A1's first-stage load alone: positive codes at the mirror's diode side, negative codes at its output side. The DAC takes its reference from the same bias that sets the input pair's gm, so the trim step in volts is a ratio of device sizes over the pair's gm/ID and barely moves with the rhigh corner.

```
 inp ──> A1(+)   A1(-) ── R1a ∥ Cf1 ── o1        o1 ── R2' ── A3(+) ── R3' ∥ C3' ── vref
                   │                              o2 ── R2  ── A3(-) ── R3  ∥ C3  ── out (2 pF)
                   Rg (shared)
                   │                              out = vref + 100·(inp - inn)
 inn ──> A2(+)   A2(-) ── R1b ∥ Cf2 ── o2

 bias (beta multiplier, start-up, pd) ── vbp, vbpc ──> A1, A2, A3, trim DAC
 trim[7:0], pd ──> trim decoder ── sign, mag[6:0] ──> trim DAC ──> A1 load: ld (code > 0), lo (code < 0)
```

## Ports

| port | direction | range | function |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | only supply |
| vss | ground | 0 V | ground and substrate |
| inp, inn | input | common mode near 0.3 V, ±3 mV differential | bridge outputs, out rises with inp - inn |
| vref | input | 0.6 V | output reference |
| out | output | vref ± 0.3 V | drives 2 pF |
| pd | input | CMOS, high = power-down | every current off, start-up included |
| trim7 ... trim0 | input | CMOS, two's complement | offset trim code, -128 saturates to -127, a positive code moves out up |

## Results

A1, A2 and the gain network are drawn (the input stage, below). Every whole-macro figure comes from `signoff run signoff/nukiva.toml`, which simulates the input stage from its extracted netlist (devices and wiring capacitance, Magic) and the bias, the trim DAC, the decoder and A3 from their schematics with estimated wire loads. The trim bench builds its own macro netlist around the same extracted input stage. The margin bench is the exception: it probes devices by name, so it builds A1 and A2 from the schematic ota cell and the gain network. The model rows compare the Verilog-A model, built from block runs of the same sign-off run, with the transistors. The figures below come from `.ci/run` on a clean clone of commit 91dd7e2 beside the shared lock, with an empty HOME, on 2026-12-26: exit 0 in 18.0 minutes on 8 cores and 121.8 CPU-minutes (user plus system time from /usr/bin/time), SIGNOFF PASS for the input stage, and SIGNOFF OPEN for the macro, whose open items are on the pending list, with the lock check passed and every planted fault caught. A working-tree sign-off run of the same design on the same day, before the carry_steps bench was added, gave the same figures on every row that it had. The phase margins come from `signoff sim signoff/nukiva.toml stability` at tt, slow and fast on commit 2db1ff4, with the same netlists. Where a bench prints several values (trim codes, held bridge levels, mismatch samples), the worst is shown.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| gain (gain bench) | 39.7 to 40.3 dB | 39.98 | 39.99 | 39.94 |
| input stage gain alone (input_gain bench, signoff/input_stage.toml) | 33.68 to 34.28 dB | 33.97 | 33.97 | 33.94 |
| output swing for 6 mV pp (gain bench) | 540 to 660 mV | 598.7 | 599.0 | 595.6 |
| -3 dB bandwidth (bandwidth bench) | at least 10 kHz | 18.44 | 13.69 | 24.73 |
| phase margin, input differential (stability bench) | at least 45 deg | 104.2 | 107.8 | 99.3 |
| phase margin, input common mode | at least 45 deg | 79.5 | 95.0 | 57.1 |
| phase margin, difference stage | at least 45 deg | 68.7 | 82.7 | 50.1 |
| A1 open-loop gain into its load (open_loop bench, project row) | at least 74 dB | 90.2 | 92.0 | 80.6 |
| input noise, 0.5 Hz to 1 kHz (noise bench) | at most 8 uVrms | | 7.49 at 70 C | |
| offset after trim, 30 samples (trim bench) | at most 60 uV | 34.1 | | |
| offset drift 0 to 70 C, 30 samples (trim bench, stretch row) | at most 250 uV | 103.7 | | |
| untrimmed offset sigma, 30 samples (trim bench, stretch row) | none | 279 uV | | |
| trim range, code +127 (trim_range bench) | 7 to 12 mV | 8.73 | 7.71 | 10.07 |
| trim range, code -127 (trim_range bench) | 7 to 12 mV | 8.92 | 7.88 | 10.51 |
| CMRR at 50 Hz, 30 samples (cmrr bench) | at least 80 dB | 91.4 | 90.1 | 85.8 |
| power (power bench) | at most 16 uW | 12.55 | | |
| power at every corner (power bench, project row) | at most 20 uW | 12.55 | 8.49 | 18.87 |
| idle supply current (power bench, stretch rows) | none | 10.46 uA | 7.86 uA | 14.29 uA |
| bias unit current (bias_block bench, stretch row) | 160 to 360 nA | 239.1 | 179.7 | 325.3 |
| bias string thermal noise against 4kTR (bias_noise bench, project row) | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 |
| bias string noise at 1 Hz over its thermal floor (bias_noise bench, project row) | at least 1.1 | 1.38 | 1.45 | 1.31 |
| start-up after the supply ramp (startup bench) | at most 200 us | 40 | 56 | 28 |
| start-up after pd falls (startup bench) | at most 200 us | 48.9 | 61.9 | 37.9 |
| vdd current with pd high (startup bench, project row) | at most 100 nA | 3.1 | 0.53 | 77.1 |
| saturation margin, every amplifier device with signal, schematic ota cells (margin bench, project row) | at least 0 mV | 8.96 | 15.65 | **-8.88, pending** |
| tail unit vsd - vdss in the macro at rest (margin bench, project row) | at least 0 mV | 54.9 | 35.9 | 76.1 |
| DAC differential nonlinearity (trim_dac_block bench, project row) | at most 1 LSB | 0.49 | 0.44 | 0.53 |
| DAC terminating device and legs, vds - vdss (trim_dac_block bench, project rows) | at least 0 mV | 94.1 | 117.9 | 55.6 |
| one-code steps across the DAC's upper carries, nulled macro (carry_steps bench, project row) | at least 1 uV | 35.11 | 33.96 | 37.41 |
| model against transistors, offset at every code from -127 to +127 (model bench) | at most 15 uV | 1.14 | | |
| smallest one-code step of the transistor offset (model bench, project row) | at least 1 uV | 35.1 | | |
| largest one-code step of the transistor offset (model bench, project row) | at most 100 uV | 72.0 | | |
| trim converging in one pass, 1000 model samples (model bench, stretch row) | at least 99 % | 100 | | |
| decoder self-check failures (decoder bench, Icarus) | 0 | 0 | | |
| decoder outputs unknown in power-down (decoder bench, Icarus) | 0 | 0 | | |
| decoder routing and antenna violations (flow bench, OpenROAD) | 0 | 0 | | |
| decoder setup slack, slow and fast Liberty with a 5% derate (flow bench) | at least 0 ns | 8.27 | | |
| decoder hold slack, slow and fast Liberty with a 5% derate (flow bench) | at least 0 ns | 0.219 | | |

The DAC block bench also prints the one-code steps across the carries at every corner: +31 to +32 is 0.79, 0.84 and 0.74 LSB at tt, slow and fast, +63 to +64 is 0.51, 0.58 and 0.46 LSB, and the negative side lies within 0.01 LSB of these.

### Margins

The margins beyond the specification are signoff goals, bounds on the run's worst figures. A goal that is not met stands on the pending list with its figure.

| goal | bound | figure | |
|---|---|---|---|
| CMRR, worst sample and corner | at least 86 dB | 85.83 dB (fast) | pending |
| trim range, each sign | 7.5 to 11.5 mV | 7.71 to 10.51 mV | met |
| bandwidth | at least 12 kHz | 13.69 kHz (slow) | met |
| noise, slow at 70 C | at most 7.4 uVrms | 7.49 uVrms (code +127) | pending |
| phase margin, every loop | at least 55 deg | 50.1 deg (difference stage, fast) | pending |
| saturation margin | at least 20 mV | -8.88 mV (fast) | pending |
| power at tt | at most 13 uW | 12.55 uW | met |
| power at every corner | at most 20 uW | 18.87 uW (fast) | met |
| supply current at slow against tt | at least 0.70 | 0.752 | met |
| supply current at fast against tt | at most 1.45 | 1.367 | met |

The bias resistor is rppd alone, so the bias current is PTAT and gm stays flat over temperature. At the fast corner the first stage has less room under the input pair than the load and its cascode need in weak inversion, and lifting the second stage's gate voltage to give it to them costs CMRR at full trim code. doc/failures.rst records the attempts.

Four planted faults of the macro and one of the layout are caught: the nulling resistor drawn with its width and length swapped fails the difference stage's phase margin, the trim_range bench's code loop without its reset fails the trim range, the two upper magnitude bits swapped between decoder and DAC fail the carry steps read on the macro, -128 left unsaturated in the decoder fails the decoder bench, and the substrate tie row left out of the OTA's load quad fails the LU.b check of `make rules`.

The model records run outside CI and were not rerun after the bias and OTA changes: `make model-montecarlo` (model card and 150 transistor mismatch samples of 2026-12-26, on commit f57b1ae's design, 2000 model samples, seed 1) trimmed every sample in one pass, with the largest residual at 42.3 uV (doc/records/model_montecarlo.txt). `make model-linearity` found no code whose ±3 mV sweep leaves 0.30 to 0.90 V at out (doc/records/model_linearity.txt). doc/datasheet.rst is the user guide, with the model's parameters and the plots.

The corner crossings (`make crossings` on commit 2db1ff4, 16.5 minutes on 6 workers) meet every row except the saturation margin at ff_low_hot, fs_low_hot and ff_rc_worst (-11.4, -5.3 and -16.1 mV). The difference stage's phase margin at ff_low_hot, 48.9 deg, lies below the 55 deg goal. CMRR over 30 mismatch samples at ff_low_hot and ff_rc_worst (on commit 4d25d9e, with the same circuits) is 87.2 and 88.2 dB at worst. doc/crossings.rst has the tables.

Rows and goals that are not yet met, and parts that are not built yet, are listed in `signoff/pending`, which CI prints.

### Input stage layout

![Input stage layout](doc/input_stage_layout.png)

The input stage is 285 um by 395 um (112,700 um2): A2 mirrored at the bottom, the gain network in the middle, A1 on top. Each input pair, its cascodes and the NMOS load are cross-coupled quads with dummies, and the 13 PMOS current units sit in one array with the tail units and the replica in the middle. The 100 gain units lie in two rows, R1a and R1b interleaved with the two Rg units at the centre and two dummies at each end, and the second row is the first turned by 180 degrees. A1's and A2's inverting inputs and outputs have ports of their own beside fb1, fb2, o1 and o2, and the macro joins them, so that the loop benches break the loops at the drawn cell.

`signoff run signoff/input_stage.toml` (in the same CI run) gave SIGNOFF PASS: no DRC error in the kit's KLayout deck, an LVS match in Magic and Netgen, the extraction, the input stage gain at every corner, and the planted layout fault. `make rules` finds no LU.b or wide-metal spacing violation. `make layout-lvs` (2026-12-26, on the working tree of the redrawn OTA) ran the kit's own KLayout LVS deck on the same GDS: "Comparison mode: PASS (netlists match)", with 0 errors.

## Tools

The project needs the `signoff` command, the project's sign-off tool, together with ngspice 45, OpenVAF, Yosys, Icarus Verilog, KLayout (with its Python module), OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with NumPy, gdstk, matplotlib and pytest, and GNU Make. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Use

Run the tests:

```
make test
```

Run the sign-off of the macro at every corner, with its mismatch samples:

```
make signoff
```

CI (`bash .ci/run`) installs what it needs, builds everything, runs the tests and signs off both configurations. On a clean clone of commit 91dd7e2 it took 18.0 minutes on 8 cores and 121.8 CPU-minutes (user plus system time from /usr/bin/time). It must stay within 150 CPU-minutes, because a later machine may have only 2 cores, so a longer sweep belongs in a make target.

Draw the input stage into build/layout/input_stage.gds, check it against the project's own LU.b and wide-metal spacing rules, and run the kit's KLayout LVS deck on it:

```
make layout
make rules
make layout-lvs
```

`make layout-picture` redraws doc/input_stage_layout.png, which is generated by layout/input_stage.py and committed.

Compile the Verilog-A model into build/model/nukiva.osdi (the sign-off loads it through `[spice] osdi`), and take the decoder through the kit's stock OpenROAD flow into build/flow:

```
make model
make flow
```

The records that are too long for CI run on the model. `make model-montecarlo` runs the model bench at tt for the model's parameters, gathers the untrimmed offset and the DAC bit currents of 150 transistor mismatch samples (benches/records.toml), draws 2000 model samples from their mean and covariance and trims each one. `make model-linearity` sweeps ±3 mV about the null at every code. Both write their result, misses included, to doc/records/. `make plots` draws the datasheet's plots into doc/plots/ from the last `make signoff`.

While you work on a block, run one bench at one corner, for example `make bench BENCH=stability CORNER=slow`, which calls `signoff sim signoff/nukiva.toml stability --corner slow`.

Run the block benches at the corner crossings that the specification's ranges allow (ss hot, ff cold, ff at 1.08 V, sf and fs, and the passives' best and worst cases against the opposite MOS corner), outside CI:

```
make crossings
```

It writes doc/crossings.rst, with each figure against its row's bound and the commit that it ran on.

## Files

| folder | contents |
|---|---|
| spice/ | one block a file: bias, ota, input_stage, difference_stage, trim_dac, nukiva, and trim_decoder (generated by scripts/synth_decoder.py from rtl/trim_decoder.sv) |
| benches/ | ngspice testbenches, the shared bench fixture and null search, the decoder bench, the crossing configuration and the record configuration |
| rtl/ | the trim decoder and its self-checking testbench |
| model/ | the Verilog-A model of the macro |
| flow/ | the decoder's OpenROAD flow script, its configuration, constraints and corner timing |
| nukiva/ | the gm/ID sizer, the trim procedure, the trim bench, the model bench and the model records |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| scripts/ | the decoder netlist generator, the crossing runner and the datasheet plots |
| tests/ | pytest tests, with tests/cases for the project's own inputs and tests/faults for the planted faults |
| layout/ | the input stage layout scripts (the OTA, the gain network and the top cell on the kit's PCells), and the rule checks of our own |
| doc/ | the datasheet and its plots, the design review table, the design failure notes, the crossing results, the model records and the layout picture |

The sizer sweeps the kit's devices into gm/ID tables (`make sizer`) and prints the OTA device choices (`make ota-sizes`), which spice/ota.spice quotes beside each device that it sized.
