Nukiva datasheet
================

Nukiva is an instrumentation-amplifier hard macro on IHP SG13G2 for the
pressure bridge of a wearable blood-pressure patch. It amplifies the
output of a 5 kOhm resistive bridge by 100 (40 dB) into a 2 pF sampling
load, from one supply of 1.08 V to 1.32 V, for less than 16 uW. You trim
its input offset at production test with an 8-bit signed code, and you
can switch every current off with the pd pin.

Design
------

The macro is a three-op-amp instrumentation amplifier. The input OTAs A1
and A2 share one gain resistor Rg for a gain of 50, and the difference
stage A3 with a matched rhigh quad adds a gain of 2. The three OTAs are
the same two-stage Miller amplifier, and two more bias units feed A3's
output so that its second stage keeps its current at out = 0.9 V. A
constant-gm bias with start-up feeds them and the trim DAC, which injects
into A1's first-stage load alone. The bias resistor is rppd, whose small
positive temperature coefficient leaves the bias current PTAT, so the
gm of every OTA stays flat over temperature and the supply current
spreads from 0.75 to 1.37 times its typical value over the corners. The DAC takes its reference from the same bias that sets the
input pair's gm, so one trim step in volts depends on device ratios and
barely moves with the resistor corner.

::

    inp ──> A1(+)   A1(-) ── R1a ∥ Cf1 ── o1       o1 ── R2' ── A3(+) ── R3' ∥ C3' ── vref
                      │                             o2 ── R2  ── A3(-) ── R3  ∥ C3  ── out (2 pF)
                      Rg (shared)
                      │                             out = vref + 100·(inp - inn)
    inn ──> A2(+)   A2(-) ── R1b ∥ Cf2 ── o2

    bias (beta multiplier, start-up, pd) ── vbp, vbpc ──> A1, A2, A3, trim DAC
    trim[7:0], pd ──> trim decoder ── sign, mag[6:0] ──> trim DAC ──> A1 load

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 26 40

   * - Pin
     - Type
     - Direction
     - Range
     - Function
   * - vdd
     - supply
     - input
     - 1.08 to 1.32 V
     - The only supply.
   * - vss
     - ground
     - input
     - 0 V
     - Ground and substrate.
   * - inp, inn
     - analog
     - input
     - common mode near 0.3 V, ±3 mV differential
     - Bridge outputs. out rises with inp - inn.
   * - vref
     - analog
     - input
     - 0.6 V
     - Output reference. out rests on it.
   * - out
     - analog
     - output
     - vref ± 0.3 V
     - Amplified signal into a load of up to 2 pF.
   * - pd
     - digital (CMOS)
     - input
     - 0 V or vdd
     - Power-down when high.
   * - trim7 ... trim0
     - digital (CMOS)
     - input
     - 0 V or vdd
     - Offset trim code in two's complement, trim7 is the sign bit.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply vdd
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 70 C
   * - Source
     - 5 kOhm resistive bridge excited at 0.6 V
   * - Differential input
     - ±3 mV full scale
   * - Output reference vref
     - 0.6 V
   * - Load on out
     - 2 pF

The benches hold the macro at the corners tt (typical MOS, 1.2 V, 27 C),
slow (ss, 1.08 V, 0 C, rhigh and MIM at their worst case) and fast (ff,
1.32 V, 70 C, rhigh and MIM at their best case). They drive pd and the
trim pins from the kit's standard-cell buffers and feed the inputs
through the bridge's own arms.

Results
-------

You can rely on the figures below at the three sign-off corners, except
the saturation margin at fast, which is not met. Every one comes from
``.ci/run`` on a clean clone of commit 91dd7e2 with an empty HOME, on
2026-12-26 (18.0 minutes on 8 cores). It ran ``signoff run signoff/nukiva.toml`` and
``signoff run signoff/input_stage.toml``. The phase margins come from
``signoff sim signoff/nukiva.toml stability`` at tt, slow and fast on
commit 2db1ff4, with the same netlists.

The source column says which netlist a figure comes from. "Extracted
input stage" means that A1, A2 and the gain network are simulated from
their extracted layout (devices and wiring capacitance) and the bias,
trim DAC, decoder and A3 from their schematics. "Schematic" means that
every block is a schematic. "Model" means the Verilog-A model below,
with its parameters from block runs of the same sign-off run. Where a
bench prints several values (trim codes, held bridge levels, mismatch
samples), the worst is shown. An empty cell means that the row is not
run at that corner.

