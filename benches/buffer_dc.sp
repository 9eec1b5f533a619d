* buffer dc transfer, headroom, input capacitance and output pole
.param p1=128 p2=128 p3=128 p4=128

* device under test and its bias
xdut inp inn outp outn vbm vbx off offb
+ p1_0 p1_1 p1_2 p1_3 p1_4 p1_5 p1_6 p1_7
+ p2_0 p2_1 p2_2 p2_3 p2_4 p2_5 p2_6 p2_7
+ p3_0 p3_1 p3_2 p3_3 p3_4 p3_5 p3_6 p3_7
+ p4_0 p4_1 p4_2 p4_3 p4_4 p4_5 p4_6 p4_7 vddb 0 buffer
xbias vbm vbxb vdd 0 bias
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
voff off 0 0

* cross bias through a copy whose gain can be set to zero, so the tail currents come from supply differences
evbx vbx 0 vbxb 0 1
voffb offb 0 {vdd}

* replicas of M1, M2 and the fixed tail devices at the nodes of the buffer, for Vdsat alone
* Their sizes copy the schematic's. They come after the buffer and bias so that its mismatch draw does not move.
erm1d rm1d 0 outn 0 1
erm1g rm1g 0 inp 0 1
erm1s rm1s 0 xdut.s1 0 1
xrm1 rm1d rm1g rm1s 0 sg13_lv_nmos w=67u l=0.13u ng=10
erm2d rm2d 0 outp 0 1
erm2g rm2g 0 inn 0 1
erm2s rm2s 0 xdut.s2 0 1
xrm2 rm2d rm2g rm2s 0 sg13_lv_nmos w=67u l=0.13u ng=10
ert1d rt1d 0 xdut.s1 0 1
ert2d rt2d 0 xdut.s2 0 1
ertmg rtmg 0 xdut.vbmon 0 1
xrt1 rt1d rtmg 0 0 sg13_lv_nmos w=940u l=2u ng=94
xrt2 rt2d rtmg 0 0 sg13_lv_nmos w=940u l=2u ng=94
ert3d rt3d 0 xdut.s3 0 1
ert4d rt4d 0 xdut.s4 0 1
ertxg rtxg 0 xdut.vbxon 0 1
xrt3 rt3d rtxg 0 0 sg13_lv_nmos w=210u l=2u ng=140
xrt4 rt4d rtxg 0 0 sg13_lv_nmos w=210u l=2u ng=140

* next stage sampling capacitors
xclp outp 0 cap_cmim w=11.55e-6 l=11.55e-6
xcln outn 0 cap_cmim w=11.55e-6 l=11.55e-6

* differential input at 0.85 V common mode through 50 ohm, ramp in vramp, sine phase in vphase
vcm cm 0 0.85
vramp ramp 0 0 ac 1
vphase phase 0 1.5707963267949
bdiff diff 0 v = v(ramp) + 0.3*cos(v(phase))
ep sp cm diff 0 0.5
en sn cm diff 0 -0.5
rsp sp inp 50
rsn sn inn 50

