* cal_switch bench

vdd vdd 0 {vdd}
vcal cal 0 {vdd}
vbyp bypass 0 0
vdp dps 0 0.9
edn dns 0 dps 0 1
rdp dps dacp 60k
rdn dns dacn 60k
xdut dacp dacn holdp holdn cal bypass vdd 0 cal_switch
* hold capacitor Cs of the top level and the buffer's input pair
xcsp holdp 0 cap_cmim w=21u l=21u
xcsn holdn 0 cap_cmim w=21u l=21u
ihp holdp 0 1u
ihn holdn 0 1u

.control
set noaskquit
* ---- on-resistance over the DAC range
dc vdp 0.70 1.00 0.01
let ronp = (v(dacp) - v(holdp)) / 1u
let ronn = (v(dacn) - v(holdn)) / 1u
let ron_cal_ohm = vecmax(ronp)
if vecmax(ronn) > ron_cal_ohm
  let ron_cal_ohm = vecmax(ronn)
end
print ron_cal_ohm
* ---- bypass: hold nodes pulled to vss
alter vbyp dc = {vdd}
alter ihp dc = 0
alter ihn dc = 0
alter vdp dc = 1.0
op
let hold_pull_mv = 1000*abs(v(holdp))
if 1000*abs(v(holdn)) > hold_pull_mv
  let hold_pull_mv = 1000*abs(v(holdn))
end
print hold_pull_mv
* ---- off capacitance of the second copy
ac lin 1 1meg 1meg
let cin_p = abs(imag(i(vhp2)))/(2*pi*1e6)
let cin_n = abs(imag(i(vhn2)))/(2*pi*1e6)
let cin_off_ff = 1e15*cin_p
if 1e15*cin_n > cin_off_ff
  let cin_off_ff = 1e15*cin_n
end
print cin_off_ff
.endc

* ---- second copy for the off capacitance: hold node driven by an AC source
vcal2 cal2 0 0
vbyp2 byp2 0 0
xoff dacp2 dacn2 holdp2 holdn2 cal2 byp2 vdd 0 cal_switch
vd2p dacp2 0 0.85
vd2n dacn2 0 0.85
vhp2 holdp2 0 dc 0.70 ac 1
vhn2 holdn2 0 dc 1.00 ac 1
.end
