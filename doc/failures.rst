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

CMRR lost at the fast corner
   *Symptom.* With the cascoded pair, the cmrr bench met the row at tt
   (87.8 dB) and at slow (92.5 dB), each the worst of 30 samples, but gave
   53.3 dB at fast on the worst sample, 56.4 dB of it at code 0.
   *Cause.* Too little headroom in the first stage at fast. An operating
   point of that sample at code 0 put the tail at 0.587 V for an input
   common mode of 0.3 V. The constant-gm bias raises the tail current to
   1.9 uA at fast, so the drop on the self-biased cascode's resistor grew
   to 0.147 V and lifted the diode-side drain to 0.417 V. The input
   cascode xm2c was left 45 mV below its vdss, and the load cascodes 58
   to 91 mV below theirs.
   *Attempts.* Each on a scratch copy of the OTA, with the cmrr bench at
   the corners named. The first three used the self-biased mirror:

   1. M6 3 um wide, the cascode resistor 50 um long, and input cascodes
      400 um wide, one at a time: each traded one code's figure against
      another's at fast, and none met the row.
   2. Wells of the pair and of its cascodes tied to vdd, cascodes 0.5 um
      long, M6 3 um wide: the body effect lifts the tail by about 0.1 V at
      fast. Fast 74.6 dB, tt 89.7 dB, but slow 77.8 dB.
   3. As 2, with the cascodes' well at the tail: fast 74.8 dB, slow
      75.3 dB.
   4. A weak-inversion mirror stack with an uncascoded diode side, and
      the output-side cascode biased from a replica, with the pair
      cascodes narrowed to 2 to 5 times the pair's W/L to raise the
      ceiling: the pair's lower halves fell into triode, and with them
      the open-loop gain at fast (62 to 70 dB) and the CMRR at +-127 (64
      to 70 dB at fast, nominal).
   5. As 4, with the pair's well at vdd and cascodes 28 times the pair:
      every first-stage device but one saturated at fast, but CMRR at
      +-127 stayed at 77 to 79 dB at slow and at fast (nominal). With the
      bulk fixed, the pair's slope factor moves with the tail voltage, and
      with it the offset that a given trim current makes.
   6. As 4, with the pair's well at the tail and cascodes 28 times the
      pair (so both halves of the self-cascode saturate), and M6 widened
      until the pair cascodes keep 45 mV at fast: fast 87.1 dB, slow
      105.8 dB, tt 118.8 dB (nominal).

   *Fix.* Attempt 6, committed. It gave 91.6 dB at tt, 90.2 dB at slow
   and 84.1 dB at fast on the worst of 30 samples, in scratch runs with
   the cmrr deck's old 10 GOhm shunt. The CMRR at full code follows the pair cascodes' margin
   closely at fast: 74 dB nominal with 8 to 15 mV, 87 dB with 45 to
   52 mV. The price is the output-side load cascode, in the next note.

