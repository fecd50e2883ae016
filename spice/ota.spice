* Nukiva two-stage Miller OTA
.subckt ota vdd vss inp inn out vbp vbpc ld lo

* Cascoded tail, 1.0 uA
xt1 tc vbp vdd vdd sg13_lv_pmos w=2u l=5u     $ bias current unit, 0.25 uA at vbp
xt2 tc vbp vdd vdd sg13_lv_pmos w=2u l=5u     $ bias current unit
xt3 tc vbp vdd vdd sg13_lv_pmos w=2u l=5u     $ bias current unit
xt4 tc vbp vdd vdd sg13_lv_pmos w=2u l=5u     $ bias current unit
xtc tail vbpc tc vdd sg13_lv_pmos w=8u l=1u   $ cascode: tail resistance above 0.5 GOhm keeps the trim term out of CMRR

* Input pair in its own n-well
* The well is tied to the tail so that Cgs and Cgb follow the common mode. A
* well at vdd lifts the tail 0.1 V at fast, but the body effect then moves the
* pair's slope factor with the common mode and costs CMRR at full trim code.
* Each device is the bottom of a self-cascode whose top half, 28 times as
* wide, shares its gate. The bottom half runs in triode about 0.12 V below
* the tail, as a composite's bottom device does, and the top half holds the
* drain, so under common mode the pair's currents stay still and the unequal
* currents of a large trim code do not turn into a differential error.
xm1a m1d inp tail tail sg13_lv_pmos w=35u l=10u ng=5  $ half of a 700 um2 bottom device at L = 10 um (sizer: gm/ID 25), in triode under xm1ca, drawn in a cross-coupled quad
xm1b m1d inp tail tail sg13_lv_pmos w=35u l=10u ng=5
xm1ca fo inp m1d tail sg13_lv_pmos w=100u l=1u ng=10  $ top half, W/L 28 times xm1 for a 0.12 V drain-source voltage below it
xm1cb fo inp m1d tail sg13_lv_pmos w=100u l=1u ng=10
xm2a m2d inn tail tail sg13_lv_pmos w=35u l=10u ng=5  $ matched to xm1a
xm2b m2d inn tail tail sg13_lv_pmos w=35u l=10u ng=5
xm2ca ld inn m2d tail sg13_lv_pmos w=100u l=1u ng=10  $ matched to xm1ca
xm2cb ld inn m2d tail sg13_lv_pmos w=100u l=1u ng=10

* Mirror load in weak inversion
* The diode side has no cascode, so ld sits one load Vgs above ground. The
* output side's cascode takes its gate from a half-current replica, so lo sits
* 9 to 12 mV below ld, which shares the small room under fo at fast between
* the load and its cascode. The trim DAC injects at ld and lo.
xm3a ld ld vss vss sg13_lv_nmos w=15u l=30u ng=3     $ half of 900 um2 for flicker, W/L 1 keeps ld above vdss at fast and lo low at slow
xm3b ld ld vss vss sg13_lv_nmos w=15u l=30u ng=3
xm4a lo ld vss vss sg13_lv_nmos w=15u l=30u ng=3     $ matched to xm3a
xm4b lo ld vss vss sg13_lv_nmos w=15u l=30u ng=3
xm4c fo vcn lo vss sg13_lv_nmos w=10u l=5u ng=4      $ W/L 2, dense enough that its Vgs lifts the replica diode xrc above its own vdss at fast

* Cascode gate from a half-current replica
* Every replica finger matches its device's finger width, because the kit's
* threshold moves with finger width: 20 um single fingers against 10 um ones
* put lo 20 mV above ld.
xr0 vcn vbp vdd vdd sg13_lv_pmos w=2u l=5u           $ one bias unit, half the current of a load side
xrc vcn vcn rs vss sg13_lv_nmos w=7.5u l=6u ng=3      $ xm4c fingers at 0.8 of its current density, so lo sits a little below ld
xrs rs rs vss vss sg13_lv_nmos w=15u l=30u ng=3      $ half of a load device

* Second stage, 2.0 uA
xm6 out fo vss vss sg13_lv_nmos w=5.5u l=7.5u  $ fo as high as CMRR at full trim code allows: a narrower M6 squeezes the pair cascodes at fast
xl1 out vbp vdd vdd sg13_lv_pmos w=2u l=5u    $ bias current unit
xl2 out vbp vdd vdd sg13_lv_pmos w=2u l=5u    $ bias current unit
xl3 out vbp vdd vdd sg13_lv_pmos w=2u l=5u    $ bias current unit
xl4 out vbp vdd vdd sg13_lv_pmos w=2u l=5u    $ bias current unit
xl5 out vbp vdd vdd sg13_lv_pmos w=2u l=5u    $ bias current unit
xl6 out vbp vdd vdd sg13_lv_pmos w=2u l=5u    $ bias current unit
xl7 out vbp vdd vdd sg13_lv_pmos w=2u l=5u    $ bias current unit
xl8 out vbp vdd vdd sg13_lv_pmos w=2u l=5u    $ bias current unit

* Miller compensation
xrz out nz vss rhigh w=1u l=240u              $ 330 kOhm, the left half-plane zero near the fast corner's crossovers
xcc nz fo cap_cmim w=31u l=31u                $ 1.45 pF, for 12 kHz of closed-loop bandwidth at slow
.ends ota
