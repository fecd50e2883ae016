* Trim DAC linearity, range and leakage into A1's load
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../spice/bias.spice
.include ../spice/ota.spice
.include ../spice/input_stage.spice
.include ../spice/trim_dac.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}

* Bias copy with pd held low by a buffer
vpd pd_in 0 0
rpd pd_in pd_a 1k
xbufpd pd pd_a vdd 0 sg13g2_buf_1
xbias vdd 0 pd vbp vbpc bias

* Count the code down from +127 to -127, one code every 5 us
* A 7-bit down counter holds 127 until 25 us and then steps every 5 us. Its
* bits are XORed with the sign, which rises at 660 us, so the DAC sees +127 to
* +0 and then -0 to -127, and every step moves one code. The counter and the
* XOR are behavioural, and every pin is driven through 1 kOhm and a kit buffer.
vsign sign_logic 0 pwl(0 0 659.98u 0 660u {vdd})
vcount6 count6 0 pulse({vdd} 0 340u 20n 20n 319.98u 640u)
vcount5 count5 0 pulse({vdd} 0 180u 20n 20n 159.98u 320u)
vcount4 count4 0 pulse({vdd} 0 100u 20n 20n 79.98u 160u)
vcount3 count3 0 pulse({vdd} 0 60u 20n 20n 39.98u 80u)
vcount2 count2 0 pulse({vdd} 0 40u 20n 20n 19.98u 40u)
vcount1 count1 0 pulse({vdd} 0 30u 20n 20n 9.98u 20u)
vcount0 count0 0 pulse({vdd} 0 25u 20n 20n 4.98u 10u)
bmag6 mag6_logic 0 v = v(count6) + v(sign_logic) - 2 * v(count6) * v(sign_logic) / {vdd}
bmag5 mag5_logic 0 v = v(count5) + v(sign_logic) - 2 * v(count5) * v(sign_logic) / {vdd}
bmag4 mag4_logic 0 v = v(count4) + v(sign_logic) - 2 * v(count4) * v(sign_logic) / {vdd}
bmag3 mag3_logic 0 v = v(count3) + v(sign_logic) - 2 * v(count3) * v(sign_logic) / {vdd}
bmag2 mag2_logic 0 v = v(count2) + v(sign_logic) - 2 * v(count2) * v(sign_logic) / {vdd}
bmag1 mag1_logic 0 v = v(count1) + v(sign_logic) - 2 * v(count1) * v(sign_logic) / {vdd}
bmag0 mag0_logic 0 v = v(count0) + v(sign_logic) - 2 * v(count0) * v(sign_logic) / {vdd}

rsign sign_logic sign_a 1k
xbufsign sign sign_a vdd 0 sg13g2_buf_1
rmag6 mag6_logic mag6_a 1k
xbuf6 mag6 mag6_a vdd 0 sg13g2_buf_1
rmag5 mag5_logic mag5_a 1k
xbuf5 mag5 mag5_a vdd 0 sg13g2_buf_1
rmag4 mag4_logic mag4_a 1k
xbuf4 mag4 mag4_a vdd 0 sg13g2_buf_1
rmag3 mag3_logic mag3_a 1k
xbuf3 mag3 mag3_a vdd 0 sg13g2_buf_1
rmag2 mag2_logic mag2_a 1k
xbuf2 mag2 mag2_a vdd 0 sg13g2_buf_1
rmag1 mag1_logic mag1_a 1k
xbuf1 mag1 mag1_a vdd 0 sg13g2_buf_1
rmag0 mag0_logic mag0_a 1k
xbuf0 mag0 mag0_a vdd 0 sg13g2_buf_1

* DAC on its own supply, with ammeters on ld and lo
vsupply vdd vdd_dac 0
xdac vdd_dac 0 vbp pd sign mag6 mag5 mag4 mag3 mag2 mag1 mag0 ld_pin lo_pin trim_dac
vld ld_pin ld 0
vlo lo_pin lo 0

* A1 and A2 with their gain network at the bridge's common mode
* Their loops hold A1 where the nulled macro holds it, so the pair takes up
* the injected current as it does there, and ld, lo and the DAC's lines sit
* where they sit in the macro.
vcm cm 0 0.3
rinp cm inp 2.5k
rinn cm inn 2.5k
xa1 vdd 0 inp fb1 o1 vbp vbpc ld lo ota
xa2 vdd 0 inn fb2 o2 vbp vbpc ld2 lo2 ota
xnetwork 0 o1 fb1 fb2 o2 input_network

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vld) i(vlo) i(vsupply) ld lo o1 xdac.active xdac.dump
+ xdac.tap0 xdac.tap1 xdac.tap2 xdac.tap3 xdac.tap4 xdac.tap5 xdac.tap6
+ @n.xdac.xterm.nsg13_lv_pmos[vds] @n.xdac.xterm.nsg13_lv_pmos[vdss]
foreach leg xleg0a xleg0d xleg1a xleg1d xleg2a xleg2d xleg3a xleg3d xleg4a xleg4d xleg5a xleg5d xleg6a xleg6d
  save @n.xdac.{$leg}.nsg13_lv_pmos[vds] @n.xdac.{$leg}.nsg13_lv_pmos[vdss]