* code bits from p1..p4
vp1_0 p1_0 0 {vdd*(floor(p1/1)-2*floor(p1/2))}
vp1_1 p1_1 0 {vdd*(floor(p1/2)-2*floor(p1/4))}
vp1_2 p1_2 0 {vdd*(floor(p1/4)-2*floor(p1/8))}
vp1_3 p1_3 0 {vdd*(floor(p1/8)-2*floor(p1/16))}
vp1_4 p1_4 0 {vdd*(floor(p1/16)-2*floor(p1/32))}
vp1_5 p1_5 0 {vdd*(floor(p1/32)-2*floor(p1/64))}
vp1_6 p1_6 0 {vdd*(floor(p1/64)-2*floor(p1/128))}
vp1_7 p1_7 0 {vdd*(floor(p1/128)-2*floor(p1/256))}
vp2_0 p2_0 0 {vdd*(floor(p2/1)-2*floor(p2/2))}
vp2_1 p2_1 0 {vdd*(floor(p2/2)-2*floor(p2/4))}
vp2_2 p2_2 0 {vdd*(floor(p2/4)-2*floor(p2/8))}
vp2_3 p2_3 0 {vdd*(floor(p2/8)-2*floor(p2/16))}
vp2_4 p2_4 0 {vdd*(floor(p2/16)-2*floor(p2/32))}
vp2_5 p2_5 0 {vdd*(floor(p2/32)-2*floor(p2/64))}
vp2_6 p2_6 0 {vdd*(floor(p2/64)-2*floor(p2/128))}
vp2_7 p2_7 0 {vdd*(floor(p2/128)-2*floor(p2/256))}
vp3_0 p3_0 0 {vdd*(floor(p3/1)-2*floor(p3/2))}
vp3_1 p3_1 0 {vdd*(floor(p3/2)-2*floor(p3/4))}
vp3_2 p3_2 0 {vdd*(floor(p3/4)-2*floor(p3/8))}
vp3_3 p3_3 0 {vdd*(floor(p3/8)-2*floor(p3/16))}
vp3_4 p3_4 0 {vdd*(floor(p3/16)-2*floor(p3/32))}
vp3_5 p3_5 0 {vdd*(floor(p3/32)-2*floor(p3/64))}
vp3_6 p3_6 0 {vdd*(floor(p3/64)-2*floor(p3/128))}
vp3_7 p3_7 0 {vdd*(floor(p3/128)-2*floor(p3/256))}
vp4_0 p4_0 0 {vdd*(floor(p4/1)-2*floor(p4/2))}
vp4_1 p4_1 0 {vdd*(floor(p4/2)-2*floor(p4/4))}
vp4_2 p4_2 0 {vdd*(floor(p4/4)-2*floor(p4/8))}
vp4_3 p4_3 0 {vdd*(floor(p4/8)-2*floor(p4/16))}
vp4_4 p4_4 0 {vdd*(floor(p4/16)-2*floor(p4/32))}
vp4_5 p4_5 0 {vdd*(floor(p4/32)-2*floor(p4/64))}
vp4_6 p4_6 0 {vdd*(floor(p4/64)-2*floor(p4/128))}
vp4_7 p4_7 0 {vdd*(floor(p4/128)-2*floor(p4/256))}

.control
set noaskquit
let pi2 = 2*3.14159265358979

* run the mid-code sweeps, then each lever step
* case 0 mid-code, 1 p1 and p2 +1, 2 p1 +1, 3 p3 and p4 +8, 4 p4 +8 and p3 -8
* cases 5 to 7 and 8 to 10 repeat 0, 3 and 1 with p3 and p4 near the ends of their range
* cases 11 to 14 put p1 and p2 at the ends of the gain and offset levers, ramp only
foreach case 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let code1 = 128
  let code2 = 128
  let code3 = 128
  let code4 = 128
  if $case = 1
    let code1 = 129
    let code2 = 129
  end
  if $case = 2
    let code1 = 129
  end
  if $case = 3
    let code3 = 136
    let code4 = 136
  end
  if $case = 4
    let code3 = 120
    let code4 = 136
  end
  if $case = 5
    let code3 = 16
    let code4 = 16
  end
  if $case = 6
    let code3 = 24
    let code4 = 24
  end
  if $case = 7
    let code1 = 129
    let code2 = 129
    let code3 = 16
    let code4 = 16
  end
  if $case = 8
    let code3 = 232
    let code4 = 232
  end
  if $case = 9
    let code3 = 240
    let code4 = 240
  end
  if $case = 10
    let code1 = 129
    let code2 = 129
    let code3 = 232
    let code4 = 232
  end
  if $case = 11
    let code1 = 0
    let code2 = 0
  end
  if $case = 12
    let code1 = 255
    let code2 = 255
  end
  if $case = 13
    let code1 = 255
    let code2 = 0
  end
  if $case = 14
    let code1 = 0
    let code2 = 255
  end
  alterparam p1=$&code1
  alterparam p2=$&code2
  alterparam p3=$&code3
  alterparam p4=$&code4
  reset

  * fit a line through the 64 levels of the ramp
  alter vphase dc=1.5707963267949
  dc vramp -0.3 0.30001 0.00952380952380952
  let x = v(inp)-v(inn)
  let y = v(outp)-v(outn)
  if length(y) ne 64
    echo "error: ramp has $&length(y) levels"
    quit 1
  end
  let xm = mean(x)
  let ym = mean(y)
  let slope = mean((x-xm)*(y-ym))/mean((x-xm)*(x-xm))
  let icept = ym - slope*xm
  set gain$case = "$&slope"
  let offmv = 1000*icept/slope
  set offset$case = "$&offmv"

  if $case ge 11
    destroy all
    continue
  end

  * project the static transfer of a 0.3 V cosine onto its harmonics
  alter vramp dc=0
  dc vphase 0 6.2 0.0981747704246810
  let th = v(phase)
  let y = v(outp)-v(outn)
  if length(y) ne 64
    echo "error: phase sweep has $&length(y) points"
    quit 1
  end
  let a1 = mean(y*cos(th))
  let r2 = mean(y*cos(2*th))/a1
  let r3 = mean(y*cos(3*th))/a1
  set h2_$case = "$&r2"
  set h3_$case = "$&r3"
  destroy all
