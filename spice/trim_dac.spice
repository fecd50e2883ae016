* Offset-binary trim DAC
.subckt trim_dac vdd vss vbp pd code7 code6 code5 code4 code3 code2 code1 code0 ld lo bal_ld bal_lo

* Invert the code for the lo switches
xinv7p code7_b code7 vdd vdd sg13_lv_pmos w=0.3u l=1u   $ long, for low leakage in power-down at fast
xinv7n code7_b code7 vss vss sg13_lv_nmos w=0.3u l=1u   $ as xinv7p
xinv6p code6_b code6 vdd vdd sg13_lv_pmos w=0.3u l=1u
xinv6n code6_b code6 vss vss sg13_lv_nmos w=0.3u l=1u
xinv5p code5_b code5 vdd vdd sg13_lv_pmos w=0.3u l=1u
xinv5n code5_b code5 vss vss sg13_lv_nmos w=0.3u l=1u
xinv4p code4_b code4 vdd vdd sg13_lv_pmos w=0.3u l=1u
xinv4n code4_b code4 vss vss sg13_lv_nmos w=0.3u l=1u
xinv3p code3_b code3 vdd vdd sg13_lv_pmos w=0.3u l=1u
xinv3n code3_b code3 vss vss sg13_lv_nmos w=0.3u l=1u
xinv2p code2_b code2 vdd vdd sg13_lv_pmos w=0.3u l=1u
xinv2n code2_b code2 vss vss sg13_lv_nmos w=0.3u l=1u
xinv1p code1_b code1 vdd vdd sg13_lv_pmos w=0.3u l=1u
xinv1n code1_b code1 vss vss sg13_lv_nmos w=0.3u l=1u
xinv0p code0_b code0 vdd vdd sg13_lv_pmos w=0.3u l=1u
xinv0n code0_b code0 vss vss sg13_lv_nmos w=0.3u l=1u

* Bias the ladder gates
* Every ladder gate sits at vgl, about 0.2 V, which lifts every tap by the same amount and keeps
* the legs saturated with ld and lo anywhere up to 0.3 V. Nothing switches on vgl, because charge
* dumped on it moves every tap at once.
xgateen gate_s pd vdd vdd sg13_lv_pmos w=1u l=0.3u      $ breaks the gate bias path while pd is high
xgate0 gate0 vbp gate_s vdd sg13_lv_pmos w=2u l=5u      $ stack of three bias units, 83 nA at tt
xgate1 gate1 vbp gate0 vdd sg13_lv_pmos w=2u l=5u       $ as xgate0
xgate2 vgl vbp gate1 vdd sg13_lv_pmos w=2u l=5u         $ as xgate0
xgaten vgl vgl vss vss sg13_lv_nmos w=3u l=20u          $ long diode, 0.19 to 0.23 V over the corners at 83 nA

