* Nukiva difference stage
.subckt difference_stage vdd vss o1 o2 vref out vbp

* A3
* Its cascode gate is tied to vss so that the tail cascode sits in triode,
* because the 0.4 V input common mode leaves no room for it at the slow corner.
xa3 vdd vss pos neg out vbp vss ld3 lo3 ota

* A3's output top-up
* At out = 0.9 V the quad takes current from A3's output and its load units
* lose current to their short drain-source voltage, so A3's M6 runs 0.5 uA
* below A1's and fo sinks onto its load cascode. Two more units restore it.
xtopup1 out vbp vdd vdd sg13_lv_pmos w=2u l=5u            $ bias current unit
xtopup2 out vbp vdd vdd sg13_lv_pmos w=2u l=5u            $ bias current unit

* A3's estimated wire loads
* The ota cell carries none, because A1 and A2 are drawn. A3's tail and fo
* nets are inside the cell and get none (25 fF beside the 1.45 pF Miller
* capacitor).
cw_a3_ld ld3 vss 15f                          $ 150 um of Metal2 along the load at 0.1 fF/um
cw_a3_lo lo3 vss 15f                          $ 150 um of Metal2 along the load at 0.1 fF/um

* Resistor quad
xnetwork vss o1 o2 vref pos neg out difference_network
.ends difference_stage

.subckt difference_network vss o1 o2 vref pos neg out

* Positive side, o1 to A3(+)
xr2p o1 pos vss rhigh w=1.85u l=1330u         $ quad unit: 1 MOhm, 2460 um2 for 0.1% matching
xr3p1 pos r3p vss rhigh w=1.85u l=1330u       $ quad unit
xr3p2 r3p vref vss rhigh w=1.85u l=1330u      $ quad unit
xc3p pos vref cap_cmim w=22.3u l=22.3u        $ 0.75 pF, matched to xc3n

* Negative side, o2 to A3(-)
xr2n o2 neg vss rhigh w=1.85u l=1330u         $ quad unit
xr3n1 neg r3n vss rhigh w=1.85u l=1330u       $ quad unit
xr3n2 r3n out vss rhigh w=1.85u l=1330u       $ quad unit
* C3 cancels the pole of A3's input capacitance behind R2 and R3.
xc3n neg out cap_cmim w=22.3u l=22.3u         $ 0.75 pF, about Cin*R2/R3

* Estimated wire loads
cw_pos pos vss 20f                            $ 200 um of Metal2 at 0.1 fF/um
cw_neg neg vss 20f                            $ 200 um of Metal2 at 0.1 fF/um
cw_out out vss 50f                            $ 500 um of Metal3 to the macro pin at 0.1 fF/um
.ends difference_network
