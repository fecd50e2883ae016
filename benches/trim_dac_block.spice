* Trim DAC linearity, range and leakage
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../spice/bias.spice
.include ../spice/trim_dac.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Stand-in diode size, 0.17 V at tt. Try w=25u for 0.15 V or w=7u l=40u for 0.28 V.
.param load_w=20u load_l=20u

vdd vdd 0 {vdd}

* Bias copy with pd held low by a buffer
vpd pd_in 0 0
rpd pd_in pd_a 1k
xbufpd pd pd_a vdd 0 sg13g2_buf_1
xbias vdd 0 pd vbp vbpc bias

* Count b up from 0, one code every 5 us from 20 us
vcode7 code7_in 0 pulse(0 {vdd} 660u 20n 20n 639.98u 1280u)
vcode6 code6_in 0 pulse(0 {vdd} 340u 20n 20n 319.98u 640u)
vcode5 code5_in 0 pulse(0 {vdd} 180u 20n 20n 159.98u 320u)
vcode4 code4_in 0 pulse(0 {vdd} 100u 20n 20n 79.98u 160u)
vcode3 code3_in 0 pulse(0 {vdd} 60u 20n 20n 39.98u 80u)
vcode2 code2_in 0 pulse(0 {vdd} 40u 20n 20n 19.98u 40u)
vcode1 code1_in 0 pulse(0 {vdd} 30u 20n 20n 9.98u 20u)
vcode0 code0_in 0 pulse(0 {vdd} 25u 20n 20n 4.98u 10u)
rcode7 code7_in code7_a 1k
rcode6 code6_in code6_a 1k
rcode5 code5_in code5_a 1k
rcode4 code4_in code4_a 1k
rcode3 code3_in code3_a 1k
rcode2 code2_in code2_a 1k
rcode1 code1_in code1_a 1k
rcode0 code0_in code0_a 1k
xbuf7 code7 code7_a vdd 0 sg13g2_buf_1
xbuf6 code6 code6_a vdd 0 sg13g2_buf_1
xbuf5 code5 code5_a vdd 0 sg13g2_buf_1
xbuf4 code4 code4_a vdd 0 sg13g2_buf_1
xbuf3 code3 code3_a vdd 0 sg13g2_buf_1
xbuf2 code2 code2_a vdd 0 sg13g2_buf_1
xbuf1 code1 code1_a vdd 0 sg13g2_buf_1
xbuf0 code0 code0_a vdd 0 sg13g2_buf_1

* DAC on its own supply, with ammeters on ld and lo
vsupply vdd vdd_dac 0
xdac vdd_dac 0 vbp pd code7 code6 code5 code4 code3 code2 code1 code0 ld_pin lo_pin bal_ld bal_lo trim_dac
vld ld_pin ld 0
vlo lo_pin lo 0

* Stand in for the A1 load pair, 0.5 uA into each diode
xldp1 ld vbp vdd vdd sg13_lv_pmos w=2u l=5u
xldp2 ld vbp vdd vdd sg13_lv_pmos w=2u l=5u
xldn ld ld 0 0 sg13_lv_nmos w={load_w} l={load_l}
xlop1 lo vbp vdd vdd sg13_lv_pmos w=2u l=5u
xlop2 lo vbp vdd vdd sg13_lv_pmos w=2u l=5u
xlon lo lo 0 0 sg13_lv_nmos w={load_w} l={load_l}

* Load the balance pair with the same diodes
xbaln bal_ld bal_ld 0 0 sg13_lv_nmos w={load_w} l={load_l}
xbalo bal_lo bal_lo 0 0 sg13_lv_nmos w={load_w} l={load_l}

* 1 fF on every node: without it the transient stopped with "timestep too small"
* at a few code edges, depending on corner and load voltage.
.option method=gear reltol=1e-4 cshunt=1e-15
.control
set num_threads=1
save i(vld) i(vlo) i(vsupply) v(ld) v(lo) v(xdac.tap0)
echo "trim_dac_block: stepping 256 codes"
tran 5u 1299u 24u 0.2u
if time[length(time) - 1] lt 1.2989e-3
  echo "trim_dac_block: the transient stopped early"
  quit 1
end

* Sample 80 % into each code, so that index b holds code b
linearize
let into_ld = i(vld)
let into_lo = i(vlo)
let supply = i(vsupply)
if length(into_ld) ne 256
  echo "trim_dac_block: expected 256 samples"
  quit 1
end
let diff = into_ld - into_lo
let total = into_ld + into_lo

* Scale from the ends, b = 1 (code -127) and b = 255 (code +127)
let lsb = (diff[255] - diff[1]) / 254
if lsb le 0
  echo "trim_dac_block: full scale is not positive"
  quit 1
end

* Take every one-code step from b = 1 to 255
let steps = diff[2,255] - diff[1,254]
let dnl = abs(steps / lsb - 1)
let dnl_max_lsb = vecmax(dnl)
let step_min_lsb = vecmin(steps) / lsb
let step_max_lsb = vecmax(steps) / lsb
print dnl_max_lsb
print step_min_lsb
print step_max_lsb

* Report the carries at the power-of-two boundaries of b
foreach boundary 2 4 8 16 32 64 96 128 160 192 224
  let below = $boundary - 1
  let carry_{$boundary}_lsb = (diff[$boundary] - diff[below]) / lsb
  print carry_{$boundary}_lsb
end

* Check range, midscale, the constant total and leakage
let fullscale_na = diff[255] * 1e9
let negative_na = diff[1] * 1e9
let lsb_na = lsb * 1e9
let midscale_lsb = diff[128] / lsb
let total_na = mean(total[1,255]) * 1e9
let total_change_pct = 100 * (vecmax(total[1,255]) - vecmin(total[1,255])) / mean(total[1,255])
let supply_ua = vecmax(supply) * 1e6
let leak_pa = abs(into_ld[0]) * 1e12
print fullscale_na negative_na lsb_na midscale_lsb total_na total_change_pct supply_ua leak_pa

* Check that the lowest tap stays above both load nodes
let margin_ld = v(xdac.tap0) - v(ld)
let margin_lo = v(xdac.tap0) - v(lo)
let headroom_mv = 1000 * vecmin(margin_ld)
if vecmin(margin_lo) lt vecmin(margin_ld)
  let headroom_mv = 1000 * vecmin(margin_lo)
end
let load_mv = 1000 * v(ld)[128]
print headroom_mv load_mv
.endc
.end