* Mirror 4/9 of the bias unit into the ladder
* Four parallel stacks of nine unit devices give I_ref = 4/9 x 0.25 uA = 111 nA with exact unit
* ratios, which centres the trim range between slow and fast.
xrefen ref_s pd vdd vdd sg13_lv_pmos w=1u l=0.3u        $ breaks the reference path while pd is high
xref00 ref0_0 vbp ref_s vdd sg13_lv_pmos w=2u l=5u      $ unit device of the bias
xref01 ref0_1 vbp ref0_0 vdd sg13_lv_pmos w=2u l=5u
xref02 ref0_2 vbp ref0_1 vdd sg13_lv_pmos w=2u l=5u
xref03 ref0_3 vbp ref0_2 vdd sg13_lv_pmos w=2u l=5u
xref04 ref0_4 vbp ref0_3 vdd sg13_lv_pmos w=2u l=5u
xref05 ref0_5 vbp ref0_4 vdd sg13_lv_pmos w=2u l=5u
xref06 ref0_6 vbp ref0_5 vdd sg13_lv_pmos w=2u l=5u
xref07 ref0_7 vbp ref0_6 vdd sg13_lv_pmos w=2u l=5u
xref08 tap7 vbp ref0_7 vdd sg13_lv_pmos w=2u l=5u
xref10 ref1_0 vbp ref_s vdd sg13_lv_pmos w=2u l=5u
xref11 ref1_1 vbp ref1_0 vdd sg13_lv_pmos w=2u l=5u
xref12 ref1_2 vbp ref1_1 vdd sg13_lv_pmos w=2u l=5u
xref13 ref1_3 vbp ref1_2 vdd sg13_lv_pmos w=2u l=5u
xref14 ref1_4 vbp ref1_3 vdd sg13_lv_pmos w=2u l=5u
xref15 ref1_5 vbp ref1_4 vdd sg13_lv_pmos w=2u l=5u
xref16 ref1_6 vbp ref1_5 vdd sg13_lv_pmos w=2u l=5u
xref17 ref1_7 vbp ref1_6 vdd sg13_lv_pmos w=2u l=5u
xref18 tap7 vbp ref1_7 vdd sg13_lv_pmos w=2u l=5u
xref20 ref2_0 vbp ref_s vdd sg13_lv_pmos w=2u l=5u
xref21 ref2_1 vbp ref2_0 vdd sg13_lv_pmos w=2u l=5u
xref22 ref2_2 vbp ref2_1 vdd sg13_lv_pmos w=2u l=5u
xref23 ref2_3 vbp ref2_2 vdd sg13_lv_pmos w=2u l=5u
xref24 ref2_4 vbp ref2_3 vdd sg13_lv_pmos w=2u l=5u
xref25 ref2_5 vbp ref2_4 vdd sg13_lv_pmos w=2u l=5u
xref26 ref2_6 vbp ref2_5 vdd sg13_lv_pmos w=2u l=5u
xref27 ref2_7 vbp ref2_6 vdd sg13_lv_pmos w=2u l=5u
xref28 tap7 vbp ref2_7 vdd sg13_lv_pmos w=2u l=5u
xref30 ref3_0 vbp ref_s vdd sg13_lv_pmos w=2u l=5u
xref31 ref3_1 vbp ref3_0 vdd sg13_lv_pmos w=2u l=5u
xref32 ref3_2 vbp ref3_1 vdd sg13_lv_pmos w=2u l=5u
xref33 ref3_3 vbp ref3_2 vdd sg13_lv_pmos w=2u l=5u
xref34 ref3_4 vbp ref3_3 vdd sg13_lv_pmos w=2u l=5u
xref35 ref3_5 vbp ref3_4 vdd sg13_lv_pmos w=2u l=5u
xref36 ref3_6 vbp ref3_5 vdd sg13_lv_pmos w=2u l=5u
xref37 ref3_7 vbp ref3_6 vdd sg13_lv_pmos w=2u l=5u
xref38 tap7 vbp ref3_7 vdd sg13_lv_pmos w=2u l=5u