Load cascode short of saturation
   *Symptom.* The margin bench reads the output-side load cascode xm4c
   of A1 and A2 at -49 mV at tt, -48 mV at slow and -46 mV at fast, vds
   against the model's vdss, while every other first-stage device clears
   its vdss by 16 mV or more (sign-off run on commit b58e2e9). At the
   crossings it reads -39 to -60 mV.
   *Cause.* At fast the tail sits only 0.294 V above the 0.3 V input, and
   the chain below it needs the pair (0.13 V with its cascode 28 times as
   wide), the pair cascode with the 45 mV that CMRR needs (0.16 V), the
   load cascode (0.13 V) and the load stack (0.2 V). That is about 0.62 V
   against 0.59 V. The second stage holds fo near 0.28 V at every corner,
   so the same fo that protects the pair cascodes at fast starves the
   load cascode at tt and slow. In weak inversion the model's vdss is
   about 4.5 kT/q, and the cascode at 2 to 3 kT/q still raises the
   first stage's gain: the open_loop bench gives 83.5 dB at fast against
   66 to 72 dB with no load cascode at all.
   *Attempts.* Scratch copies, margin and cmrr benches, nominal:

   1. A narrower M6 that lifts fo: the load cascode clears at tt and slow,
      but the pair cascodes lose their margin at fast, and CMRR at +-127
      falls to 74 dB there.
   2. Pair cascodes 12 times the pair at 2 and 3 um length, for a lower
      pair drain voltage: load cascode -20 mV at fast and -31 mV at slow,
      CMRR at fast 80.5 and 81.6 dB nominal, too close to the row for the
      mismatch samples.
   3. A pair of two 35 um by 10 um devices in series (W/L 1.75), which
      lifts the tail 75 mV at fast: every device clears at tt and fast
      and the load cascode reaches -2 mV at slow, but CMRR at fast falls
      to 66 to 71 dB nominal, and the trim range spreads by 1.64 between
      slow and fast, which leaves no DAC current with margin inside 7 to
      12 mV.
   4. The cascode's replica drop made with a 0.25 uA current through
      rhigh, to lower lo at slow: lo moves 140 mV between slow and fast,
      which fixes slow and breaks fast.

   5. Each load side as one device in place of a stack of four, and
      wider, with lo set a little below ld. In the stack the top device
      only saturates about 2.5 kT/q above the node below it, which the
      chain cannot spare. Two 30 um by 30 um devices (W/L 1, 900 um2)
      bring ld down, and a replica cascode three fingers wide at half
      the current puts lo 14 mV below ld. Every listed device then clears
      its vdss at every corner, 5.8 mV at least (xm4 at fast, code +127).

   *Fix.* Attempt 5 (commit ed2049c). The schematic sign-off run on the
   working tree that became ed2049c met every row, with 5.8 mV of margin
   at fast; noise rose from 7.26 to 7.46 uVrms and the untrimmed sigma
   from 284 to 333 uV. At the crossings (make crossings on 385a2dd) the
   row is met everywhere but ff_rc_worst, where the bias current falls
   and fo with it, and xm4 reads -11.5 mV (Corner crossings). That
   crossing stays on the pending list.

Threshold that moves with finger width
   *Symptom.* With a 10 um wide replica stack and cascode beside 20 um
   wide load devices at the same current density, lo sat 19 mV above ld
   at tt (operating point of a scratch copy of the margin bench).
   *Cause.* The kit's threshold voltage depends on the finger width.
   *Fix.* Every load device is drawn as 10 um fingers (ng = 2 or 4) and
   the replica as the same fingers at half the count. lo then sits within
   2 mV of ld in the same scratch run.

Operating point lost at the nulled point
   *Symptom.* 7 of 30 slow mismatch samples of the cmrr bench stopped
   with "Transient op failed, timestep too small" at the AC operating
   point after nulling.
   *Cause.* Source and gmin stepping failed from a cold start with the
   rhigh internal nodes nearly floating.
   *Fix.* A shunt from every node to ground. At rshunt = 1e12 in the
   sign-off's simulator options one slow sample (27) still stopped the
   same way, so the cmrr deck set its own 1e10 (the gain and startup
   transients at slow stopped in the supply ramp at 1e10, so the sign-off
   kept 1e12). 10 GOhm is only twenty times the tail's resistance of about
   0.5 GOhm, so that figure was a bench artefact of unknown size. With
   the reworked first stage every sample converges on the sign-off's 1e12
   alone, and the deck's own shunt is gone. The same 30 samples run both
   ways (scratch runs of the cmrr bench with --samples 30) give worst
   figures of 91.62 and 91.55 dB at tt and 90.16 and 90.48 dB at slow,
   with and without the 10 GOhm shunt.
   Of the 90 values at each corner, 50 at tt and 36 at slow agree within
   0.5 dB. Values below 100 dB differ by up to 0.74 dB at tt and 1.25 dB
   at slow, and values above 100 dB by up to 14 dB, because there the
   shunts' own common-mode paths are a large part of what is measured.
   In the sign-off run on commit b58e2e9 one slow sample (27) still
   reached its operating point at code -127 only by ngspice's transient
   fallback, which the sign-off notes. Its figure there, 111.9 dB, is not
   the sample's worst (99.3 dB at +127). A deck that loads every net's
   value from the nulling sweep as a nodeset reached every point by
   Newton on the earlier design, but its 211-net list must be rewritten
   after every change of nets, so it is not used.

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

