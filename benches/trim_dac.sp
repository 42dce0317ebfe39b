trim dac transfer, bias and noise

* Run from a folder that holds .spiceinit and corner.spice (make trim_dac).
.include corner.spice

.include ../cells/bias_mirror.spice
.include ../cells/trim_dac.spice

* SUPPLY AND BIAS CURRENT
vsupply vdd 0 {vdd}
ibench vdd ibias dc 20u
* The 1 Mohm is the source's own resistance, across it as in the front-end benches.
rbench vdd ibias 1meg

* ENABLE
venable enable_source 0 dc {vdd} pulse(0 {vdd} 100n 0.5n 0.5n 10u 20u)
renable enable_source en 50

* CODE
* The code pins follow vselect, so one dc sweep steps every code.
vselect select 0 0
bcode0 code0 0 v = {vdd} * (floor((v(select) + 0.5) / 1) - 2 * floor((v(select) + 0.5) / 2))
bcode1 code1 0 v = {vdd} * (floor((v(select) + 0.5) / 2) - 2 * floor((v(select) + 0.5) / 4))
bcode2 code2 0 v = {vdd} * (floor((v(select) + 0.5) / 4) - 2 * floor((v(select) + 0.5) / 8))
bcode3 code3 0 v = {vdd} * (floor((v(select) + 0.5) / 8) - 2 * floor((v(select) + 0.5) / 16))
bcode4 code4 0 v = {vdd} * (floor((v(select) + 0.5) / 16) - 2 * floor((v(select) + 0.5) / 32))
bcode5 code5 0 v = {vdd} * (floor((v(select) + 0.5) / 32) - 2 * floor((v(select) + 0.5) / 64))

* DEVICES UNDER TEST
xbias ibias en nbias pbias dbias vdd 0 bias_mirror
xdac out code0 code1 code2 code3 code4 code5 en pbias dbias vdd 0 trim_dac

* OUTPUT HELD AT THE TIA INPUT LEVEL
* i(vsense) is the current that the DAC delivers into out, and hsense copies it to a voltage for .noise.
vhold hold 0 dc 0.6 ac 1
vsense out hold 0
hsense sense 0 vsense 1

.control
set num_threads=1
let supply = @vsupply[dc]
set supply_level = $&supply

* TRANSFER OVER EVERY CODE
dc vselect 0 63 1
let iout = i(vsense)
let step = iout[0,62] - iout[1,63]
let fullscale = iout[0] - iout[63]
let lsb = fullscale / 63
let dnl = step / lsb - 1
let inl = (iout[0] - iout) / lsb - vector(64)
let dnl_worst = vecmax(abs(dnl))
let inl_worst = vecmax(abs(inl))
let iout0 = iout[0] * 1e6
let iout1 = iout[1] * 1e6
let iout31 = iout[31] * 1e6
let iout32 = iout[32] * 1e6
let iout63 = iout[63] * 1e6
let bit0 = (iout[0] - iout[1]) * 1e9
let bit1 = (iout[0] - iout[2]) * 1e9
let bit2 = (iout[0] - iout[4]) * 1e9
let bit3 = (iout[0] - iout[8]) * 1e9
let bit4 = (iout[0] - iout[16]) * 1e9
let bit5 = (iout[0] - iout[32]) * 1e9
let fullscale_ua = fullscale * 1e6
let lsb_na = lsb * 1e9
let midcode_dnl = dnl[31]
set fullscale_value = $&fullscale
set lsb_value = $&lsb
echo "iout_code0_ua = $&iout0"
echo "iout_code1_ua = $&iout1"
echo "iout_code31_ua = $&iout31"
echo "iout_code32_ua = $&iout32"
echo "iout_code63_ua = $&iout63"
echo "bit0_na = $&bit0"
echo "bit1_na = $&bit1"
echo "bit2_na = $&bit2"
echo "bit3_na = $&bit3"
echo "bit4_na = $&bit4"
echo "bit5_na = $&bit5"
echo "source_ua = $&iout0"
echo "fullscale_ua = $&fullscale_ua"
echo "lsb_na = $&lsb_na"
echo "dnl_midcode_lsb = $&midcode_dnl"
echo "dnl_worst_lsb = $&dnl_worst"
echo "inl_worst_lsb = $&inl_worst"

