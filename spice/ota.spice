* Nukiva two-stage Miller OTA
.subckt ota vdd vss inp inn out vbp vbpc ld lo

* Cascoded tail, 1.0 uA
xt1 tc vbp vdd vdd sg13_lv_pmos w=2u l=5u     $ bias current unit, 0.25 uA at vbp
xt2 tc vbp vdd vdd sg13_lv_pmos w=2u l=5u     $ bias current unit
xt3 tc vbp vdd vdd sg13_lv_pmos w=2u l=5u     $ bias current unit
xt4 tc vbp vdd vdd sg13_lv_pmos w=2u l=5u     $ bias current unit
xtc tail vbpc tc vdd sg13_lv_pmos w=8u l=1u   $ cascode: tail resistance above 0.5 GOhm keeps the trim term out of CMRR

* Input pair in its own n-well
* The well is tied to the tail so that Cgs and Cgb follow the common mode.
* Each device carries a wide cascode on its own gate, which holds its drain
* about 0.12 V below the tail. The pair's drain voltage then stays fixed under
* common mode, which would otherwise turn the unequal pair currents of a large
* trim code into a differential error.
xm1 m1d inp tail tail sg13_lv_pmos w=70u l=10u ng=7  $ sizer: 700 um2 reached at L = 10 um, gm/ID 25, gm/gds 946
xm1c fo inp m1d tail sg13_lv_pmos w=200u l=1u ng=20  $ W/L 30 times xm1 for a 0.12 V drain-source voltage below it
xm2 m2d inn tail tail sg13_lv_pmos w=70u l=10u ng=7  $ matched to xm1
xm2c da inn m2d tail sg13_lv_pmos w=200u l=1u ng=20  $ matched to xm1c

* Self-biased cascode mirror load
* xrb drops about 0.1 V so that the cascode gates sit above the mirror gates
* and the stack under each cascode stays saturated near 0.19 V. The trim DAC
* can inject at ld and lo, the low-impedance tops of the two stacks.
xrb da db vss rhigh w=0.5u l=70u              $ 200 kOhm at 0.5 uA
xm3c db da ld vss sg13_lv_nmos w=8.75u l=5u   $ sizer: gm/ID 25, gm/gds 42 at 0.5 uA
xm4c fo da lo vss sg13_lv_nmos w=8.75u l=5u   $ matched to xm3c
xm3a ld db n3a vss sg13_lv_nmos w=10u l=10u   $ four in series: 400 um2 and an effective gm/ID near 10
xm3b n3a db n3b vss sg13_lv_nmos w=10u l=10u
xm3e n3b db n3c vss sg13_lv_nmos w=10u l=10u
xm3d n3c db vss vss sg13_lv_nmos w=10u l=10u
xm4a lo db n4a vss sg13_lv_nmos w=10u l=10u   $ matched to the xm3 stack
xm4b n4a db n4b vss sg13_lv_nmos w=10u l=10u
xm4e n4b db n4c vss sg13_lv_nmos w=10u l=10u
xm4d n4c db vss vss sg13_lv_nmos w=10u l=10u

* Second stage, 1.5 uA
xm6 out fo vss vss sg13_lv_nmos w=4.75u l=7.5u $ sizer: gm/ID 14, gm/gds 43, so fo sits inside the cascode's range
xl1 out vbp vdd vdd sg13_lv_pmos w=2u l=5u    $ bias current unit
xl2 out vbp vdd vdd sg13_lv_pmos w=2u l=5u    $ bias current unit
xl3 out vbp vdd vdd sg13_lv_pmos w=2u l=5u    $ bias current unit
xl4 out vbp vdd vdd sg13_lv_pmos w=2u l=5u    $ bias current unit
xl5 out vbp vdd vdd sg13_lv_pmos w=2u l=5u    $ bias current unit
xl6 out vbp vdd vdd sg13_lv_pmos w=2u l=5u    $ bias current unit

* Miller compensation
xrz out nz vss rhigh w=1u l=120u              $ 165 kOhm, above 1/gm6 to move the zero into the left half-plane
xcc nz fo cap_cmim w=35u l=35u                $ 1.84 pF, 74 deg at unity gain into 2 pF

* Estimated wire loads
cw_tail tail vss 15f                          $ 150 um of Metal2 across the pair at 0.1 fF/um
cw_fo fo vss 10f                              $ 100 um of Metal2 at 0.1 fF/um
cw_da da vss 10f                              $ 100 um of Metal2 at 0.1 fF/um
cw_out out vss 10f                            $ 100 um of Metal3 at 0.1 fF/um
.ends ota