Phase margins read high by the current ratio's sign
   *Symptom.* The stability bench's phase margins were 7 to 14 deg above
   the loops' own: 112.4, 90.6 and 77.9 deg at tt for the input
   differential, input common-mode and difference-stage loops in the
   clean-clone CI of commit 91dd7e2, against 104.2, 79.5 and 68.7 deg with
   the ratio corrected (``signoff sim`` of the stability bench at tt on
   commit 2db1ff4, extracted input stage). The difference stage's 57.7 deg
   at fast, shown as meeting its 55 deg goal, is 50.1 deg.
   *Cause.* The bench took the current-injection ratio as
   Ti = i/(1 + i), with i the current through the test source. That
   current flows from the amplifier's side into the injected node, so
   the amplifier returns i, the forward side takes 1 + i and
   Ti = -i/(1 + i). Near crossover Ti does not dominate Tv, and the
   combined loop gain there came out wrong. No test held the
   measurement to a loop with a known answer.
   *Fix.* The combination and the margin reading are one script,
   benches/loop_gain.control, with Ti = -i/(1 + i). tests/test_loop_gain.py
   runs it on a transconductor loop with a known return ratio, with one
   pole and with a second pole at 10 MHz, and agrees within 1e-8 and
   0.02 deg (90.63 and 45.49 deg). With the old sign the same test fails
   by 2.2 and 9.8 times the return ratio. A scratch deck that breaks the
   difference stage at A3's inverting input gives 68.7, 82.7 and 50.3 deg
   at tt, slow and fast, within 0.3 deg of the bench. Every 45 deg row
   holds, and the difference stage's 55 deg goal stands on the pending
   list.

Margins at both ends of the bias spread
---------------------------------------

Bias current spread over the corners
   *Symptom.* The bias unit current was 0.151, 0.252 and 0.468 uA at
   slow, tt and fast (3.1 times), and the supply current 6.45, 10.5 and
   19.6 uA, about 26 uW at fast (sign-off run on commit f57b1ae). The thin
   figures sat at the two ends: trim range and bandwidth at slow, CMRR,
   power-down current and the first-stage margin at fast.
   *Cause.* In weak inversion the beta multiplier gives n kT/q ln K / R,
   PTAT over an rhigh resistor that falls about 2300 ppm/K and spreads
   25 % with the resistor corner, so the two effects multiply.
   *Fix.* The four resistor segments are rppd (+170 ppm/K, 10 % corner
   spread), about 234 kOhm in all, with no rhigh. Adding rhigh to cancel
   the +170 ppm/K would move both ends the wrong way. The bias_block
   bench gives a unit current of 180, 239 and 325 nA at slow, tt and
   fast (0.75 and 1.36 times tt). The bias_noise bench shows that the
   string makes thermal noise equal to 4kTR and flicker noise in .noise.

A3's load cascode with out at 0.9 V
   *Symptom.* With the margin row widened to A3 and to the bridge held at
   +-3 mV, A3's output-side load cascode xm4c read -8.9, -3.4 and
   -15.4 mV at tt, slow and fast with out at 0.9 V (scratch margin runs
   with the rppd bias on the design of commit f57b1ae).
   *Cause.* A3's second stage runs 0.3 uA below A1's at rest and 0.5 uA
   below at out = 0.9 V, where the quad takes current from the output and
   the load units, at 0.3 V source-drain, lose current to channel-length
   modulation. Its fo then sinks onto the load cascode.
   *Fix.* Two more bias units feed A3's output from the difference stage
   (xtopup1, xtopup2), about 0.5 uA at tt. A3's cascode then clears by
   15 to 18 mV at tt, slow and fast in scratch runs.

Replica diode below its saturation voltage at fast
   *Symptom.* The replica cascode diode xrc read 52 mV below vdss at fast
   and 60 mV below at ff_rc_worst (scratch margin runs).
   *Cause.* A diode has vds = vgs. The replica copied a load cascode of
   W/L 8 in deep weak inversion, whose Vgs at fast (0.07 V, with the
   NMOS threshold near 0.11 V at ff and 70 C) lies below the model's
   vdss floor of about 4.5 kT/q.
   *Fix.* The load cascode is four 2.5 um fingers at L = 5 um (W/L 2)
   and the replica three such fingers at 0.8 of its current density.
   xrc then clears its vdss by 20 mV at fast and 11 mV at ff_rc_worst
   (working-tree sign-off run and ``make crossings`` on commit 4d25d9e),
   while the cascode's own vdss rises by a few mV.