.. list-table::
   :header-rows: 1
   :widths: 30 14 6 8 8 8 14

   * - Row
     - Limit
     - Unit
     - tt
     - slow
     - fast
     - Source
   * - Gain at 100 Hz, ±3 mV
     - 39.7 to 40.3
     - dB
     - 39.98
     - 39.99
     - 39.94
     - extracted input stage
   * - Output swing for 6 mV peak-to-peak
     - 540 to 660
     - mV
     - 598.7
     - 599.0
     - 595.6
     - extracted input stage
   * - -3 dB bandwidth
     - at least 10
     - kHz
     - 18.44
     - 13.69
     - 24.73
     - extracted input stage
   * - Input noise, 0.5 Hz to 1 kHz, codes 0 and ±127
     - at most 8
     - uVrms
     -
     - 7.49 at 70 C
     -
     - extracted input stage
   * - Offset after trim, 30 samples, 27 C
     - at most 60
     - uV
     - 34.1
     -
     -
     - extracted input stage
   * - Trim range, code +127
     - 7 to 12
     - mV
     - 8.73
     - 7.71
     - 10.07
     - extracted input stage
   * - Trim range, code -127
     - 7 to 12
     - mV
     - 8.92
     - 7.88
     - 10.51
     - extracted input stage
   * - CMRR at 50 Hz, 30 samples, codes 0 and ±127
     - at least 80
     - dB
     - 91.4
     - 90.1
     - 85.8
     - extracted input stage
   * - Power
     - at most 16
     - uW
     - 12.55
     -
     -
     - extracted input stage
   * - Power at every corner (project row)
     - at most 20
     - uW
     - 12.55
     - 8.49
     - 18.87
     - extracted input stage
   * - Idle supply current
     - none
     - uA
     - 10.46
     - 7.86
     - 14.29
     - extracted input stage
   * - Phase margin, input pair, differential loop
     - at least 45
     - deg
     - 104.2
     - 107.8
     - 99.3
     - extracted input stage
   * - Phase margin, input pair, common-mode loop
     - at least 45
     - deg
     - 79.5
     - 95.0
     - 57.1
     - extracted input stage
   * - Phase margin, difference stage
     - at least 45
     - deg
     - 68.7
     - 82.7
     - 50.1
     - extracted input stage
   * - Start-up after the end of a 10 us supply ramp
     - at most 200
     - us
     - 40
     - 56
     - 28
     - extracted input stage
   * - Start-up after pd falls
     - at most 200
     - us
     - 48.9
     - 61.9
     - 37.9
     - extracted input stage
   * - vdd current with pd high (project row)
     - at most 100
     - nA
     - 3.1
     - 0.53
     - 77.1
     - extracted input stage
   * - A1 open-loop gain into its load (project row)
     - at least 74
     - dB
     - 90.2
     - 92.0
     - 80.6
     - extracted input stage
   * - Saturation margin of every amplifier device, at rest and at ±3 mV (project row)
     - at least 0
     - mV
     - 8.96
     - 15.65
     - -8.88, not met
     - schematic OTA cells
   * - Tail unit vsd - vdss in the macro at rest (project row)
     - at least 0
     - mV
     - 54.9
     - 35.9
     - 76.1
     - schematic OTA cells
   * - Bias unit current
     - 160 to 360
     - nA
     - 239.1
     - 179.7
     - 325.3
     - schematic
   * - Trim DAC differential nonlinearity (project row)
     - at most 1
     - LSB
     - 0.49
     - 0.44
     - 0.53
     - schematic
   * - Trim DAC terminating device and legs, vds - vdss (project rows)
     - at least 0
     - mV
     - 94.1
     - 117.9
     - 55.6
     - schematic
   * - Input stage gain alone (signoff/input_stage.toml)
     - 33.68 to 34.28
     - dB
     - 33.97
     - 33.97
     - 33.94
     - extracted input stage
   * - One-code steps across the DAC's upper carries, nulled macro (project row)
     - at least 1
     - uV
     - 35.11
     - 33.96
     - 37.41
     - extracted input stage
   * - Model against transistors, offset at every code from -127 to +127
     - at most 15
     - uV
     - 1.14
     -
     -
     - model and extracted input stage
   * - Smallest one-code step of the offset (project row)
     - at least 1
     - uV
     - 35.1
     -
     -
     - extracted input stage
   * - Largest one-code step of the offset (project row)
     - at most 100
     - uV
     - 72.0
     -
     -
     - extracted input stage
   * - Trim converging in one pass, 1000 model samples (stretch)
     - at least 99
     - %
     - 100
     -
     -
     - model
   * - Offset drift 0 to 70 C after a 27 C trim, 30 samples (stretch)
     - at most 250
     - uV
     - 103.7
     -
     -
     - extracted input stage
   * - Untrimmed offset sigma, 30 samples
     - none
     - uV
     - 279
     -
     -
     - extracted input stage
   * - Decoder self-check failures, every code in both power states
     - 0
     -
     - 0
     -
     -
     - RTL and gate netlist in Icarus
   * - Decoder outputs unknown in power-down
     - 0
     -
     - 0
     -
     -
     - RTL and gate netlist in Icarus
   * - Decoder routing and antenna violations
     - 0
     -
     - 0
     -
     -
     - OpenROAD flow
   * - Decoder setup slack, slow and fast Liberty, 5% derate
     - at least 0
     - ns
     - 8.27
     -
     -
     - OpenROAD flow
   * - Decoder hold slack, slow and fast Liberty, 5% derate
     - at least 0
     - ns
     - 0.219
     -
     -
     - OpenROAD flow

