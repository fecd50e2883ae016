Design failures
===============

Each note gives the symptom, the cause and the fix. Figures are schematic
figures from the run named in the note.

Input OTA
---------

Plain mirror load short of the open-loop gain budget
   *Symptom.* A first OTA with a plain NMOS mirror load (four devices of
   10 um by 10 um in series) reached 65 dB into 460 kOhm and 2 pF at tt,
   against the 74 dB that the 0.3 dB gain row needs. The sizer found no
   length up to 10 um that gives the plan's gm/gds of 60 at gm/ID 10 for
   sg13_lv_nmos (43 at 0.3 V).
   *Cause.* The intrinsic gain of sg13_lv_nmos depends strongly on its
   drain voltage, and a diode-connected load sees only about 0.3 V.
   *Fix.* A self-biased cascode mirror (200 kOhm rhigh between the
   cascode and mirror gates). The same OTA then gave 76 dB into the same
   load, and the open_loop bench gives 81.6 dB at tt into the real load.

NMOS load area against the flicker rule
   *Symptom.* A load of 400 um2 at L = 10 um runs at gm/ID 28, so
   gm3/gm1 would be about 1.1 instead of 0.4 or less.
   *Cause.* The model range stops at L = 10 um, and 400 um2 at gm/ID 10
   needs an L near 68 um.
   *Fix.* Each mirror device is four 10 um by 10 um devices in series
   under the cascode, 400 um2 with an effective gm/ID near 10.

Second stage too fast for the cascode's range
   *Symptom.* The plan's gm6 of 42 uS (gm/ID 25 at 1.5 uA) puts the first
   stage output near 0.15 V, below the output cascode's source.
   *Cause.* The second stage's gate voltage sets the first stage's
   output voltage.
   *Fix.* M6 at gm/ID 14 (4.75 um by 7.5 um, from the sizer), about 20 uS,
   with Cc raised to 1.84 pF and a 165 kOhm nulling resistor: 74 deg at
   unity gain into 2 pF in a scratch open-loop run at tt.

CMRR lost at full trim code
   *Symptom.* The cmrr bench at tt gave 105.6 dB at code 0 but 77.1 dB at
   +127 and 72.6 dB at -127 without mismatch, and 70.8 dB on the worst of
   30 samples.
   *Cause.* Two effects of the trim current. At a full code the input
   pair carries unequal currents, so its unequal output conductances turn
   the common-mode swing of its drains into a differential current (about
   gds/gm1 times I_dac/I_T, near 79 dB). Injection at the output-side load
   node lo added a second term: lo moves 1.7 mV per volt of common mode,
   and the DAC's output resistance of about 2.5 MOhm turns that into a
   trim current change.
   *Fix.* A wide cascode on each input device, driven from that device's
   own gate (W/L 30 times the input device), holds the pair's drains still
   (85.8 dB at -127 without mismatch). The DAC's two sign outputs now go
   to the diode-side load nodes of A1 and A2, which move 0.1 mV per volt.
   The cmrr bench then gave 88.5 dB on the worst of 30 samples at tt.

CMRR lost at the fast corner (open)
   *Symptom.* With the cascoded pair, the cmrr bench meets the row at tt
   (87.8 dB) and at slow (92.5 dB), each the worst of 30 samples, but gives
   53.3 dB at fast on the worst sample, 56.4 dB of it at code 0.
   *Cause.* Too little headroom in the first stage at fast. An operating
   point of that sample at code 0 puts the tail at 0.587 V for an input
   common mode of 0.3 V. The constant-gm bias raises the tail current to
   1.9 uA at fast, so the drop on xrb grows to 0.147 V and lifts da to
   0.417 V: the input cascode xm2c is left 0.065 V and the output-side load
   cascode xm4c 0.078 V, both below saturation.
   *Attempts.* Each on a scratch copy of the OTA, with the cmrr bench at
   the corners named:

   1. M6 3 um wide, xrb 50 um long, and input cascodes 400 um wide, one at
      a time: each traded one code's figure against another's at fast,
      and none met the row.
   2. Wells of the pair and of its cascodes tied to vdd, cascodes 0.5 um
      long, M6 3 um wide: the body effect lifts the tail by about 0.1 V at
      fast. Fast 74.6 dB (codes +127 and -127 at 75 to 79 dB on every
      sample), tt 89.7 dB, but slow 77.8 dB: at 1.08 V the raised tail
      leaves the tail units 0.148 V (0.126 V needed) and the pair
      0.087 V (0.099 V needed).
   3. As 2, with the cascodes' well at the tail: fast 74.8 dB, slow
      75.3 dB.

   *Fix.* None yet. Moving the tail helps one corner and hurts the other,
   so the committed OTA keeps the pair's well at the tail, and the row
   stays on the pending list with 53.3 dB at fast. The first stage needs
   a bias whose cascode drop does not grow with the constant-gm current,
   which belongs to the corner tuning of the blocks.

