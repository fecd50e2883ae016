* Sign-magnitude trim DAC
.subckt trim_dac vdd vss vbp pd sign mag6 mag5 mag4 mag3 mag2 mag1 mag0 up down

* Invert sign and magnitude
xsignp sign_b sign vdd vdd sg13_lv_pmos w=0.3u l=0.3u   $ small static inverter, l above minimum for lower leakage
xsignn sign_b sign vss vss sg13_lv_nmos w=0.3u l=0.3u   $ as xsignp
xinv6p mag6_b mag6 vdd vdd sg13_lv_pmos w=0.3u l=0.3u
xinv6n mag6_b mag6 vss vss sg13_lv_nmos w=0.3u l=0.3u
xinv5p mag5_b mag5 vdd vdd sg13_lv_pmos w=0.3u l=0.3u
xinv5n mag5_b mag5 vss vss sg13_lv_nmos w=0.3u l=0.3u
xinv4p mag4_b mag4 vdd vdd sg13_lv_pmos w=0.3u l=0.3u
xinv4n mag4_b mag4 vss vss sg13_lv_nmos w=0.3u l=0.3u
xinv3p mag3_b mag3 vdd vdd sg13_lv_pmos w=0.3u l=0.3u
xinv3n mag3_b mag3 vss vss sg13_lv_nmos w=0.3u l=0.3u
xinv2p mag2_b mag2 vdd vdd sg13_lv_pmos w=0.3u l=0.3u
xinv2n mag2_b mag2 vss vss sg13_lv_nmos w=0.3u l=0.3u
xinv1p mag1_b mag1 vdd vdd sg13_lv_pmos w=0.3u l=0.3u
xinv1n mag1_b mag1 vss vss sg13_lv_nmos w=0.3u l=0.3u
xinv0p mag0_b mag0 vdd vdd sg13_lv_pmos w=0.3u l=0.3u
xinv0n mag0_b mag0 vss vss sg13_lv_nmos w=0.3u l=0.3u

* Mirror 4/9 of the bias unit into the ladder
* Four parallel stacks of nine unit devices give I_ref = 4/9 x 0.25 uA = 111 nA with exact unit
* ratios, which centres the trim range between slow and fast.
xrefen ref_s pd vdd vdd sg13_lv_pmos w=1u l=0.3u    $ breaks the reference path while pd is high
xref00 ref0_0 vbp ref_s vdd sg13_lv_pmos w=2u l=5u   $ unit device of the bias
xref01 ref0_1 vbp ref0_0 vdd sg13_lv_pmos w=2u l=5u
xref02 ref0_2 vbp ref0_1 vdd sg13_lv_pmos w=2u l=5u
xref03 ref0_3 vbp ref0_2 vdd sg13_lv_pmos w=2u l=5u
xref04 ref0_4 vbp ref0_3 vdd sg13_lv_pmos w=2u l=5u
xref05 ref0_5 vbp ref0_4 vdd sg13_lv_pmos w=2u l=5u
xref06 ref0_6 vbp ref0_5 vdd sg13_lv_pmos w=2u l=5u
xref07 ref0_7 vbp ref0_6 vdd sg13_lv_pmos w=2u l=5u
xref08 tap6 vbp ref0_7 vdd sg13_lv_pmos w=2u l=5u
xref10 ref1_0 vbp ref_s vdd sg13_lv_pmos w=2u l=5u
xref11 ref1_1 vbp ref1_0 vdd sg13_lv_pmos w=2u l=5u
xref12 ref1_2 vbp ref1_1 vdd sg13_lv_pmos w=2u l=5u
xref13 ref1_3 vbp ref1_2 vdd sg13_lv_pmos w=2u l=5u
xref14 ref1_4 vbp ref1_3 vdd sg13_lv_pmos w=2u l=5u
xref15 ref1_5 vbp ref1_4 vdd sg13_lv_pmos w=2u l=5u
xref16 ref1_6 vbp ref1_5 vdd sg13_lv_pmos w=2u l=5u
xref17 ref1_7 vbp ref1_6 vdd sg13_lv_pmos w=2u l=5u
xref18 tap6 vbp ref1_7 vdd sg13_lv_pmos w=2u l=5u
xref20 ref2_0 vbp ref_s vdd sg13_lv_pmos w=2u l=5u
xref21 ref2_1 vbp ref2_0 vdd sg13_lv_pmos w=2u l=5u
xref22 ref2_2 vbp ref2_1 vdd sg13_lv_pmos w=2u l=5u
xref23 ref2_3 vbp ref2_2 vdd sg13_lv_pmos w=2u l=5u
xref24 ref2_4 vbp ref2_3 vdd sg13_lv_pmos w=2u l=5u
xref25 ref2_5 vbp ref2_4 vdd sg13_lv_pmos w=2u l=5u
xref26 ref2_6 vbp ref2_5 vdd sg13_lv_pmos w=2u l=5u
xref27 ref2_7 vbp ref2_6 vdd sg13_lv_pmos w=2u l=5u
xref28 tap6 vbp ref2_7 vdd sg13_lv_pmos w=2u l=5u
xref30 ref3_0 vbp ref_s vdd sg13_lv_pmos w=2u l=5u
xref31 ref3_1 vbp ref3_0 vdd sg13_lv_pmos w=2u l=5u
xref32 ref3_2 vbp ref3_1 vdd sg13_lv_pmos w=2u l=5u
xref33 ref3_3 vbp ref3_2 vdd sg13_lv_pmos w=2u l=5u
xref34 ref3_4 vbp ref3_3 vdd sg13_lv_pmos w=2u l=5u
xref35 ref3_5 vbp ref3_4 vdd sg13_lv_pmos w=2u l=5u
xref36 ref3_6 vbp ref3_5 vdd sg13_lv_pmos w=2u l=5u
xref37 ref3_7 vbp ref3_6 vdd sg13_lv_pmos w=2u l=5u
xref38 tap6 vbp ref3_7 vdd sg13_lv_pmos w=2u l=5u