Saturation margin at the fast corners (open)
   *Symptom.* With every device of A1, A2 and A3 read at rest and at
   +-3 mV, the output-side load device xm4 of A1 at code +127 stays below
   vdss at fast (-8.9 mV in the working-tree sign-off run of the design
   of commit 4d25d9e) and at three hot crossings: -11.4 mV at
   ff_low_hot, -5.3 mV at fs_low_hot and -16.1 mV at ff_rc_worst
   (``make crossings`` on commit 4d25d9e). At ff_rc_worst the load diode,
   the replica's load and the load cascode sit 0.8 to 1.5 mV below vdss
   as well.
   *Cause.* At fast the tail sits about 0.27 V above the 0.3 V input and
   the NMOS threshold is near 0.11 V. Under fo the load and its cascode
   both sit in weak inversion, where the model's vdss does not fall
   below about 4.5 kT/q (0.13 to 0.14 V at 70 C), so they need about
   0.28 V, which is where the second stage holds fo. Above fo the pair's
   top halves need their room for CMRR at full trim code: every attempt
   that lifted fo by more than about 10 mV cost CMRR at fast.
   *Attempts.* Scratch copies, margin bench at every corner and crossing
   (attempt 6 at fast only), cmrr bench at fast with three mismatch
   samples, schematic OTA cells:

   1. A narrower M6 (W/L 0.35 to 0.55 against 0.8) to lift fo by 50 to
      100 mV. Every load device clears at every corner, but A1's own M6
      at o1 = 0.225 V falls 23 mV below vdss at fast (W/L 0.35), and CMRR
      at +-127 at fast falls to 64.5 to 66.5 dB on the worst sample.
   2. As 1, with a 70 to 140 nA sink from Rg's midpoint that lifts o1 and
      o2 by 70 mV, which frees M6: every device then clears at every
      corner and crossing (3.8 mV at least), but CMRR at fast stays at
      65 dB.
   3. As 2, with the pair's top halves at L = 2 um, or at a quarter of
      their width for a smaller drop below the tail: CMRR at fast 64.7 and
      65.4 dB.
   4. Loads at W/L 0.5 (10.5 um over 42 um, 441 um2 a half): ld rises
      27 mV and the diodes gain, but the cascode loses as much.
   5. M6 at W/L 0.73 (5.5 um over 7.5 um), the denser load cascode and
      replica and A3's top-up: CMRR at fast 85.6 dB on the worst of three
      samples, every device clear at tt and slow, and xm4 about 12 mV
      below vdss at fast. This is the committed design.
   6. M6 at L = 15 um, for more second-stage gain: at the committed
      W/L, CMRR at fast rises to 87.4 dB on the worst of three samples,
      but the margin at fast falls to -17.2 mV; at W/L 0.53 the margin is
      -8.4 mV and CMRR 82.8 dB (-8.9 mV and 86.2 dB for the committed M6
      on the same schematic runs).

   *Fix.* None within this first stage. The row stays on the pending
   list with its figure. A first stage whose load sits outside the
   pair's headroom (a folded cascode) or an input common mode above
   0.3 V would be the next step.

Benches and CI time
-------------------

CI past its CPU budget
   *Symptom.* The clean-clone CI of commit f57b1ae spent 278 CPU-minutes
   on one machine, 178 of them in the sign-off's benches and 152 in the
   cmrr bench alone (90 runs of about 101 s), against a budget of 150.
   *Cause.* Each operating point of the macro takes 2.6 to 3.4 s of
   gmin stepping, and every ac analysis makes its own. The cmrr deck
   nulled each code with a 41-point dc sweep and then ran two ac
   analyses.
   *Fix.* The trim_range, noise, cmrr and margin decks null through one
   shared three-point sweep (benches/null_search.control), stepping along
   its slope, and the cmrr deck takes the differential gain from that
   slope, which agrees with an ac run at 50 Hz within 0.003 dB. Decks
   save only what they read, and the trim bench reuses each reading.
   ``signoff sim`` runs at tt gave 25.7 CPU-s a cmrr sample against 47.2,
   with the same figures to the table's precision. The clean-clone CI of
   commit cda55ac then took 144.6 CPU-minutes, because the fault with the
   swapped upper bits reran the model bench (about 16 CPU-minutes), so
   that fault now aims at the shorter carry_steps bench. The clean-clone
   CI of commit 91dd7e2 took 121.8 CPU-minutes and 18.0 minutes on 8
   cores.