end
alterparam p1=128
alterparam p2=128
alterparam p3=128
alterparam p4=128
reset

* report mid-code transfer
let gain = $gain0
let offset_mv = $offset0
let hd3_dbc = 20*log10(abs($h3_0))
let hd2_dbc = 20*log10(abs($h2_0))
let h3_ppm = 1e6*$h3_0
let h2_ppm = 1e6*$h2_0
print gain offset_mv hd3_dbc hd2_dbc h3_ppm h2_ppm

* report lever sensitivities, per LSB of each code
let dgain_lsb_pct = 100*($gain1 - $gain0)/$gain0
let doffset_lsb_mv = $offset2 - $offset0
let dh3_sum_lsb_ppm = 1e6*($h3_3 - $h3_0)/16
let dh2_sum_lsb_ppm = 1e6*($h2_3 - $h2_0)/16
let dgain_sum_lsb_pct = 100*($gain3 - $gain0)/$gain0/16
let dh3_diff_lsb_ppm = 1e6*($h3_4 - $h3_0)/16
let dh2_diff_lsb_ppm = 1e6*($h2_4 - $h2_0)/16
let doffset_diff_lsb_mv = ($offset4 - $offset0)/16
let hd3_sum8_dbc = 20*log10(abs($h3_3))
let hd2_diff16_dbc = 20*log10(abs($h2_4))
print dgain_lsb_pct doffset_lsb_mv dh3_sum_lsb_ppm dh2_sum_lsb_ppm dgain_sum_lsb_pct
print dh3_diff_lsb_ppm dh2_diff_lsb_ppm doffset_diff_lsb_mv hd3_sum8_dbc hd2_diff16_dbc

* report the odd lever at constant gain, mid-code and near both ends of p3 + p4
* The gain lever steps p1 and p2 together, the odd lever p3 + p4 by one, as in the figures above.
let dh3_lsb_ppm = 1e6*($h3_1 - $h3_0)
let odd_gain_ratio = dgain_sum_lsb_pct/dgain_lsb_pct
let odd_lever_ppm = dh3_sum_lsb_ppm - dh3_lsb_ppm*odd_gain_ratio
let dgain_low = ($gain6 - $gain5)/$gain5/16
let dh3_low = 1e6*($h3_6 - $h3_5)/16
let odd_lever_low_ppm = dh3_low - 1e6*($h3_7 - $h3_5)*dgain_low/(($gain7 - $gain5)/$gain5)
let dgain_high = ($gain9 - $gain8)/$gain8/16
let dh3_high = 1e6*($h3_9 - $h3_8)/16
let odd_lever_high_ppm = dh3_high - 1e6*($h3_10 - $h3_8)*dgain_high/(($gain10 - $gain8)/$gain8)
let h3_low_ppm = 1e6*$h3_5
let h3_high_ppm = 1e6*$h3_8
print dh3_lsb_ppm odd_gain_ratio odd_lever_ppm odd_lever_low_ppm odd_lever_high_ppm h3_low_ppm h3_high_ppm

