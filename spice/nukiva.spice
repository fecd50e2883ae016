* Nukiva instrumentation amplifier macro
.subckt nukiva vdd vss inp inn vref out pd trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0

* Bias
xbias vdd vss pd vbp vbpc bias

* Trim path
xdecoder trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 pd code7 code6 code5 code4 code3 code2 code1 code0 vdd vss trim_decoder
xdac vdd vss vbp pd code7 code6 code5 code4 code3 code2 code1 code0 trim_ld trim_lo bal_ld bal_lo trim_dac

* Signal path
xinput vdd vss inp inn o1 o2 vbp vbpc trim_ld trim_lo bal_ld bal_lo input_stage
xdifference vdd vss o1 o2 vref out vbp difference_stage

* Estimated wire loads
cw_vbp vbp vss 60f                            $ 600 um of Metal2 to three OTAs and the DAC at 0.1 fF/um
cw_vbpc vbpc vss 30f                          $ 300 um of Metal2 to two OTAs at 0.1 fF/um
cw_ld trim_ld vss 20f                         $ 200 um of Metal2 from the DAC to A1 at 0.1 fF/um
cw_lo trim_lo vss 20f                         $ 200 um of Metal2 from the DAC to A1 at 0.1 fF/um
cw_bal_ld bal_ld vss 20f                      $ 200 um of Metal2 from the DAC to A2 at 0.1 fF/um
cw_bal_lo bal_lo vss 20f                      $ 200 um of Metal2 from the DAC to A2 at 0.1 fF/um
cw_code7 code7 vss 5f                         $ 50 um of Metal1 from the decoder to the DAC at 0.1 fF/um
cw_code6 code6 vss 5f                         $ 50 um of Metal1 from the decoder to the DAC at 0.1 fF/um
cw_code5 code5 vss 5f                         $ 50 um of Metal1 from the decoder to the DAC at 0.1 fF/um
cw_code4 code4 vss 5f                         $ 50 um of Metal1 from the decoder to the DAC at 0.1 fF/um
cw_code3 code3 vss 5f                         $ 50 um of Metal1 from the decoder to the DAC at 0.1 fF/um
cw_code2 code2 vss 5f                         $ 50 um of Metal1 from the decoder to the DAC at 0.1 fF/um
cw_code1 code1 vss 5f                         $ 50 um of Metal1 from the decoder to the DAC at 0.1 fF/um
cw_code0 code0 vss 5f                         $ 50 um of Metal1 from the decoder to the DAC at 0.1 fF/um
.ends nukiva
