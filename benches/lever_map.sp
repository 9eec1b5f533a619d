* buffer lever map
.param p1=128 p2=128 p3=128 p4=128

* device under test and its bias
xdut inp inn outp outn vbm vbx off offb
+ p1_0 p1_1 p1_2 p1_3 p1_4 p1_5 p1_6 p1_7
+ p2_0 p2_1 p2_2 p2_3 p2_4 p2_5 p2_6 p2_7
+ p3_0 p3_1 p3_2 p3_3 p3_4 p3_5 p3_6 p3_7
+ p4_0 p4_1 p4_2 p4_3 p4_4 p4_5 p4_6 p4_7 vdd 0 buffer
xbias vbm vbx vdd 0 bias
vdd vdd 0 {vdd}
voff off 0 0
voffb offb 0 {vdd}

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
set acc = $curplot

* codes of each sweep: odd grid at two gain codes, even grid at two offset codes, then the gain and offset levers
compose c1 values 128 128 128 128 128 144 144 144 144 144 128 128 128 128 144 144 144 144 144 0 64 192 255 1 64 192 255
compose c2 values 128 128 128 128 128 144 144 144 144 144 128 128 128 128 112 112 112 112 112 0 64 192 255 255 192 64 1
compose c3 values 0 64 128 192 255 0 64 128 192 255 255 192 64 1 255 192 128 64 1 128 128 128 128 128 128 128 128
compose c4 values 0 64 128 192 255 0 64 128 192 255 0 64 192 255 0 64 128 192 255 128 128 128 128 128 128 128 128
let count = length(c1)
let gain = vector(count)
let offset = vector(count)
let h2 = vector(count)
let h3 = vector(count)

* run one ramp and one cosine sweep per code set
let k = 0
while k < count
  let code1 = c1[k]
  let code2 = c2[k]
  let code3 = c3[k]
  let code4 = c4[k]
  alterparam p1=$&code1
  alterparam p2=$&code2
  alterparam p3=$&code3
  alterparam p4=$&code4
  reset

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
  let offmv = 1000*(ym - slope*xm)/slope
  set opp = $curplot
  setplot $acc
  let gain[k] = {$opp}.slope
  let offset[k] = {$opp}.offmv
  destroy $opp

  alter vramp dc=0
  dc vphase 0 6.2 0.0981747704246810
  let th = v(phase)
  let y = v(outp)-v(outn)
  if length(y) ne 64
    echo "error: phase sweep has $&length(y) points"
    quit 1
  end
  let a1 = mean(y*cos(th))
  let r2 = 1e6*mean(y*cos(2*th))/a1
  let r3 = 1e6*mean(y*cos(3*th))/a1
  set opp = $curplot
  setplot $acc
  let h2[k] = {$opp}.r2
  let h3[k] = {$opp}.r3
  destroy $opp
  alter vramp dc=0
  let k = k + 1
end

* lever polarities as in kenthal/levers.py: gain, offset, odd, even
let polarity = vector(4)
let polarity[0] = 1
let polarity[1] = 1
let polarity[2] = -1
let polarity[3] = -1

* gain lever, per LSB of p1 + p2, sweeps 19 to 22 around the base sweep 2
compose ig values 19 20 2 21 22
compose ag values 0 64 128 192 255
let sg = vector(4)
let j = 0
while j < 4
  let sg[j] = 100*(gain[ig[j+1]] - gain[ig[j]])/(2*(ag[j+1] - ag[j]))
  let j = j + 1
end
let gain_lever_min_pct = polarity[0]*minimum(polarity[0]*sg)
let gain_lever_use = max((1 - gain[2])/(gain[19] - gain[2]), (1 - gain[2])/(gain[22] - gain[2]))

* offset lever, per LSB of p1 - p2, sweeps 23 to 26
compose io values 23 24 2 25 26
compose ao values 1 64 128 192 255
let so = vector(4)
let j = 0
while j < 4
  let so[j] = (offset[io[j+1]] - offset[io[j]])/(2*(ao[j+1] - ao[j]))
  let j = j + 1
end
let offset_lever_min_mv = polarity[1]*minimum(polarity[1]*so)
let offset_lever_use = max(-offset[2]/(offset[23] - offset[2]), -offset[2]/(offset[26] - offset[2]))

* odd lever at constant gain, per LSB of p3 + p4: each step less what p1 + p2 would add to h3 to hold the gain
compose ab values 0 64 128 192 255
let sodd = vector(4)
let reach_odd_down = 0
let reach_odd_up = 0
let j = 0
while j < 4
  let dgain_lever = (gain[j+5] - gain[j] + gain[j+6] - gain[j+1])/2
  let dh3_lever = (h3[j+5] - h3[j] + h3[j+6] - h3[j+1])/2
  let step = h3[j+1] - h3[j] - dh3_lever*(gain[j+1] - gain[j])/dgain_lever
  let sodd[j] = step/(2*(ab[j+1] - ab[j]))
  if j lt 2
    let reach_odd_down = reach_odd_down - step
  else
    let reach_odd_up = reach_odd_up + step
  end
  let j = j + 1
end
let odd_lever_weakest = minimum(polarity[2]*sodd)
let odd_lever_min_ppm = polarity[2]*odd_lever_weakest
let odd_lever_max_ppm = polarity[2]*maximum(polarity[2]*sodd)
let odd_lever_use = max(-h3[2]/reach_odd_down, -h3[2]/reach_odd_up)

* even lever at constant offset, per LSB of p4 - p3, sweeps 10 to 18 with 2 as the centre
compose ie values 10 11 2 12 13
compose je values 14 15 16 17 18
compose ae values 0 64 128 192 255
let seven = vector(4)
let reach_even_down = 0
let reach_even_up = 0
let j = 0
while j < 4
  let doff_lever = (offset[je[j]] - offset[ie[j]] + offset[je[j+1]] - offset[ie[j+1]])/2
  let dh2_lever = (h2[je[j]] - h2[ie[j]] + h2[je[j+1]] - h2[ie[j+1]])/2
  let step = h2[ie[j+1]] - h2[ie[j]] - dh2_lever*(offset[ie[j+1]] - offset[ie[j]])/doff_lever
  let seven[j] = step/(2*(ae[j+1] - ae[j]))
  if j lt 2
    let reach_even_down = reach_even_down - step
  else
    let reach_even_up = reach_even_up + step
  end
  let j = j + 1
end
let even_lever_weakest = minimum(polarity[3]*seven)
let even_lever_min_ppm = polarity[3]*even_lever_weakest
let even_lever_max_ppm = polarity[3]*maximum(polarity[3]*seven)
let even_lever_use = max(-h2[2]/reach_even_down, -h2[2]/reach_even_up)

* report each lever's weakest sensitivity with its sign, and the share of its reach that the untrimmed error needs
* The weakest figures are taken along the polarity, so a lever that reverses anywhere reads negative.
let h3_ppm = h3[2]
let h2_ppm = h2[2]
print sg so sodd seven
print gain_lever_min_pct gain_lever_use offset_lever_min_mv offset_lever_use
print odd_lever_weakest odd_lever_min_ppm odd_lever_max_ppm odd_lever_use h3_ppm reach_odd_down reach_odd_up
print even_lever_weakest even_lever_min_ppm even_lever_max_ppm even_lever_use h2_ppm reach_even_down reach_even_up
.endc
.end