* Split the reference in the M-2M ladder
* Every ladder device is one unit (w=0.5u l=10u) with its gate at vss when on. Each bit leg is a pair
* of units, one to the active line and one to the dump, so the switch is part of the leg.
xleg6a active mag6_b tap6 vdd sg13_lv_pmos w=0.5u l=10u   $ weak unit, keeps every tap 0.15 V or more above ld so the legs stay saturated
xleg6d dump mag6 tap6 vdd sg13_lv_pmos w=0.5u l=10u
xser6a tap5 vss tap6 vdd sg13_lv_pmos w=0.5u l=10u   $ series element, two units in parallel
xser6b tap5 vss tap6 vdd sg13_lv_pmos w=0.5u l=10u
xleg5a active mag5_b tap5 vdd sg13_lv_pmos w=0.5u l=10u
xleg5d dump mag5 tap5 vdd sg13_lv_pmos w=0.5u l=10u
xser5a tap4 vss tap5 vdd sg13_lv_pmos w=0.5u l=10u
xser5b tap4 vss tap5 vdd sg13_lv_pmos w=0.5u l=10u
xleg4a active mag4_b tap4 vdd sg13_lv_pmos w=0.5u l=10u
xleg4d dump mag4 tap4 vdd sg13_lv_pmos w=0.5u l=10u
xser4a tap3 vss tap4 vdd sg13_lv_pmos w=0.5u l=10u
xser4b tap3 vss tap4 vdd sg13_lv_pmos w=0.5u l=10u
xleg3a active mag3_b tap3 vdd sg13_lv_pmos w=0.5u l=10u
xleg3d dump mag3 tap3 vdd sg13_lv_pmos w=0.5u l=10u
xser3a tap2 vss tap3 vdd sg13_lv_pmos w=0.5u l=10u
xser3b tap2 vss tap3 vdd sg13_lv_pmos w=0.5u l=10u
xleg2a active mag2_b tap2 vdd sg13_lv_pmos w=0.5u l=10u
xleg2d dump mag2 tap2 vdd sg13_lv_pmos w=0.5u l=10u
xser2a tap1 vss tap2 vdd sg13_lv_pmos w=0.5u l=10u
xser2b tap1 vss tap2 vdd sg13_lv_pmos w=0.5u l=10u
xleg1a active mag1_b tap1 vdd sg13_lv_pmos w=0.5u l=10u
xleg1d dump mag1 tap1 vdd sg13_lv_pmos w=0.5u l=10u
xser1a tap0 vss tap1 vdd sg13_lv_pmos w=0.5u l=10u
xser1b tap0 vss tap1 vdd sg13_lv_pmos w=0.5u l=10u
xleg0a active mag0_b tap0 vdd sg13_lv_pmos w=0.5u l=10u
xleg0d dump mag0 tap0 vdd sg13_lv_pmos w=0.5u l=10u
xterm dump vss tap0 vdd sg13_lv_pmos w=0.5u l=10u     $ terminating I/128, always dumped

* Route the active line by sign
* up is A1's diode-side load node ld and down its output-side node lo, below the replica-biased
* cascode. Both sit still under common mode, and current into lo moves A1 the other way.
xsignup up sign_b active vss sg13_lv_nmos w=0.15u l=0.13u   $ NMOS, because a PMOS barely conducts at 0.2 V. Minimum area, because its gate current reaches the load node
xsigndown down sign active vss sg13_lv_nmos w=0.15u l=0.13u   $ as xsignup

* Hold the dump node near the load nodes
* A standing 83 nA plus the dumped current sets the diode to the ld voltage at mid code. A dump line
* held higher leaves the terminating device and the dumped legs short of vdss at fast.
xholden hold_s pd vdd vdd sg13_lv_pmos w=1u l=0.3u    $ breaks the hold path while pd is high
xhold0 hold0 vbp hold_s vdd sg13_lv_pmos w=2u l=5u     $ stack of three units, a third of the unit current
xhold1 hold1 vbp hold0 vdd sg13_lv_pmos w=2u l=5u
xhold2 dump vbp hold1 vdd sg13_lv_pmos w=2u l=5u
xdumpn dump dump vss vss sg13_lv_nmos w=10u l=38u ng=2  $ 5 um fingers as in A1's load, W/L 0.26 of the load's as 138 nA is of ld's 528 nA at mid code

* Add wire loads
cw_active active vss 5f                               $ 50 um of Metal1 at 0.1 fF/um
cw_dump dump vss 5f                                   $ 50 um of Metal1 at 0.1 fF/um
cw_tap6 tap6 vss 2f                                   $ 20 um of Metal1 at 0.1 fF/um
.ends trim_dac