end
echo "trim_dac_block: stepping 256 codes"
tran 5u 1299u 24u 0.2u

* Sample 80 % into each code
* Index m is +(127 - m) for m up to 127, and -(m - 128) from 128 on.
linearize
let into_ld = i(vld)
let into_lo = i(vlo)
let supply = i(vsupply)
if length(into_ld) ne 256
  echo "trim_dac_block: expected 256 samples"
  quit 1
end

* Take full scale and LSB on each side
let zero_ld = into_ld[127]
let zero_lo = into_lo[128]
let fullscale = into_ld[0] - zero_ld
let negative = into_lo[255] - zero_lo
let lsb = fullscale / 127
let lsb_negative = negative / 127
if lsb le 0 or lsb_negative le 0
  echo "trim_dac_block: full scale is not positive"
  quit 1
end

* Take every one-code step away from zero
* steps_up[j] is the step into +(127 - j), steps_down[j] the step into -(j + 1).
let steps_up = (into_ld[0,126] - into_ld[1,127]) / lsb
let steps_down = (into_lo[129,255] - into_lo[128,254]) / lsb_negative
let dnl_up = vecmax(abs(steps_up - 1))
let dnl_down = vecmax(abs(steps_down - 1))
let dnl_max_lsb = max(dnl_up, dnl_down)
let step_min_lsb = min(vecmin(steps_up), vecmin(steps_down))
let step_max_lsb = max(vecmax(steps_up), vecmax(steps_down))

* Read the carries as signed steps
let carry_32_lsb = steps_up[95]
let carry_64_lsb = steps_up[63]
let carry_minus_32_lsb = steps_down[31]
let carry_minus_64_lsb = steps_down[63]

let fullscale_na = fullscale * 1e9
let negative_na = negative * 1e9
let lsb_na = lsb * 1e9
let supply_ua = vecmax(supply) * 1e6
let leak_pa = 1e12 * max(max(abs(zero_ld), abs(into_lo[127])), max(abs(zero_lo), abs(into_ld[128])))

* Take the saturation margin of the terminating device and every conducting leg
* A leg that is off is given 1 V of margin, so that only conducting legs count.
let term_margin = @n.xdac.xterm.nsg13_lv_pmos[vds] - @n.xdac.xterm.nsg13_lv_pmos[vdss]
let magnitude = abs(vector(256) - 127.5) - 0.5
let leg_margin = 1
foreach bit 0 1 2 3 4 5 6
  let weight = 2 ^ $bit
  let bit_set = floor(magnitude / weight) - 2 * floor(magnitude / (2 * weight))
  let active_margin = @n.xdac.xleg{$bit}a.nsg13_lv_pmos[vds] - @n.xdac.xleg{$bit}a.nsg13_lv_pmos[vdss] + 1 - bit_set
  let dump_margin = @n.xdac.xleg{$bit}d.nsg13_lv_pmos[vds] - @n.xdac.xleg{$bit}d.nsg13_lv_pmos[vdss] + bit_set
  let leg_margin = min(leg_margin, min(vecmin(active_margin), vecmin(dump_margin)))
end

* Report the nodes at the codes that the macro comparison uses
foreach sample 127 63 192 0 255
  let code = magnitude[$sample]
  if $sample gt 127
    let code = -code
  end
  let node_ld = v(ld)[$sample]
  let node_lo = v(lo)[$sample]
  let node_out = v(o1)[$sample]
  let node_active = v(xdac.active)[$sample]
  let node_dump = v(xdac.dump)[$sample]
  let node_margin = term_margin[$sample]
  echo "code $&code: ld $&node_ld lo $&node_lo out $&node_out active $&node_active dump $&node_dump, xterm vds - vdss $&node_margin V"
  let tap0 = v(xdac.tap0)[$sample]
  let tap1 = v(xdac.tap1)[$sample]
  let tap2 = v(xdac.tap2)[$sample]
  let tap3 = v(xdac.tap3)[$sample]
  let tap4 = v(xdac.tap4)[$sample]
  let tap5 = v(xdac.tap5)[$sample]
  let tap6 = v(xdac.tap6)[$sample]
  echo "code $&code: taps 0 to 6 at $&tap0 $&tap1 $&tap2 $&tap3 $&tap4 $&tap5 $&tap6 V"
end
let ld_mv = 1000 * v(ld)[127]
let lo_mv = 1000 * v(lo)[127]
let dump_above_active_mv = 1000 * vecmax(v(xdac.dump) - v(xdac.active))
let term_margin_mv = 1000 * vecmin(term_margin)
let leg_margin_mv = 1000 * leg_margin

print carry_32_lsb carry_64_lsb carry_minus_32_lsb carry_minus_64_lsb
print step_min_lsb step_max_lsb
print fullscale_na negative_na lsb_na dnl_max_lsb supply_ua leak_pa
print ld_mv lo_mv dump_above_active_mv term_margin_mv leg_margin_mv
.endc
.end
