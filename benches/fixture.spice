* Nukiva bench fixture

* Trim code as a parameter
* Each pin takes one bit of the two's complement code, so alterparam code=N
* followed by reset moves every pin together.
.param code=0
.func codebit(c, k) {floor((c + 256) / k) - 2 * floor((c + 256) / (2 * k))}

* 10 us supply ramp for the transient benches, with a corner every 0.5 us.
* Each corner is a breakpoint at which the time step starts small again.
* Over a plain ramp at the fixed maximum step, runs stopped near 2 us with
* "timestep too small", at one corner or another depending on the node
* shunt. A bench puts its own 0 V vdd and vddio sources in series with
* these, so that i(vdd) stays the macro's supply current.
* Run the ramp with uic, from a discharged macro: every node starts at 0 V
* while vref and the bridge are already at their levels. With the supply at
* 0 V the operating point is poorly defined, and at the slow corner ngspice
* found one only by its transient fallback.
.subckt supply_ramp ramp ramp_io
vramp ramp 0 pwl 0 0 0.5u {vdd*0.05} 1u {vdd*0.1} 1.5u {vdd*0.15} 2u {vdd*0.2} 2.5u {vdd*0.25} 3u {vdd*0.3} 3.5u {vdd*0.35} 4u {vdd*0.4} 4.5u {vdd*0.45} 5u {vdd*0.5} 5.5u {vdd*0.55} 6u {vdd*0.6} 6.5u {vdd*0.65} 7u {vdd*0.7} 7.5u {vdd*0.75} 8u {vdd*0.8} 8.5u {vdd*0.85} 9u {vdd*0.9} 9.5u {vdd*0.95} 10u {vdd*1}
vramp_io ramp_io 0 pwl 0 0 0.5u {vdd*0.05} 1u {vdd*0.1} 1.5u {vdd*0.15} 2u {vdd*0.2} 2.5u {vdd*0.25} 3u {vdd*0.3} 3.5u {vdd*0.35} 4u {vdd*0.4} 4.5u {vdd*0.45} 5u {vdd*0.5} 5.5u {vdd*0.55} 6u {vdd*0.6} 6.5u {vdd*0.65} 7u {vdd*0.7} 7.5u {vdd*0.75} 8u {vdd*0.8} 8.5u {vdd*0.85} 9u {vdd*0.9} 9.5u {vdd*0.95} 10u {vdd*1}
.ends supply_ramp

* Bridge of four 5 kOhm arms excited at 0.6 V from its own common node
.subckt bridge low bp bn
vex ex low 0.6
rtop_p ex bp 5k
rbot_p bp low 5k
rtop_n ex bn 5k
rbot_n bn low 5k
.ends bridge

* Pin drivers from kit buffers on their own supply
.subckt pin_drivers vddio vss pdin pd trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
xpd pd pdin vddio vss sg13g2_buf_1
vc7 c7 vss {vdd * codebit(code, 128)}
vc6 c6 vss {vdd * codebit(code, 64)}
vc5 c5 vss {vdd * codebit(code, 32)}
vc4 c4 vss {vdd * codebit(code, 16)}
vc3 c3 vss {vdd * codebit(code, 8)}
vc2 c2 vss {vdd * codebit(code, 4)}
vc1 c1 vss {vdd * codebit(code, 2)}
vc0 c0 vss {vdd * codebit(code, 1)}
xb7 trim7 c7 vddio vss sg13g2_buf_1
xb6 trim6 c6 vddio vss sg13g2_buf_1
xb5 trim5 c5 vddio vss sg13g2_buf_1
xb4 trim4 c4 vddio vss sg13g2_buf_1
xb3 trim3 c3 vddio vss sg13g2_buf_1
xb2 trim2 c2 vddio vss sg13g2_buf_1
xb1 trim1 c1 vddio vss sg13g2_buf_1
xb0 trim0 c0 vddio vss sg13g2_buf_1
.ends pin_drivers

* Macro around its input stage
* A3 and its output top-up repeat spice/difference_stage.spice.
* A3's output comes out apart from the quad's out node (outa), so that a
* bench can break the difference stage's loop between them.
.subckt macro_rest vdd vss vref outa out pd trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vbp vbpc trim_up trim_down o1 o2
xbias vdd vss pd vbp vbpc bias
xdecoder trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 pd sign mag6 mag5 mag4 mag3 mag2 mag1 mag0 vdd vss trim_decoder
xdac vdd vss vbp pd sign mag6 mag5 mag4 mag3 mag2 mag1 mag0 trim_up trim_down trim_dac
xa3 vdd vss pos neg outa vbp vss ld3 lo3 ota
xtopup1 outa vbp vdd vdd sg13_lv_pmos w=2u l=5u
xtopup2 outa vbp vdd vdd sg13_lv_pmos w=2u l=5u
xquad vss o1 o2 vref pos neg out difference_network
.ends macro_rest

* Macro with its three feedback loops broken for loop-gain runs
* A test source and a test current sit at each amplifier output, at the
* drawn input stage's own ports. A1's inverting input is a port of its own
* (a1_inn), which a bench ties to fb1 or drives through a break.
.subckt broken_loops vdd vss inp inn vref out pd trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 fb1 a1_inn
xrest vdd vss vref outa out pd trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vbp vbpc trim_up trim_down o1 o2 macro_rest
xinput vdd vss inp inn a1_inn fb2 fb1 fb2 o1a o2a o1 o2 vbp vbpc trim_up trim_down input_stage
vtest1 o1a o1 dc 0 ac 0
vtest2 o2a o2 dc 0 ac 0
vtest3 outa out dc 0 ac 0
itest1 vss o1 dc 0 ac 0
itest2 vss o2 dc 0 ac 0
itest3 vss out dc 0 ac 0
.ends broken_loops

* Macro with A1 and A2 as ota instances
* The drawn input stage is simulated from its extracted netlist, whose
* devices cannot be probed by name, so the margin bench builds the stage
* from the ota cell and the gain network.
.subckt ota_loops vdd vss inp inn vref out pd trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
xrest vdd vss vref out out pd trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vbp vbpc trim_up trim_down o1 o2 macro_rest
xa1 vdd vss inp fb1 o1 vbp vbpc trim_up trim_down ota
xa2 vdd vss inn fb2 o2 vbp vbpc ld2 lo2 ota
xnetwork vss o1 fb1 fb2 o2 input_network
.ends ota_loops