Operating points by the transient fallback
   *Symptom.* The gain, startup and power benches at slow reached their
   first operating point, with the supply ramp still at 0 V, only by
   ngspice's transient fallback, and the trim bench accepted such points
   with a note.
   *Cause.* From a 0 V supply every node floats on leakage, and gmin and
   source stepping fail.
   *Fix.* The supply-ramp benches start the transient from a discharged
   macro with uic, and the trim bench and the model bench's batch runs
   refuse an operating point reached by the fallback. No bench log at tt,
   slow or fast shows it since. The start-up times moved (39, 62 and
   20 us against 45, 65 and 25 us at tt, slow and fast in ``signoff sim``
   of the old design), because the old start had out and o1 partly
   charged from vref and the bridge.

Null sweep with no operating point
   *Symptom.* Slow mismatch sample 22 of the cmrr bench found no first
   operating point at code +127, where the null search's sweep started at
   -10.4433 mV: every stepping method and the transient fallback failed,
   while -10.4 mV converged.
   *Cause.* Not found. A from-scratch operating point of this macro can
   fail at an odd point, and the old 41-point sweep had the same
   exposure.
   *Fix.* The search rounds its sweep centre to 0.1 mV. All 270 nulls of
   30 samples at three codes and three corners were then found in their
   first sweep. A design change can move such a point again.

Power-down operating point lost on a reordered netlist
   *Symptom.* With the planted fault that swaps the DAC's two upper
   magnitude bits, the model bench stopped at its power-down operating
   point ("Transient op failed, timestep too small"), so the fault's row
   gave no value and the fault went uncaught, while the same deck on the
   clean netlist converged.
   *Cause.* With pd high every current is off and most nodes float, and
   the swap only reorders the matrix.
   *Fix.* The model bench raises pd 10 us into a transient from the
   running macro and averages the supply current from 300 to 400 us. Both
   netlists then give 4.57 nA at tt (scratch runs of the response deck),
   and ``signoff sim`` of the model bench on the patched copy misses the
   smallest code step at -4417 uV. The fault now aims at the carry_steps
   bench, which nulls the macro on both sides of the two upper carries at
   every corner (-5205 uV on the patched copy at fast) for about a fifth of
   the model bench's CPU time.

Input stage layout
------------------

The kit's LVS deck compared against nothing
   *Symptom.* ``run_lvs.py`` with the schematic written as subcircuit
   calls reported "Netlists don't match" against an empty reference and
   still exited 0. With inline ``$`` comments left in, it stopped on a pin
   count.
   *Cause.* The deck's reader takes kit devices as M, R and C lines and
   does not strip ``$`` comments.
   *Fix.* ``make layout-lvs`` writes the schematic with M, R and C lines
   and no comments, and fails unless the deck prints "PASS (netlists
   match)".

No operating point for the schematic loop bench at slow (open)
   *Symptom.* ``signoff sim signoff/nukiva.toml stability --schematic``
   at slow stops with "Transient op failed, timestep too small" at the
   first held bridge level, after gmin and source stepping fail. The same
   bench on the extracted input stage converges, as do open_loop (same
   fixture) and margin on the schematic.
   *Cause.* Not found. A .dc sweep of the bridge ahead of the operating
   point and raised iteration limits (itl1, itl6) did not help.
   *Fix.* None. The sign-off judges the extracted cell, and the results
   table leaves the schematic figure at slow empty.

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

Top carry short in the M-2M ladder (open)
   *Symptom.* The one-code step across +-63/+-64 is 0.44 LSB at tt, 0.53
   at slow and 0.37 at fast, and +-31/+-32 is 0.75, 0.81 and 0.67 LSB
   (trim_dac_block bench, extended in a scratch copy to print its
   carries). The DNL row still holds (0.56 LSB at tt in the sign-off run
   on commit b58e2e9), but with mismatch
   the top carry is the first step to approach zero.
   *Cause.* Not the line voltages nor the reference's output resistance.
   With a copy of A1 as the block bench's load, a dump line 60 mV above
   the active line at mid code and one 3 mV below it give top carries of
   0.47 and 0.51 LSB at tt. In the kit's model a saturated one-device leg and the
   series path behind it do not act as equal units: each leg takes
   49.74 % of its tap instead of 50 %, and the top carry multiplies that
   shortfall by the bit weight.
   *Attempt.* In the offset-binary ladder of the next note, each unit
   was built as two devices in series on one gate, 12 um over 4 um at
   W = 0.6 um, with every gate at a 0.2 V bias (vgl) for headroom. The
   carries then came within 3 % of one LSB at tt, slow and fast, and the
   DNL to 0.016 LSB. The ladder's gate tunnelling current takes part in
   that balance: without it the top carry fell to 0.65 LSB at fast, and
   units of four times the area (W = 1.2 um, 24 um over 8 um) gave top
   carries of 1.18 to 2.06 LSB.
   *Fix.* None in the committed 7-stage ladder yet. The two-device unit
   goes with the DAC's next rework. On the block bench with A1's copy and
   the dump diode of the note "DAC block bench on a stand-in load", the
   step across +63/+64 is 0.51, 0.58 and 0.46 LSB at tt, slow and fast,
   and the step across +31/+32 is 0.79, 0.84 and 0.74 LSB. The negative
   side is within 0.01 LSB of these.

