* Nukiva instrumentation amplifier macro
.subckt nukiva vdd vss inp inn vref out pd trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0

* Bias
xbias vdd vss pd vbp vbpc bias

* Trim path
xdecoder trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 pd sign mag6 mag5 mag4 mag3 mag2 mag1 mag0 vdd vss trim_decoder
xdac vdd vss vbp pd sign mag6 mag5 mag4 mag3 mag2 mag1 mag0 trim_up trim_down trim_dac

* Signal path
xinput vdd vss inp inn fb1 fb2 fb1 fb2 o1 o2 o1 o2 vbp vbpc trim_up trim_down input_stage
xdifference vdd vss o1 o2 vref out vbp difference_stage

* Estimated wire loads
cw_vbp vbp vss 60f                            $ 600 um of Metal2 to three OTAs and the DAC at 0.1 fF/um
cw_vbpc vbpc vss 30f                          $ 300 um of Metal2 to two OTAs at 0.1 fF/um
cw_up trim_up vss 20f                         $ 200 um of Metal2 from the DAC to A1 at 0.1 fF/um
cw_down trim_down vss 20f                     $ 200 um of Metal2 from the DAC to A1 at 0.1 fF/um
cw_o1 o1 vss 30f                              $ 300 um of Metal2 to the difference stage at 0.1 fF/um
cw_o2 o2 vss 30f                              $ 300 um of Metal2 to the difference stage at 0.1 fF/um
.ends nukiva