Operating point lost at the nulled point
   *Symptom.* 7 of 30 slow mismatch samples of the cmrr bench stopped
   with "Transient op failed, timestep too small" at the AC operating
   point after nulling.
   *Cause.* Source and gmin stepping failed from a cold start with the
   rhigh internal nodes nearly floating.
   *Fix.* A shunt from every node to ground. At rshunt = 1e12 in the
   sign-off's simulator options one slow sample (27) still stopped the
   same way; at 1e10 every sample converged. But at 1e10 for every bench
   the gain and startup transients at slow stopped at 3 us into the supply
   ramp ("timestep too small", node vref), and ran to the end at 1e12 or
   with no shunt. So the sign-off keeps 1e12, and only the cmrr deck sets
   1e10. 10 GOhm is twenty times the tail's resistance of about 0.5 GOhm.
   Every CMRR figure in the project's documents comes from the deck with
   that shunt.

Transients stopped in the supply ramp
   *Symptom.* The gain and startup benches at slow (with a 10 GOhm node
   shunt), and the power bench at tt (with a 1 TOhm shunt), stopped about
   2 to 3 us into the 10 us supply ramp with "timestep too small",
   naming node vref.
   *Cause.* Not pinned down. The failure moved with the shunt value, and
   the same power deck ran to the end with a 0.2 us maximum step or with
   vref ramped beside the supply: the time-step control fails in the ramp
   at the benches' 2 us and 20 us maximum steps.
   *Fix.* The ramp has a corner every 0.5 us, the same line in 20
   segments. Each corner is a breakpoint at which the step starts small
   again. The power deck at tt (1 TOhm) and the gain deck at slow
   (10 GOhm) then ran to the end, at 9.86 uW and 40.04 dB.

Phase margin read on the wrong branch
   *Symptom.* The stability bench gave a 414 deg margin for the input
   pair's loop with the bridge held at +3 mV at fast.
   *Cause.* The loops start near -170 deg at 10 Hz, since the dominant
   pole lies below 10 Hz. A point just past -180 deg made cph start on the
   +180 deg branch and carry it to the crossover.
   *Fix.* A phase that starts above +90 deg is moved down by 360 deg
   before the margin is read.

Bias and trim DAC
-----------------

Bias did not wake after power-down at slow
   *Symptom.* After pd fell at slow, the bias stayed off.
   *Cause.* Only leakage pulled the start-up sense node low, so it kept
   its high state through pd.
   *Fix.* The sense node is reset during pd.

Power-down current at fast
   *Symptom.* 36.7 nA from vdd with pd high in the bias block bench at fast.
   *Cause.* The four wide-side NMOS leaked about 8.8 nA each from the
   clamped vbp.
   *Fix.* A switch at the foot of the resistor opens in pd: 2.2 nA.

DAC leakage at code 0
   *Symptom.* 395 pA into the load node at code 0 at fast, a quarter of
   an LSB.
   *Cause.* Gate tunnelling of the on sign switch (1 um by 0.3 um).
   *Fix.* Minimum-size sign switches: 19 pA.

DAC current ringing in the block bench
   *Symptom.* The output current alternated from point to point.
   *Cause.* Trapezoidal integration.
   *Fix.* method = gear in the deck.

DC sweep over behavioural code sources
   *Symptom.* A .dc of the code gave a singular matrix, and one .op per
   code took 41 s.
   *Cause.* Each operating point started again with gmin stepping.
   *Fix.* The block bench steps the code in a transient and samples it.

Decoder and trim procedure
--------------------------

Decoder testbench flagged every code
   *Symptom.* Every code counted as a failure.
   *Cause.* Icarus returns 1 from $isunknown on a concatenation even when
   every bit is known.
   *Fix.* The bench tests a declared vector.

Trim bench refused converged operating points
   *Symptom.* The first operating points on the macro raised.
   *Cause.* A "singular matrix" warning during gmin stepping matched the
   failure pattern, although source stepping then converged.
   *Fix.* Only error, abort, no-convergence and not-simulated lines void an
   operating point, and a new plot is required.

A dead DAC passed the trim
   *Symptom.* With a stand-in DAC that injects nothing, the trim bench
   passed whenever the offset was under one LSB.
   *Cause.* The residual test alone cannot tell.
   *Fix.* The bench also requires the step from code 0 to +64 and -64 to
   move out by at least half of its nominal 448 mV.