Trim DAC into A1 alone
   *Symptom.* The sign-magnitude DAC steered positive codes into A1's load
   and negative codes into A2's, while the specification has it inject
   into one input OTA. An offset-binary DAC (code = trim + 128, 8-stage
   ladder of the two-device units above) that steers its legs between
   A1's ld and lo missed offset_trimmed on 1 of 30 samples: 69.98 uV at
   tt on sample 3 (full sign-off run of signoff/nukiva.toml on that
   design). The step from code -1 to 0 was 4.2 LSB on that sample.
   *Cause.* Offset binary puts the largest carry (128 units, doubled by
   the complementary steering) exactly at code 0, where the trim of a
   small offset lands. Its mismatch spread was 1.3 LSB over 10 scratch
   samples, against 0.40 LSB for the sign-magnitude ladder's DNL.
   *Attempts.*

   1. Complementary offset-binary steering into A1's ld and lo: the
      DNL row and the top carries held without mismatch, but the offset
      at code 0 was 43, 31 and 78 uV at tt, slow and fast, and the
      startup bench at fast settled outside its window. A1's load stacks
      carried the DAC's half-scale current and A2's did not, and the
      stacks sit near the edge of saturation.
   2. As 1, with a standing half-scale pair from a copy of the
      reference into A2's ld and lo: offset at code 0 of 3.4, 1.9 and
      4.9 uV, startup met, noise 7.56 uVrms, CMRR met, but the trimmed
      offset missed as in the symptom.
   3. As 2, with ladder units of four times the area to shrink the
      carry's spread: the top carries moved to 1.18 to 2.06 LSB without
      mismatch, because the gate current no longer balances the units.

   4. The sign-magnitude DAC as it was, with its active line steered to
      A1's ld for positive codes and to A1's lo for negative codes. lo
      sits still under common mode, because the replica holds the
      output-side cascode's gate.

   *Fix.* Attempt 4, committed. The largest carry stays at +-64, where a
   trim rarely lands. Trim range 8.93 and 9.00 mV at tt for +127 and
   -127, offset at code 0 of 1.1 uV, trimmed offset 38.0 uV on the worst
   of 30 samples, and CMRR 82.4 dB at fast on the worst of 30 (scratch
   runs of the trim_range, trim and cmrr benches).

DAC block bench on a stand-in load
   *Symptom.* In the nulled macro at fast, the ladder's terminating
   device (xterm) sat 47 mV below vdss at code 0 and 18 mV below at
   +-64, while the DAC block bench still met its DNL row.
   *Cause.* The block bench loaded the DAC with w=10u l=40u diodes left
   from an older OTA, which held ld at 0.24 to 0.27 V, against 0.17 to
   0.21 V in the macro. The dump diode (w=3.5u l=40u) had been set to
   that ld, so in the macro the dump line sat up to 84 mV above the
   active line at tt and 116 mV at fast, and xterm drains into it.
   *Fix.* The bench loads the DAC with a copy of A1 on the bench's bias,
   held in its loop at DC. Its ld, lo, active and dump lines, taps and
   xterm margin agree with the nulled macro within 0.2 mV at codes 0,
   +-64 and +-127 at tt, slow and fast (a scratch deck of the whole
   macro on the schematic input stage). The dump diode is now two 5 um
   fingers at L = 38 um, which puts the dump line at ld's voltage at mid
   code. xterm then keeps 93, 120 and 44 mV above vdss at tt, slow and
   fast, and the DNL is 0.49, 0.42 and 0.54 LSB, against 0.53, 0.45 and
   0.60 LSB with the old dump diode on the same bench.