* report the reach of the gain and offset levers from codes 128, and the share of it that the untrimmed error needs
let gain_err_pct = 100*($gain0 - 1)
let gain_reach_down_pct = 100*($gain11 - $gain0)
let gain_reach_up_pct = 100*($gain12 - $gain0)
let gain_lever_use = max((1 - $gain0)/($gain11 - $gain0), (1 - $gain0)/($gain12 - $gain0))
let offset_reach_a_mv = $offset13 - $offset0
let offset_reach_b_mv = $offset14 - $offset0
let offset_lever_use = max(-$offset0/offset_reach_a_mv, -$offset0/offset_reach_b_mv)
print gain_err_pct gain_reach_down_pct gain_reach_up_pct gain_lever_use offset_reach_a_mv offset_reach_b_mv offset_lever_use

* check headroom at both input extremes, Vds from the labelled nets and Vdsat from the replicas
let margin_m1 = 10
let margin_m2 = 10
let margin_tail = 10
foreach vin -0.3 0.3
  alter vramp dc=$vin
  op
  let m1 = v(outn) - v(xdut.s1) - @n.xrm1.nsg13_lv_nmos[vdss]
  let m2 = v(outp) - v(xdut.s2) - @n.xrm2.nsg13_lv_nmos[vdss]
  let t1 = v(xdut.s1) - @n.xrt1.nsg13_lv_nmos[vdss]
  let t2 = v(xdut.s2) - @n.xrt2.nsg13_lv_nmos[vdss]
  let t3 = v(xdut.s3) - @n.xrt3.nsg13_lv_nmos[vdss]
  let t4 = v(xdut.s4) - @n.xrt4.nsg13_lv_nmos[vdss]
  let margin_m1 = min(margin_m1, m1)
  let margin_m2 = min(margin_m2, m2)
  let margin_tail = min(margin_tail, min(min(t1, t2), min(t3, t4)))
  echo "at vin $vin: m1 $&m1 m2 $&m2 tails $&t1 $&t2 $&t3 $&t4"
  destroy all
end
let margin_mv = 1000*min(min(margin_m1, margin_m2), margin_tail)
let margin_m1_mv = 1000*margin_m1
let margin_m2_mv = 1000*margin_m2
let margin_tail_mv = 1000*margin_tail
print margin_mv margin_m1_mv margin_m2_mv margin_tail_mv

* report supply current and output common mode at zero input
alter vramp dc=0
op
let idd_ma = -1000*(i(vdd) + i(vddb))
let ibuffer = -i(vddb)
set ibuffer = "$&ibuffer"
let vcm_out = (v(outp)+v(outn))/2
let vbm = v(vbm)
let vbx = v(vbx)
print idd_ma vcm_out vbm vbx
destroy all

* take the tail currents from the buffer's supply, with and without the cross tails
* Every tail current returns through the loads, so the buffer draws twice the main and cross tails.
alter evbx gain=0
op
let imain = -i(vddb)
set imain = "$&imain"
destroy all
alter evbx gain=1
let itail_ma = 1000*$imain/2
let icross_ma = 1000*($ibuffer - $imain)/2
print itail_ma icross_ma

* take input capacitance and output pole from a differential ac run
ac dec 20 1e6 100e9
let iin = (v(sp)-v(inp))/50
let cin_im = imag(iin/v(inp))
meas ac cin_f find cin_im at=100e6
let cin_ff = 1e15*cin_f/(pi2*100e6)
let hmag = mag(v(outp)-v(outn))
meas ac h0 find hmag at=1e6
let h3db = h0/sqrt(2)
meas ac f3db when hmag=h3db fall=1
let tau_ps = 1e12/(pi2*f3db)
print cin_ff tau_ps
.endc
.end
