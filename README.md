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

A1, A2 and the gain network are drawn (the input stage, below). Every whole-macro figure comes from `signoff run signoff/nukiva.toml`, which simulates the input stage from its extracted netlist (devices and wiring capacitance, Magic) and the bias, the trim DAC, the decoder and A3 from their schematics with estimated wire loads. The trim bench builds its own macro deck around the same cells, extracted input stage included. In the run below it still used the schematic input stage, so the table's trimmed offset, drift and untrimmed sigma are schematic figures. The model rows compare the Verilog-A model, built from block runs of the same sign-off run, with the transistors. The figures below come from `.ci/run` on a clean clone of commit 7cb8d29 beside the shared lock, with an empty HOME, on 2026-12-26: exit 0 in 22.2 minutes on 8 cores, SIGNOFF PASS for both the input stage and the macro, the lock check passed, and the three planted faults of the macro and the layout fault of the input stage caught. The earlier clean-clone runs on commits 257eb67, 871da84 and 12bf8df (21.8 to 23.6 minutes) and the working-tree run of the same day gave the same figures. The commit after 7cb8d29 changes only this README and the datasheet, to name the run. Where a bench prints several values (trim codes, held bridge levels, mismatch samples), the worst is shown. For gain, bandwidth and the loops, the schematic figure of the same design (`signoff sim signoff/nukiva.toml BENCH --schematic`, 2026-12-26, commit f6671ba's design) stands beside the extracted one.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| gain, extracted input stage (gain bench) | 39.7 to 40.3 dB | 39.98 | 39.99 | 39.96 |
| gain, schematic | 39.7 to 40.3 dB | 39.98 | 39.99 | 39.96 |
| input stage gain alone, extracted (input_gain bench, signoff/input_stage.toml) | 33.68 to 34.28 dB | 33.97 | 33.97 | 33.95 |
| input stage gain alone, schematic | 33.68 to 34.28 dB | 33.97 | 33.97 | 33.95 |
| output swing for 6 mV pp, extracted (gain bench) | 540 to 660 mV | 598.8 | 599.1 | 597.3 |
| -3 dB bandwidth, extracted (bandwidth bench) | at least 10 kHz | 19.07 | 12.42 | 31.86 |
| -3 dB bandwidth, schematic | at least 10 kHz | 19.15 | 12.48 | 32.03 |
| phase margin, input differential, extracted (stability bench) | at least 45 deg | 112.8 | 112.8 | 111.6 |
| phase margin, input differential, schematic | at least 45 deg | 113.2 | no operating point | 112.0 |
| phase margin, input common mode, extracted | at least 45 deg | 91.9 | 103.0 | 75.0 |
| phase margin, input common mode, schematic | at least 45 deg | 96.4 | no operating point | 79.0 |
| phase margin, difference stage, extracted | at least 45 deg | 77.9 | 89.6 | 61.8 |
| phase margin, difference stage, schematic | at least 45 deg | 77.9 | no operating point | 61.8 |
| A1 open-loop gain into its load, extracted (open_loop bench, project row) | at least 74 dB | 91.0 | 91.9 | 84.8 |
| A1 open-loop gain into its load, schematic | at least 74 dB | 90.9 | 91.9 | 84.8 |
| input noise, 0.5 Hz to 1 kHz (noise bench) | at most 8 uVrms | | 7.45 at 70 C | |
| offset after trim, 30 samples (trim bench) | at most 60 uV | 35.1 | | |
| offset drift 0 to 70 C, 30 samples (trim bench, stretch row) | at most 250 uV | 133.3 | | |
| untrimmed offset sigma, 30 samples (trim bench, stretch row) | none | 311 uV | | |
| trim range, code +127 (trim_range bench) | 7 to 12 mV | 8.82 | 7.54 | 11.02 |
| trim range, code -127 (trim_range bench) | 7 to 12 mV | 9.01 | 7.69 | 11.36 |
| CMRR at 50 Hz, 30 samples (cmrr bench) | at least 80 dB | 88.8 | 87.8 | 81.5 |
| power (power bench) | at most 16 uW | 12.58 | | |
| start-up after the supply ramp (startup bench) | at most 200 us | 45 | 65 | 25 |
| start-up after pd falls (startup bench) | at most 200 us | 46.9 | 69.9 | 29.9 |
| vdd current with pd high (startup bench, project row) | at most 100 nA | 3.0 | 0.79 | 77.0 |
| first-stage saturation margin, schematic ota cells (margin bench, project row) | at least 0 mV | 10.6 | 11.0 | 5.8 |
| DAC differential nonlinearity (trim_dac_block bench, project row) | at most 1 LSB | 0.56 | 0.47 | 0.63 |
| tail unit source-drain voltage (bias_block bench, project row) | at least 120 mV | 203 | 159 | 275 |
| model against transistors, offset at every code from -127 to +127 (model bench) | at most 15 uV | 4.73 | | |
| smallest one-code step of the transistor offset (model bench, project row) | at least 1 uV | 32.6 | | |
| largest one-code step of the transistor offset (model bench, project row) | at most 100 uV | 73.1 | | |
| trim converging in one pass, 1000 model samples (model bench, stretch row) | at least 99 % | 100 | | |
| decoder self-check failures (decoder bench, Icarus) | 0 | 0 | | |
| decoder outputs unknown in power-down (decoder bench, Icarus) | 0 | 0 | | |
| decoder routing and antenna violations (flow bench, OpenROAD) | 0 | 0 | | |
| decoder setup slack, slow and fast Liberty with a 5% derate (flow bench) | at least 0 ns | 8.27 | | |
| decoder hold slack, slow and fast Liberty with a 5% derate (flow bench) | at least 0 ns | 0.219 | | |