The margin bench probes the OTA's devices by name, so it runs on the
schematic OTA cells. The trim and model benches simulate the extracted
input stage. The saturation margin misses its bound at the fast corner,
where the output-side load device of A1 sits below the model's vdss at
code +127, and stays on the pending list. The decoder rows are judged at the flow's own corners, not
at the analog ones.

Offset trim
-----------

The trim pins take a signed code in two's complement, trim7 being the
sign bit. Code +5 is 0000 0101 and code -5 is 1111 1011. Code -128
(1000 0000) acts as -127, so the range is -127 to +127. A positive code
moves out up. One code moves the input-referred offset by about 70 uV at
tt, and code +127 moves it by the trim range in the results table.
Without mismatch every one-code step is positive. The smallest, 35.1 uV
at tt, lies across ±63/±64, where the DAC's top carry falls short by
about half an LSB. With device mismatch the steps across ±31/±32 and
±63/±64 can be negative.

You trim each part once at 27 C and vdd = 1.2 V, with the bridge at zero
imbalance and vref at 0.6 V. At vdd = 1.08 V the procedure can stop at
code +64, where out comes within 50 mV of vdd. Read out - vref at each
step:

1. Read at code 0. A positive reading sets the search to negative codes,
   a negative one to positive codes.
2. Set the seven magnitude bits from the most significant. Keep a bit if
   the reading with it set still has the sign of the reading at code 0.
3. Read code - 1, the code and code + 1 (clamped to ±127) and keep the
   code with the smallest reading.

Stop with an error if a reading is missing or not a finite number, if
out lies within 50 mV of either rail, or if the final reading exceeds one
LSB times the gain (7 mV at out). ``nukiva/trim.py`` holds the procedure.
The macro holds no trim register, so the trim pins must carry the code
whenever pd is low.

Power-down
----------

With pd high, every current of the macro is off, the bias start-up
included, and the decoder forces the DAC's sign and magnitude to 0
whatever the trim pins carry. The decoder bench checks this in Icarus
with unknown trim inputs. The vdd current is then leakage alone. out is
not held at vref during power-down, so the next stage must ignore it
until the start-up time after pd falls has passed. The bias starts by
itself after pd falls and after the supply ramps up.

Layout
------

.. image:: input_stage_layout.png
   :alt: Input stage layout

The input stage (A1, A2 and the gain network) is drawn and measures
285 um by 395 um. A2 is mirrored at the bottom, the gain network lies in
the middle and A1 on top. Each input pair, its cascodes and the NMOS load
are cross-coupled quads with dummies. The 100 gain units lie in two
interleaved rows with dummies at each end. The input stage run found no
DRC error in the kit's KLayout deck and an LVS match. The bias, the trim
DAC, the decoder and A3 are not drawn yet.

Plots
-----

``make plots`` (``python3 scripts/plots.py``) draws these pictures from
the output folder of a full sign-off run. They were drawn from the CI
run named under Results. Each one names the netlist that its curves come
from and the folder that it was drawn from.

.. image:: plots/response.png
   :alt: Closed-loop response at tt, slow and fast

.. image:: plots/noise.png
   :alt: Input-referred noise density

.. image:: plots/offset_model.png
   :alt: Offset against trim code, transistors and model

.. image:: plots/cmrr.png
   :alt: CMRR over the mismatch samples

.. image:: plots/startup.png
   :alt: Start-up from the supply ramp and from pd

The sign-off runs the noise bench at slow and 70 C alone, so the noise
plot holds that corner at codes 0, +127 and -127. The start-up plot shows
out and the vdd current, because the startup deck saves the supply
current and not the supply voltage.

Verilog-A model
---------------