* Split the reference in the M-2M ladder
* Each leg is one unit, which its switches steer to ld while its code bit is high and to lo
* while it is low, so ld takes b units of I_ref/256 and lo the other 256 - b. A unit is two
* devices in series on one gate. A unit of one device gives its leg about 0.2 % less than half
* at every tap, which the top carry multiplies by 512. Splitting the unit 12 um over 4 um brings
* the top carries within 3 % of one LSB at tt, slow and fast. The ladder's gate tunnelling takes
* part in that balance. Without it the carry from 127 to 128 falls to 0.65 LSB at fast, so check
* the carries again after any change to the unit.
xleg7s leg7m vgl tap7 vdd sg13_lv_pmos w=0.6u l=12u     $ ladder unit with xleg7d, W/L 0.6/16 keeps vgl + Vsg within the reference's range
xleg7d leg7 vgl leg7m vdd sg13_lv_pmos w=0.6u l=4u      $ drain end of the unit
xld7 ld code7 leg7 vss sg13_lv_nmos w=0.15u l=0.13u     $ NMOS, since a PMOS barely conducts near 0.2 V. Minimum area, since its gate current reaches ld or lo
xlo7 lo code7_b leg7 vss sg13_lv_nmos w=0.15u l=0.13u   $ as xld7
xser7as ser7am vgl tap7 vdd sg13_lv_pmos w=0.6u l=12u   $ series element, two units in parallel
xser7ad tap6 vgl ser7am vdd sg13_lv_pmos w=0.6u l=4u    $ as xleg7d
xser7bs ser7bm vgl tap7 vdd sg13_lv_pmos w=0.6u l=12u
xser7bd tap6 vgl ser7bm vdd sg13_lv_pmos w=0.6u l=4u
xleg6s leg6m vgl tap6 vdd sg13_lv_pmos w=0.6u l=12u
xleg6d leg6 vgl leg6m vdd sg13_lv_pmos w=0.6u l=4u
xld6 ld code6 leg6 vss sg13_lv_nmos w=0.15u l=0.13u
xlo6 lo code6_b leg6 vss sg13_lv_nmos w=0.15u l=0.13u
xser6as ser6am vgl tap6 vdd sg13_lv_pmos w=0.6u l=12u
xser6ad tap5 vgl ser6am vdd sg13_lv_pmos w=0.6u l=4u
xser6bs ser6bm vgl tap6 vdd sg13_lv_pmos w=0.6u l=12u
xser6bd tap5 vgl ser6bm vdd sg13_lv_pmos w=0.6u l=4u
xleg5s leg5m vgl tap5 vdd sg13_lv_pmos w=0.6u l=12u
xleg5d leg5 vgl leg5m vdd sg13_lv_pmos w=0.6u l=4u
xld5 ld code5 leg5 vss sg13_lv_nmos w=0.15u l=0.13u
xlo5 lo code5_b leg5 vss sg13_lv_nmos w=0.15u l=0.13u
xser5as ser5am vgl tap5 vdd sg13_lv_pmos w=0.6u l=12u
xser5ad tap4 vgl ser5am vdd sg13_lv_pmos w=0.6u l=4u
xser5bs ser5bm vgl tap5 vdd sg13_lv_pmos w=0.6u l=12u
xser5bd tap4 vgl ser5bm vdd sg13_lv_pmos w=0.6u l=4u
xleg4s leg4m vgl tap4 vdd sg13_lv_pmos w=0.6u l=12u
xleg4d leg4 vgl leg4m vdd sg13_lv_pmos w=0.6u l=4u
xld4 ld code4 leg4 vss sg13_lv_nmos w=0.15u l=0.13u
xlo4 lo code4_b leg4 vss sg13_lv_nmos w=0.15u l=0.13u
xser4as ser4am vgl tap4 vdd sg13_lv_pmos w=0.6u l=12u
xser4ad tap3 vgl ser4am vdd sg13_lv_pmos w=0.6u l=4u
xser4bs ser4bm vgl tap4 vdd sg13_lv_pmos w=0.6u l=12u
xser4bd tap3 vgl ser4bm vdd sg13_lv_pmos w=0.6u l=4u
xleg3s leg3m vgl tap3 vdd sg13_lv_pmos w=0.6u l=12u
xleg3d leg3 vgl leg3m vdd sg13_lv_pmos w=0.6u l=4u
xld3 ld code3 leg3 vss sg13_lv_nmos w=0.15u l=0.13u
xlo3 lo code3_b leg3 vss sg13_lv_nmos w=0.15u l=0.13u
xser3as ser3am vgl tap3 vdd sg13_lv_pmos w=0.6u l=12u
xser3ad tap2 vgl ser3am vdd sg13_lv_pmos w=0.6u l=4u
xser3bs ser3bm vgl tap3 vdd sg13_lv_pmos w=0.6u l=12u
xser3bd tap2 vgl ser3bm vdd sg13_lv_pmos w=0.6u l=4u
xleg2s leg2m vgl tap2 vdd sg13_lv_pmos w=0.6u l=12u
xleg2d leg2 vgl leg2m vdd sg13_lv_pmos w=0.6u l=4u
xld2 ld code2 leg2 vss sg13_lv_nmos w=0.15u l=0.13u
xlo2 lo code2_b leg2 vss sg13_lv_nmos w=0.15u l=0.13u
xser2as ser2am vgl tap2 vdd sg13_lv_pmos w=0.6u l=12u
xser2ad tap1 vgl ser2am vdd sg13_lv_pmos w=0.6u l=4u
xser2bs ser2bm vgl tap2 vdd sg13_lv_pmos w=0.6u l=12u
xser2bd tap1 vgl ser2bm vdd sg13_lv_pmos w=0.6u l=4u
xleg1s leg1m vgl tap1 vdd sg13_lv_pmos w=0.6u l=12u
xleg1d leg1 vgl leg1m vdd sg13_lv_pmos w=0.6u l=4u
xld1 ld code1 leg1 vss sg13_lv_nmos w=0.15u l=0.13u
xlo1 lo code1_b leg1 vss sg13_lv_nmos w=0.15u l=0.13u
xser1as ser1am vgl tap1 vdd sg13_lv_pmos w=0.6u l=12u
xser1ad tap0 vgl ser1am vdd sg13_lv_pmos w=0.6u l=4u
xser1bs ser1bm vgl tap1 vdd sg13_lv_pmos w=0.6u l=12u
xser1bd tap0 vgl ser1bm vdd sg13_lv_pmos w=0.6u l=4u
xleg0s leg0m vgl tap0 vdd sg13_lv_pmos w=0.6u l=12u
xleg0d leg0 vgl leg0m vdd sg13_lv_pmos w=0.6u l=4u
xld0 ld code0 leg0 vss sg13_lv_nmos w=0.15u l=0.13u
xlo0 lo code0_b leg0 vss sg13_lv_nmos w=0.15u l=0.13u
xterms termm vgl tap0 vdd sg13_lv_pmos w=0.6u l=12u     $ terminating unit, always into lo
xtermd lo vgl termm vdd sg13_lv_pmos w=0.6u l=4u        $ as xleg7d


