* Constant-gm bias
.subckt bias vdd vss pd vbp vbpc

* Invert pd for the PMOS clamps
xpdp pdb pd vdd vdd sg13_lv_pmos w=0.3u l=1u        $ long, to keep the off device leakage low at fast
xpdn pdb pd vss vss sg13_lv_nmos w=0.3u l=1u        $ as xpdp

* Mirror the unit current
xp1 vbp vbp vdd vdd sg13_lv_pmos w=2u l=5u          $ unit device, 0.25 uA at tt, copied by the OTAs and the DAC
xp2 vn vbp vdd vdd sg13_lv_pmos w=2u l=5u           $ unit device, 1:1 with xp1

* Set K = 4 with the NMOS pair
xm1 vn vn vss vss sg13_lv_nmos w=2u l=2u            $ near weak inversion at 0.25 uA, so gm follows 1/R
xm2a vbp vn rs vss sg13_lv_nmos w=2u l=2u           $ xm2a..d are four copies of xm1 for an exact K = 4
xm2b vbp vn rs vss sg13_lv_nmos w=2u l=2u
xm2c vbp vn rs vss sg13_lv_nmos w=2u l=2u
xm2d vbp vn rs vss sg13_lv_nmos w=2u l=2u

* Degenerate the wide side
* rppd alone, because its +170 ppm/K leaves the current PTAT and gm flat over temperature,
* where rhigh's -2300 ppm/K made the current rise 1.9 times from tt to fast. Adding rhigh to
* cancel the +170 ppm/K would move both ends the wrong way and bring its 25 % corner spread.
xres rs rb vss bias_resistor                        $ rppd string, about 234 kOhm, set for 0.25 uA at tt

* Replicate the tail cascode for vbpc
* xpt1 and xpt2 run in triode under the low gate vbpc, and their drop sets the source-drain
* voltage of every unit device below an OTA tail cascode. xpc matches the cascode's current density.
xmr vbpc vn vss vss sg13_lv_nmos w=0.3u l=8u        $ sinks about a tenth of the unit current to save supply current
xpt1 pt vbpc vdd vdd sg13_lv_pmos w=0.15u l=12u     $ weak stack, about 0.2 V drop at 24 nA, so the tail units keep 30 mV at slow
xpt2 pc vbpc pt vdd sg13_lv_pmos w=0.15u l=12u      $ as xpt1
xpc vbpc vbpc pc vdd sg13_lv_pmos w=0.25u l=1u      $ the w=8u l=1u tail cascode scaled to 24 nA

* Start the loop
* xsd leaks more than xss draws while the loop is off, so sense holds low and xsi injects into vn.
* Once vbp is down, xss pulls sense to vdd and xsi turns off. xse breaks the injection path while pd is high.
xss sense vbp vdd vdd sg13_lv_pmos w=0.5u l=5u      $ quarter unit, overpowers the xsd leakage once on
xsd sense vss vss vss sg13_lv_nmos w=1u l=0.13u     $ short and off, a leakage pull-down only
xse inject pd vdd vdd sg13_lv_pmos w=0.3u l=0.5u    $ start-up enable, off while pd is high
xsi vn sense inject vdd sg13_lv_pmos w=0.3u l=0.5u  $ a few uA when fully on, for a fast start
xsr sense pd vss vss sg13_lv_nmos w=0.3u l=0.5u     $ resets sense during pd, because leakage alone is too slow at slow

* Clamp everything off in power-down
xcp vbp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u      $ pulls vbp to vdd, which turns off every PMOS source
xcc vbpc pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u     $ pulls vbpc to vdd
xcn vn pd vss vss sg13_lv_nmos w=0.5u l=0.5u        $ holds the NMOS side off
xcr rb pdb vss vss sg13_lv_nmos w=2u l=0.13u        $ breaks the resistor foot so xm2a..d cannot leak from vbp, wide and short to add little to R

* Add wire loads
cw_vbp vbp vss 5f                                   $ 50 um of Metal1 at 0.1 fF/um
cw_vn vn vss 5f                                     $ 50 um of Metal1 at 0.1 fF/um
cw_vbpc vbpc vss 3f                                 $ 30 um of Metal1 at 0.1 fF/um
cw_sense sense vss 2f                               $ 20 um of Metal1 at 0.1 fF/um
.ends bias

.subckt bias_resistor top bottom vss
xr1 top r1 vss rppd w=0.5u l=114u                   $ four equal segments, about 234 kOhm in all
xr2 r1 r2 vss rppd w=0.5u l=114u
xr3 r2 r3 vss rppd w=0.5u l=114u
xr4 r3 bottom vss rppd w=0.5u l=114u
.ends bias_resistor
