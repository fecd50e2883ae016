* Trim DAC linearity, range and leakage
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../spice/bias.spice
.include ../spice/trim_dac.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}

* Bias copy with pd held low by a buffer
vpd pd_in 0 0
rpd pd_in pd_a 1k
xbufpd pd pd_a vdd 0 sg13g2_buf_1
xbias vdd 0 pd vbp vbpc bias

* Count the magnitude down from 127 to 0, one code every 5 us from 20 us
* Before 20 us the code is -127, so that lo can be read first.
vsign sign_in 0 pwl(0 {vdd} 19.98u {vdd} 20u 0)
rsign sign_in sign_a 1k
xbufsign sign sign_a vdd 0 sg13g2_buf_1
vmag6 mag6_in 0 pulse({vdd} 0 340u 20n 20n 319.98u 640u)
vmag5 mag5_in 0 pulse({vdd} 0 180u 20n 20n 159.98u 320u)
vmag4 mag4_in 0 pulse({vdd} 0 100u 20n 20n 79.98u 160u)
vmag3 mag3_in 0 pulse({vdd} 0 60u 20n 20n 39.98u 80u)
vmag2 mag2_in 0 pulse({vdd} 0 40u 20n 20n 19.98u 40u)
vmag1 mag1_in 0 pulse({vdd} 0 30u 20n 20n 9.98u 20u)
vmag0 mag0_in 0 pulse({vdd} 0 25u 20n 20n 4.98u 10u)
rmag6 mag6_in mag6_a 1k
rmag5 mag5_in mag5_a 1k
rmag4 mag4_in mag4_a 1k
rmag3 mag3_in mag3_a 1k
rmag2 mag2_in mag2_a 1k
rmag1 mag1_in mag1_a 1k
rmag0 mag0_in mag0_a 1k
xbuf6 mag6 mag6_a vdd 0 sg13g2_buf_1
xbuf5 mag5 mag5_a vdd 0 sg13g2_buf_1
xbuf4 mag4 mag4_a vdd 0 sg13g2_buf_1
xbuf3 mag3 mag3_a vdd 0 sg13g2_buf_1
xbuf2 mag2 mag2_a vdd 0 sg13g2_buf_1
xbuf1 mag1 mag1_a vdd 0 sg13g2_buf_1
xbuf0 mag0 mag0_a vdd 0 sg13g2_buf_1

* DAC on its own supply, with ammeters on ld and lo
vsupply vdd vdd_dac 0
xdac vdd_dac 0 vbp pd sign mag6 mag5 mag4 mag3 mag2 mag1 mag0 ld_pin lo_pin trim_dac
vld ld_pin ld 0
vlo lo_pin lo 0

* Stand in for the A1 load pair, 0.5 uA into each diode
xldp1 ld vbp vdd vdd sg13_lv_pmos w=2u l=5u
xldp2 ld vbp vdd vdd sg13_lv_pmos w=2u l=5u
xldn ld ld 0 0 sg13_lv_nmos w=10u l=40u
xlop1 lo vbp vdd vdd sg13_lv_pmos w=2u l=5u
xlop2 lo vbp vdd vdd sg13_lv_pmos w=2u l=5u
xlon lo lo 0 0 sg13_lv_nmos w=10u l=40u

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vld) i(vlo) i(vsupply)
echo "trim_dac_block: stepping 128 codes"
tran 5u 659u 19u 0.2u

* Sample 80 % into each code: index 0 is -127, index m is +(128 - m)
linearize
let into_ld = i(vld)
let into_lo = i(vlo)
let supply = i(vsupply)
if length(into_ld) ne 129
  echo "trim_dac_block: expected 129 samples"
  quit 1
end

let zero_ld = into_ld[128]
let zero_lo = into_lo[128]
let fullscale = into_ld[1] - zero_ld
let negative = into_lo[0] - zero_lo
let lsb = fullscale / 127
if lsb le 0
  echo "trim_dac_block: full scale is not positive"
  quit 1
end

* Take every one-code step, from code 0 up to 127
let steps = into_ld[1,127] - into_ld[2,128]
let dnl = abs(steps / lsb - 1)
let step_min_lsb = vecmin(steps) / lsb
let step_max_lsb = vecmax(steps) / lsb

let fullscale_na = fullscale * 1e9
let negative_na = negative * 1e9
let lsb_na = lsb * 1e9
let dnl_max_lsb = vecmax(dnl)
let supply_ua = vecmax(supply) * 1e6
let leak_pa = abs(zero_ld) * 1e12
if abs(zero_lo) gt abs(zero_ld)
  let leak_pa = abs(zero_lo) * 1e12
end
print step_min_lsb step_max_lsb
print fullscale_na negative_na lsb_na dnl_max_lsb supply_ua leak_pa
.endc
.end
