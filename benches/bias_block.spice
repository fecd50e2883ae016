* Bias block start-up and power-down
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../spice/bias.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Ramp from 1 us to 11 us, pd high from 150 us to 250 us, stop at 400 us
.param tramp=1u tramp_end=11u tpd_rise=150u tpd_fall=250u
.csparam vdd_half={vdd/2}

* Supplies: the bias alone on vbias so its own current can be read
vbias vdd_bias 0 pwl(0 0 {tramp} 0 {tramp_end} {vdd})
vload vdd_load 0 pwl(0 0 {tramp} 0 {tramp_end} {vdd})

* Drive pd from a kit buffer
vpulse pd_in 0 pwl(0 0 {tpd_rise} 0 {tpd_rise+100n} {vdd} {tpd_fall} {vdd} {tpd_fall+100n} 0)
rpulse pd_in pd_a 1k
xbuf pd pd_a vdd_load 0 sg13g2_buf_1

xdut vdd_bias 0 pd vbp vbpc bias

* Load vbp with ten unit devices, one of them sensed
vunit unit_d 0 0.6
xunit unit_d vbp vdd_load vdd_load sg13_lv_pmos w=2u l=5u
xl1 load_d vbp vdd_load vdd_load sg13_lv_pmos w=2u l=5u
xl2 load_d vbp vdd_load vdd_load sg13_lv_pmos w=2u l=5u
xl3 load_d vbp vdd_load vdd_load sg13_lv_pmos w=2u l=5u
xl4 load_d vbp vdd_load vdd_load sg13_lv_pmos w=2u l=5u
xl5 load_d vbp vdd_load vdd_load sg13_lv_pmos w=2u l=5u
xl6 load_d vbp vdd_load vdd_load sg13_lv_pmos w=2u l=5u
xl7 load_d vbp vdd_load vdd_load sg13_lv_pmos w=2u l=5u
xl8 load_d vbp vdd_load vdd_load sg13_lv_pmos w=2u l=5u
xl9 load_d vbp vdd_load vdd_load sg13_lv_pmos w=2u l=5u
vload_d load_d 0 0.6

.option method=gear reltol=1e-4
.control
set num_threads=1
save pd vdd_load i(vunit) i(vbias)
echo "bias_block: transient to 400 us"
tran 20n 400u 0 200n
let unit = i(vunit)
let supply = -i(vbias)

* Read the settled values before pd and at the end
let unset = -1
let final_start = unset
let final_wake = unset
let supply_on = unset
let supply_pd = unset
meas tran final_start avg unit from=140u to=149u
meas tran supply_on avg supply from=140u to=149u
meas tran supply_pd avg supply from=230u to=249u
meas tran final_wake avg unit from=390u to=399u
if final_start le 0 or final_wake le 0 or supply_on le 0 or supply_pd eq unset
  echo "bias_block: a settled value is missing"
  quit 1
end

* Find the last exit from the 2 % band after each event
let error_start = abs(unit / final_start - 1)
let error_wake = abs(unit / final_wake - 1)
let t_start = unset
let t_wake = unset
let t_pd_fall = unset
meas tran t_pd_fall when v(pd)=$&vdd_half fall=1 from=250u
* Search from the start of the ramp, so that a crossing always exists, and count one
* before the end of the ramp as zero
meas tran t_start when error_start=0.02 fall=last from=1u to=150u
meas tran t_wake when error_wake=0.02 fall=last from=250u to=400u
if t_pd_fall eq unset or t_start eq unset or t_wake eq unset
  echo "bias_block: a settling time is missing"
  quit 1
end

let unit_na = final_start * 1e9
let supply_ua = supply_on * 1e6
let pd_na = supply_pd * 1e9
let start_us = (t_start - 11u) * 1e6
if start_us lt 0
  let start_us = 0
end
let wake_us = (t_wake - t_pd_fall) * 1e6
print unit_na supply_ua pd_na start_us wake_us
.endc
.end
