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

The figures below are schematic figures (every analog block as transistors, estimated wire loads, kit standard cells for the decoder). They come from `signoff run signoff/nukiva.toml` on commit b58e2e9, run on 2026-12-25 in a working tree on 8 cores, whose verdict was SIGNOFF OPEN: everything that failed is on the pending list. `.ci/run` on a clean clone of the next commit, d886996, which changed only documents, gave the same figures and the same verdict in 11.5 minutes with an empty HOME. Where a bench prints several values (trim codes, held bridge levels, mismatch samples), the worst is shown. No layout is drawn yet, so no figure comes from an extracted netlist, and no figure comes from a model.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| gain (gain bench) | 39.7 to 40.3 dB | 39.97 | 39.97 | 39.96 |
| output swing for 6 mV pp (gain bench) | 540 to 660 mV | 598.0 | 598.2 | 596.9 |
| -3 dB bandwidth (bandwidth bench) | at least 10 kHz | 19.5 | 12.7 | 32.7 |
| input noise, 0.5 Hz to 1 kHz (noise bench) | at most 8 uVrms | | 7.26 at 70 C | |
| offset after trim, 30 samples (trim bench) | at most 60 uV | 38.0 | | |
| offset drift 0 to 70 C, 30 samples (trim bench, stretch row) | at most 250 uV | 161.1 | | |
| untrimmed offset sigma, 30 samples (trim bench, stretch row) | none | 284 uV | | |
| trim range, code +127 (trim_range bench) | 7 to 12 mV | 8.93 | 7.63 | 11.21 |
| trim range, code -127 (trim_range bench) | 7 to 12 mV | 9.00 | 7.69 | 11.36 |
| CMRR at 50 Hz, 30 samples (cmrr bench) | at least 80 dB | 90.2 | 88.6 | 82.4 |
| power (power bench) | at most 16 uW | 12.58 | | |
| phase margin, input differential (stability bench) | at least 45 deg | 112.4 | 112.6 | 110.9 |
| phase margin, input common mode (stability bench) | at least 45 deg | 92.2 | 103.2 | 76.3 |
| phase margin, difference stage (stability bench) | at least 45 deg | 73.0 | 84.4 | 57.7 |
| start-up after the supply ramp (startup bench) | at most 200 us | 45 | 70 | 25 |
| start-up after pd falls (startup bench) | at most 200 us | 46.9 | 64.9 | 28.9 |
| vdd current with pd high (startup bench, project row) | at most 100 nA | 3.1 | 0.52 | 77.0 |
| A1 open-loop gain into its load (open_loop bench, project row) | at least 74 dB | 87.0 | 87.7 | 83.5 |
| first-stage saturation margin (margin bench, project row) | at least 0 mV | **-48.7, missed** | **-47.6, missed** | **-45.7, missed** |
| DAC differential nonlinearity (trim_dac_block bench, project row) | at most 1 LSB | 0.56 | 0.47 | 0.63 |
| tail unit source-drain voltage (bias_block bench, project row) | at least 120 mV | 203 | 159 | 275 |
| decoder self-check failures (decoder bench, Icarus) | 0 | 0 | | |
| decoder outputs unknown in power-down (decoder bench, Icarus) | 0 | 0 | | |

The first-stage margin is missed by the output-side load cascode alone, which sits below the model's vdss at every corner while the open-loop gain stays at 83.5 dB or more. The design failures explain why the first stage's chain does not fit under the fast corner's tail. The planted fault (the nulling resistor drawn with its width and length swapped) fails the difference stage's phase margin, as it must.

In one slow mismatch sample (27) of the cmrr bench, ngspice reached the operating point at code -127 by its transient fallback, which the sign-off notes. That value, 111.9 dB, is not the sample's worst (99.3 dB).

The corner crossings (`make crossings`, on the same commit) meet every row but the first-stage margin, which reads -39 to -60 mV there. doc/crossings.rst has the table.

Rows that are not yet met, and parts that are not built yet, are listed in `signoff/pending`, which CI prints.

## Tools

The project needs the `signoff` command, the project's sign-off tool, together with ngspice 45, Yosys, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with NumPy and pytest, and GNU Make. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Use

Run the tests:

```
make test
```

Run the sign-off of the macro at every corner, with its mismatch samples (11.5 minutes on 8 cores in the CI run named under Results):

```
make signoff
```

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
| benches/ | ngspice testbenches, the shared bench fixture, the decoder bench and the crossing configuration |
| rtl/ | the trim decoder and its self-checking testbench |
| nukiva/ | the gm/ID sizer, the trim procedure and the trim bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| scripts/ | the decoder netlist generator and the crossing runner |
| tests/ | pytest tests, with tests/cases for the project's own inputs and tests/faults for the planted faults |
| doc/ | the design review table, the design failure notes and the crossing results |

The sizer sweeps the kit's devices into gm/ID tables (`make sizer`) and prints the OTA device choices (`make ota-sizes`), which spice/ota.spice quotes beside each device that it sized.