``model/nukiva.va`` is a behavioural model of the macro with the same
pins, for system simulation in ngspice through OpenVAF. Compile it with
``make model`` (build/model/nukiva.osdi), load it with ``pre_osdi`` or
the ``[spice] osdi`` key of a sign-off configuration, and place it as::

    nmacro vdd vss inp inn vref out pd trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 nukiva_model

with the ``.model nukiva_model nukiva ...`` card that the model bench
writes (``nukiva_model.spice`` in its run folder). The model contains:

- the input stage's closed-loop gain ``gain1`` with its pole ``pole1_hz``,
  and the difference stage's gain ``gain2`` with ``pole2_hz``;
- the common-mode error ``cmrr_db``, referred to a bridge common mode of
  ``vcm_nominal``. The model bench takes it from the macro without
  mismatch (119.4 dB at tt), so set it to a mismatch figure, such as the
  85.8 dB worst case of the results table, when you simulate a system's
  common-mode rejection;
- the supply current with pd low (``supply_on``) and high
  (``supply_off``);
- the logic of the decoder (pins read at half the supply, -128 saturated,
  pd clears the code) and the input-referred offset against the code as
  the pair's large-signal law of the summed DAC current,
  ``vos0 ± scale·(2/gm_id)·span·atanh(I_dac/(span·tail))``, with the
  seven bit currents of each side (``up0`` ... ``up6`` for positive codes,
  ``down0`` ... ``down6`` for negative ones).

The output follows vref plus the amplified signal through ``rout``
(10 kOhm) and stays 50 mV inside the rails. With pd high, out is left to
vss through 1 GOhm. The model has no noise, no slew limit and no
signal-path nonlinearity, so use the transistor benches for those.

Each parameter comes from a block run at the same corner. The bit
currents come from the DAC with its outputs held at A1's load-node
voltages, and gm/ID, the tail current and the law's span from A1 alone as
a follower with current injected at each load node. The stage gains,
poles, CMRR and supply currents come from the macro at code 0. vos0 and
the two scales come from nulled transistor runs at codes 0, +127 and
-127. The model bench then reads the transistors once at every code from
-127 to +127, at the null that the model predicts, and compares.

Model records
-------------

Two records run on the model outside CI, and their results are committed
in doc/records/ with the command that made them.

``make model-montecarlo`` takes the model's parameters from the model
bench at tt and the untrimmed offset and the DAC's bit currents of 150
transistor mismatch samples (benches/records.toml, kept in
doc/records/model_spread.csv). It draws 2000 model samples from their
mean and covariance with seed 1 and trims each one with the procedure
above. All 2000 converged in one pass, with the largest residual at
42.3 uV. The model bench repeats the same Monte Carlo with 1000 samples
in every sign-off run, on the model that it has just built but with the
committed transistor spread, which CI does not make again (100 % in the
CI run). The pair's gm/ID, the law's span and its scales are held at
their typical values in every sample.

``make model-linearity`` sweeps ±3 mV about the null of every code. The
model's signal path is linear, so the record shows only that no code
drives out beyond 0.30 to 0.90 V at full scale. It says nothing of the
transistors' own nonlinearity, which the gain row bounds at ±3 mV.

Decoder timing
--------------

The decoder is static. ``make flow`` (``flow/run.sh``) takes
rtl/trim_decoder.sv through the kit's stock OpenROAD flow with a 50 ns
virtual clock from the trim pins to the DAC's switches (20 ns in, 20 ns
out), then times the routed block with the kit's slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) Liberty, one corner at a time, with a 5 % derate.
The detailed router skips the kit's via-enclosure rules, and the block
carries no metal fill, so its zero violations cover routing and antenna
rules alone.

What was not run
----------------

- The bias, the trim DAC, the decoder and A3 are not drawn, so their
  figures come from schematics with estimated wire loads.
- Noise is run at slow and 70 C only, and the trimmed offset, its drift
  and the model's agreement at tt only.
- The model records (``make model-montecarlo`` and ``make
  model-linearity``) were not rerun after the bias and OTA changes, so
  they describe the design of commit f57b1ae.
- The model is compared with the transistors on the offset alone. Its
  gain, poles, CMRR and supply current are copied from block runs and
  are not checked against the transistors in a separate run.
- At the corner crossings (``make crossings`` on commit 2db1ff4, see
  Corner crossings) every row is met except the saturation margin at
  ff_low_hot, fs_low_hot and ff_rc_worst (-11.4, -5.3 and -16.1 mV). CMRR
  with 30 mismatch samples was run at ff_low_hot and ff_rc_worst only, on
  commit 4d25d9e (87.2 and 88.2 dB at worst).

``signoff/pending`` lists every row that is not yet met and every part
that is not yet built.