On the schematic input stage, the stability bench finds no operating point at slow, while the extracted one converges; the design failures record what was tried. In that run, the gain and startup benches reached their first operating point at slow, with the supply still at 0 V, by ngspice's transient fallback. The four planted faults are caught: the nulling resistor drawn with its width and length swapped fails the difference stage's phase margin, the substrate tie row left out of the OTA's load quad fails the LU.b check of `make rules`, the two upper magnitude bits swapped between decoder and DAC fail the smallest code step (-4461 uV; `signoff sim` of the model bench on a patched copy, same day, also missed the model's agreement at 2252 uV), and -128 left unsaturated in the decoder fails the decoder bench.

The benches changed after that run, and each change was checked with `signoff sim`, one bench at a time, on 2026-12-26. The trim_range, noise and cmrr benches find the null from three-point sweeps (benches/null_search.control) in place of one 41-point sweep, and the cmrr bench takes its differential gain from the slope of that sweep. Their figures are unchanged at the precision of the table, and the worst CMRR of the 30 samples is 88.75 dB at tt, 87.80 dB at slow and 81.46 dB at fast. The gain, startup and power benches start the supply ramp from a discharged macro (`uic`), and no bench log at tt, slow or fast shows the transient fallback any more. This moves the start-up after the ramp to 39, 62 and 20 us at tt, slow and fast, the vdd current with pd high at slow to 0.52 nA, and the output swing at slow to 599.0 mV. The trim bench now simulates the extracted input stage, which gives 38.3 uV after trim, 159.9 uV of drift and an untrimmed sigma of 282 uV over the same 30 samples. A fifth planted fault leaves out the reset after alterparam in the trim_range bench's code loop, so that every code runs at code 0. It fails both trim range rows at tt, slow and fast in `signoff sim` on a patched copy, and has not yet run in CI.

The model records run outside CI. `make model-montecarlo` (model card and 150 transistor mismatch samples of 2026-12-26, 2000 model samples, seed 1) trimmed every sample in one pass, with the largest residual at 42.3 uV (doc/records/model_montecarlo.txt). `make model-linearity` found no code whose ±3 mV sweep leaves 0.30 to 0.90 V at out (doc/records/model_linearity.txt). doc/datasheet.rst is the user guide, with the model's parameters and the plots.

The corner crossings (`make crossings` on commit 385a2dd, with the extracted input stage) meet every row except the first-stage margin at ff_rc_worst (-11.5 mV, on the schematic ota cells that the margin bench probes). doc/crossings.rst has the table.

Rows that are not yet met, and parts that are not built yet, are listed in `signoff/pending`, which CI prints.

### Input stage layout

![Input stage layout](doc/input_stage_layout.png)

The input stage is 285 um by 404 um (115,300 um2): A2 mirrored at the bottom, the gain network in the middle, A1 on top. Each input pair, its cascodes and the NMOS load are cross-coupled quads with dummies, and the 13 PMOS current units sit in one array with the tail units and the replica in the middle. The 100 gain units lie in two rows, R1a and R1b interleaved with the two Rg units at the centre and two dummies at each end, and the second row is the first turned by 180 degrees. A1's and A2's inverting inputs and outputs have ports of their own beside fb1, fb2, o1 and o2, and the macro joins them, so that the loop benches break the loops at the drawn cell.

`signoff run signoff/input_stage.toml` (same day, same working tree) gave SIGNOFF PASS: no DRC error in the kit's KLayout deck, an LVS match in Magic and Netgen, the extraction, the input stage gain at every corner, and the planted layout fault. `make rules` finds no LU.b or wide-metal spacing violation. `make layout-lvs` ran the kit's own KLayout LVS deck on the same GDS: "Comparison mode: PASS (netlists match)", with 0 errors.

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