* OUTPUT RANGE AND SATURATION
* Units share gate and tail within a bit, so the first unit of each bit stands for all of them.
set margin_value = 1
set switch_value = 1
foreach level 0.55 0.65
  alter vhold dc = $level
  foreach code 0 63
    alter vselect dc = $code
    op
    if $code = 0
      let source_edge = i(vsense) * 1e6
      set source_edge_value = $&source_edge
    else
      let full_edge = i(vsense) * 1e6
      set full_edge_value = $&full_edge
    end
    foreach device xbias.xmn_diode xbias.xmn_pbias xdac.xdiode0.xmn_unit xdac.xunit0_0.xmn_unit xdac.xunit1_0.xmn_unit xdac.xunit2_0.xmn_unit xdac.xunit3_0.xmn_unit xdac.xunit4_0.xmn_unit xdac.xunit5_0.xmn_unit xdac.xmn_replica xdac.xmn_level
      let device_margin = abs(@n.{$device}.nsg13_lv_nmos[vds]) - abs(@n.{$device}.nsg13_lv_nmos[vdss])
      if device_margin < $margin_value
        set margin_value = $&device_margin
        set worst = $device
      end
    end
    if $code = 63
      foreach device xdac.xsw_out0 xdac.xsw_out1 xdac.xsw_out2 xdac.xsw_out3 xdac.xsw_out4 xdac.xsw_out5
        let device_margin = abs(@n.{$device}.nsg13_lv_nmos[vds]) - abs(@n.{$device}.nsg13_lv_nmos[vdss])
        if device_margin < $switch_value
          set switch_value = $&device_margin
        end
      end
    end
    foreach device xbias.xmp_diode xbias.xmp_dbias xdac.xmp_source
      let device_margin = abs(@n.{$device}.nsg13_lv_pmos[vds]) - abs(@n.{$device}.nsg13_lv_pmos[vdss])
      if device_margin < $margin_value
        set margin_value = $&device_margin
        set worst = $device
      end
    end
  end
  echo "source_at_{$level}_ua = $source_edge_value"
  echo "iout_code63_at_{$level}_ua = $full_edge_value"
end
let margin_mv = $margin_value * 1e3
echo "margin_mv = $&margin_mv"
echo "margin_device = $worst"
let switch_mv = $switch_value * 1e3
echo "switch_margin_mv = $&switch_mv"

* BIAS, ENABLED
alter vhold dc = 0.6
alter vselect dc = 32
op
let idd = -i(vsupply) * 1e6
let nbias_on = v(nbias)
let pbias_on = v(pbias)
let dbias_on = v(dbias)
let branch_pbias = @n.xbias.xmn_pbias.nsg13_lv_nmos[ids] * 1e6
let branch_dbias = @n.xbias.xmp_dbias.nsg13_lv_pmos[ids] * 1e6
let diode = @n.xbias.xmn_diode.nsg13_lv_nmos[ids] * 1e6
echo "idd_code32_ua = $&idd"
echo "diode_ua = $&diode"
echo "branch_pbias_ua = $&branch_pbias"
echo "branch_dbias_ua = $&branch_dbias"
echo "nbias_on = $&nbias_on"
echo "pbias_on = $&pbias_on"
echo "dbias_on = $&dbias_on"

* CAPACITANCE AT OUT
foreach code 0 32 63
  alter vselect dc = $code
  ac lin 1 10meg 10meg
  let cout_ff = -imag(i(vsense)) / (2 * pi * 10e6) * 1e15
  echo "cout_code{$code}_ff = $&cout_ff"
end

* NOISE AT OUT
* After each noise run the current plot holds the totals and the previous one the spectrum.
foreach code 32 63
  alter vselect dc = $code
  noise v(sense) vhold lin 238 1meg 120meg
  let noise_rms_na = onoise_total * 1e9
  set noise_rms_value = $&noise_rms_na
  setplot previous
  let density = onoise_spectrum * 1e12
  let density_1mhz = density[0]
  let density_10mhz = density[18]
  let density_100mhz = density[198]
  echo "noise_rms_code{$code}_na = $noise_rms_value"
  echo "noise_1mhz_code{$code}_pa = $&density_1mhz"
  echo "noise_10mhz_code{$code}_pa = $&density_10mhz"
  echo "noise_100mhz_code{$code}_pa = $&density_100mhz"
end

* BIAS, DISABLED
alter venable dc = 0
op
let idd = -i(vsupply) * 1e6
let iout_off = i(vsense) * 1e9
let nbias_off = v(nbias)
let pbias_off = v(pbias)
let dbias_off = v(dbias)
echo "idd_off_ua = $&idd"
echo "iout_off_na = $&iout_off"
echo "nbias_off = $&nbias_off"
echo "pbias_off = $&pbias_off"
echo "dbias_off = $&dbias_off"

* TRACKING OF THE BIAS CURRENT
alter venable dc = $supply_level
alter ibench dc = 22u
dc vselect 0 63 63
let tracking = (i(vsense)[0] - i(vsense)[1]) / $fullscale_value
echo "fullscale_ratio_at_22ua = $&tracking"

* SETTLING FROM ENABLE
* The band is half an LSB. The first evaluation that the search uses starts 325 to 375 ns after enable.
alter ibench dc = 20u
alter vselect dc = 32
alter @venable[pulse] = [ 0 $supply_level 100n 0.5n 0.5n 10u 20u ]
tran 1n 1.6u
let settle_error = abs(i(vsense) - i(vsense)[length(i(vsense)) - 1])
let settle_band = $lsb_value / 2
meas tran settle_end when settle_error = $&settle_band cross = last
let settle_ns = (settle_end - 100e-9) * 1e9
echo "settle_from_enable_ns = $&settle_ns"
.endc
.end