* Balance A2 with a standing half-scale pair
* A1 carries the DAC current in both load stacks, and its mirror then errs by up to 80 uV
* at code 0 against A2, because the stacks sit near the edge of saturation. A copy of the
* reference, split by two ladder units into A2's ld and lo, loads A2 the same way. Its noise
* from the reference stacks is common to both halves and cancels in A2.
xbalen bal_s pd vdd vdd sg13_lv_pmos w=1u l=0.3u        $ breaks the balance path while pd is high
xbal00 bal0_0 vbp bal_s vdd sg13_lv_pmos w=2u l=5u      $ as the reference stacks
xbal01 bal0_1 vbp bal0_0 vdd sg13_lv_pmos w=2u l=5u
xbal02 bal0_2 vbp bal0_1 vdd sg13_lv_pmos w=2u l=5u
xbal03 bal0_3 vbp bal0_2 vdd sg13_lv_pmos w=2u l=5u
xbal04 bal0_4 vbp bal0_3 vdd sg13_lv_pmos w=2u l=5u
xbal05 bal0_5 vbp bal0_4 vdd sg13_lv_pmos w=2u l=5u
xbal06 bal0_6 vbp bal0_5 vdd sg13_lv_pmos w=2u l=5u
xbal07 bal0_7 vbp bal0_6 vdd sg13_lv_pmos w=2u l=5u
xbal08 baltap vbp bal0_7 vdd sg13_lv_pmos w=2u l=5u
xbal10 bal1_0 vbp bal_s vdd sg13_lv_pmos w=2u l=5u
xbal11 bal1_1 vbp bal1_0 vdd sg13_lv_pmos w=2u l=5u
xbal12 bal1_2 vbp bal1_1 vdd sg13_lv_pmos w=2u l=5u
xbal13 bal1_3 vbp bal1_2 vdd sg13_lv_pmos w=2u l=5u
xbal14 bal1_4 vbp bal1_3 vdd sg13_lv_pmos w=2u l=5u
xbal15 bal1_5 vbp bal1_4 vdd sg13_lv_pmos w=2u l=5u
xbal16 bal1_6 vbp bal1_5 vdd sg13_lv_pmos w=2u l=5u
xbal17 bal1_7 vbp bal1_6 vdd sg13_lv_pmos w=2u l=5u
xbal18 baltap vbp bal1_7 vdd sg13_lv_pmos w=2u l=5u
xbal20 bal2_0 vbp bal_s vdd sg13_lv_pmos w=2u l=5u
xbal21 bal2_1 vbp bal2_0 vdd sg13_lv_pmos w=2u l=5u
xbal22 bal2_2 vbp bal2_1 vdd sg13_lv_pmos w=2u l=5u
xbal23 bal2_3 vbp bal2_2 vdd sg13_lv_pmos w=2u l=5u
xbal24 bal2_4 vbp bal2_3 vdd sg13_lv_pmos w=2u l=5u
xbal25 bal2_5 vbp bal2_4 vdd sg13_lv_pmos w=2u l=5u
xbal26 bal2_6 vbp bal2_5 vdd sg13_lv_pmos w=2u l=5u
xbal27 bal2_7 vbp bal2_6 vdd sg13_lv_pmos w=2u l=5u
xbal28 baltap vbp bal2_7 vdd sg13_lv_pmos w=2u l=5u
xbal30 bal3_0 vbp bal_s vdd sg13_lv_pmos w=2u l=5u
xbal31 bal3_1 vbp bal3_0 vdd sg13_lv_pmos w=2u l=5u
xbal32 bal3_2 vbp bal3_1 vdd sg13_lv_pmos w=2u l=5u
xbal33 bal3_3 vbp bal3_2 vdd sg13_lv_pmos w=2u l=5u
xbal34 bal3_4 vbp bal3_3 vdd sg13_lv_pmos w=2u l=5u
xbal35 bal3_5 vbp bal3_4 vdd sg13_lv_pmos w=2u l=5u
xbal36 bal3_6 vbp bal3_5 vdd sg13_lv_pmos w=2u l=5u
xbal37 bal3_7 vbp bal3_6 vdd sg13_lv_pmos w=2u l=5u
xbal38 baltap vbp bal3_7 vdd sg13_lv_pmos w=2u l=5u
xbalds baldm vgl baltap vdd sg13_lv_pmos w=0.6u l=12u   $ ladder unit, half of the copy
xbaldd bal_ld vgl baldm vdd sg13_lv_pmos w=0.6u l=4u
xbalos balom vgl baltap vdd sg13_lv_pmos w=0.6u l=12u   $ ladder unit, the other half
xbalod bal_lo vgl balom vdd sg13_lv_pmos w=0.6u l=4u

* Add wire loads
cw_vgl vgl vss 10f                                      $ 100 um of Metal1 along the ladder at 0.1 fF/um
cw_tap7 tap7 vss 2f                                     $ 20 um of Metal1 at 0.1 fF/um
cw_baltap baltap vss 2f                                 $ 20 um of Metal1 at 0.1 fF/um
cw_tap6 tap6 vss 2f
cw_tap5 tap5 vss 2f
cw_tap4 tap4 vss 2f
cw_tap3 tap3 vss 2f
cw_tap2 tap2 vss 2f
cw_tap1 tap1 vss 2f
cw_tap0 tap0 vss 2f
cw_leg7 leg7 vss 2f                                     $ 20 um of Metal1 from the unit to its switches at 0.1 fF/um
cw_leg6 leg6 vss 2f
cw_leg5 leg5 vss 2f
cw_leg4 leg4 vss 2f
cw_leg3 leg3 vss 2f
cw_leg2 leg2 vss 2f
cw_leg1 leg1 vss 2f
cw_leg0 leg0 vss 2f
.ends trim_dac