A1's copy oscillated as a plain follower
   *Symptom.* With the copy's output tied to its inverting input, the
   stepped transient of the DAC block bench swung about 60 mV either
   side of 0.3 V near 50 kHz and took 300 s of CPU at tt.
   *Cause.* The ota cell's compensation counts on a load at its output.
   As a follower with nothing on its output, a 1 mV input step at tt
   grew into a lasting oscillation, and with 2 pF on the output the step
   still overshot by 38 to 49 % at tt, slow and fast.
   *Fix.* The copy runs in A1's own loop: A1 and A2 with the gain network
   of the input stage, their inputs at 0.3 V through the bridge's 2.5 kOhm,
   as in the macro. A first fix through an ideal buffer and a lag-lead
   network settled too, but put a part in the loop that the macro does not
   have. The bench takes about 93 s of CPU at tt with the kit buffers on the
   code pins.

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

Planted logic fault that stopped the synthesis
   *Symptom.* The first logic fault tried (power-down gating the magnitude
   but not the sign) made the decoder bench exit at its synthesis step
   ("ports missing from the netlist: ['trim7']"), so the row gave no value
   instead of failing on its figure (fault run of signoff/nukiva.toml
   with ``--only faults``).
   *Cause.* With the sign taken straight from trim7, Yosys wires the
   output to the input with no cell between them, and the netlist
   generator refuses a netlist without a cell pin on every port.
   *Fix.* The planted logic fault is -128 no longer saturated, which the
   decoder bench counts as failures (3, in a copy of the project). The
   power-down case stays covered by the reset test (review case R8).

Verilog-A model
---------------

Model off by 11 uV at the top carry
   *Symptom.* The first model bench run (tt, a scratch copy of the
   configuration) gave error_uv = 11.3 at code +64. The difference
   between transistors and model jumped at every carry in proportion to
   the bit's weight: 7.2 uV at +63/+64, 3.5 uV at +31/+32, 1.6 uV at
   +15/+16. The transistor step at +63/+64 was 32.6 uV and the model's
   25.4 uV.
   *Cause.* Each bit current was read alone, from magnitude 0. The dump
   node moves with the dumped current (about 11 mV between bit 6 alone
   and bits 0 to 5 each alone), and each leg's share of its tap moves
   with it, so the sum of single-bit currents is 0.15 % short of the DAC
   at full code and misses the top carry by about 0.1 LSB.
   *Fix.* Each bit current is the mean of its step up from magnitude 0
   and its step up to magnitude 127. Recomputed on the same transistor
   offsets, the error fell to 9.0 uV.

The pair's law bends less than atanh
   *Symptom.* With the carries fixed, the model still lay up to 9 uV
   below the transistors near mid-range on the positive side and above
   them on the negative side, with both ends held by the fitted scales.
   *Cause.* At gm/ID 24.6 the pair is in moderate inversion, where
   the offset against the DAC current bends less than the weak-inversion
   law (2/(gm/ID)) atanh(I_dac/I_T): its cubic term is smaller by the
   square of the span below, 1.56 times at ld and 1.36 times at lo. The tail current in
   the law sets the bend, and the pair's own tail overstates it.
   *Fix.* The law's span m, in (2/(gm/ID)) m atanh(I_dac/(m I_T)), is
   found from the input OTA alone as a follower with 55 nA and 110 nA
   injected at each load node: m = 1.25 at ld and 1.16 at lo. The model
   bench then gave error_uv = 4.73 uV at -68 (same scratch
   configuration, and 4.731 uV again from ``signoff sim
   signoff/nukiva.toml model --corner tt``).

Batch values split by ngspice's notes
   *Symptom.* 16 of 150 transistor samples of the spread bench stopped
   with "ngspice printed no value for down_without0".
   *Cause.* The batch runs sent stdout and stderr to one file, and a
   gmin-stepping note on stderr landed inside a printed value line
   ("down_without0 = 1.128871Note: Starting dynamic gmin stepping").
   *Fix.* Values are read from stdout alone, and both streams are
   searched for failure lines. The spread was run again.

Model Monte Carlo slowed to five operating points a second
   *Symptom.* A 2000-sample trim Monte Carlo on the model had not ended
   after ten minutes, at about 0.2 s an operating point.
   *Cause.* ngspice keeps every plot, and each of the thousands of
   operating points added one.
   *Fix.* Each reading destroys its plot once the output is read.
