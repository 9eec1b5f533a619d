* bypass bench
.option reltol=1e-4 vntol=1e-9 abstol=1e-15 method=gear

vdd vdd 0 {vdd}
vrefp refp_s 0 1.0
rrefp refp_s refp 1
vrefn refn_s 0 0.7
rrefn refn_s refn 1
ven en 0 {vdd}
vb0 d0 0 0
vb1 d1 0 0
vb2 d2 0 0
vb3 d3 0 0
vb4 d4 0 0
vb5 d5 0 0
vbyp bypass 0 {vdd}
xdac refp refn en d0 d1 d2 d3 d4 d5 dacp dacn vdd 0 test_dac
* cal_switch opens in bypass and pulls the hold nodes, with their hold capacitors, to vss
vcal cal 0 {vdd}
xcal dacp dacn holdp holdn cal bypass vdd 0 cal_switch
xcsp holdp 0 cap_cmim w=21u l=21u
xcsn holdn 0 cap_cmim w=21u l=21u
xmux dacp dacn outp outn bypass off offb vdd 0 bypass_mux
* the digitizer's 200 fF sampling load on each output pin (11.5 um square of cap_cmim)
xlp outp 0 cap_cmim w=11.5u l=11.5u
xln outn 0 cap_cmim w=11.5u l=11.5u
* disabled buffer on the pins, at codes 128
xbias vbm vbx vdd 0 bias
xbuf holdp holdn outp outn vbm vbx off offb p1_0 p1_1 p1_2 p1_3 p1_4 p1_5 p1_6 p1_7 p2_0 p2_1 p2_2 p2_3 p2_4 p2_5 p2_6 p2_7 p3_0 p3_1 p3_2 p3_3 p3_4 p3_5 p3_6 p3_7 p4_0 p4_1 p4_2 p4_3 p4_4 p4_5 p4_6 p4_7 vdd 0 buffer
vp1_0 p1_0 0 0
vp1_1 p1_1 0 0
vp1_2 p1_2 0 0
vp1_3 p1_3 0 0
vp1_4 p1_4 0 0
vp1_5 p1_5 0 0
vp1_6 p1_6 0 0
vp1_7 p1_7 0 {vdd}
vp2_0 p2_0 0 0
vp2_1 p2_1 0 0
vp2_2 p2_2 0 0
vp2_3 p2_3 0 0
vp2_4 p2_4 0 0
vp2_5 p2_5 0 0
vp2_6 p2_6 0 0
vp2_7 p2_7 0 {vdd}
vp3_0 p3_0 0 0
vp3_1 p3_1 0 0
vp3_2 p3_2 0 0
vp3_3 p3_3 0 0
vp3_4 p3_4 0 0
vp3_5 p3_5 0 0
vp3_6 p3_6 0 0
vp3_7 p3_7 0 {vdd}
vp4_0 p4_0 0 0
vp4_1 p4_1 0 0
vp4_2 p4_2 0 0
vp4_3 p4_3 0 0
vp4_4 p4_4 0 0
vp4_5 p4_5 0 0
vp4_6 p4_6 0 0
vp4_7 p4_7 0 {vdd}

* one transmission gate's Ron: bypass high, input swept over the DAC range, output held 1 mV away
xr rin rinn rout routn vdd offr offbr vdd 0 bypass_mux
vrin rin 0 0.85
vrx rout rin 1m
vrinn rinn 0 0.85
vroutn routn 0 0.85
* off transmission gates with 0.3 V across, bypass low: p side DAC 1.0 V / pin 0.7 V, n side the other way round
xl l1 l2 l3 l4 0 offl offbl vdd 0 bypass_mux
vl1 l1 0 1.0
vl3 l3 0 0.7
vl2 l2 0 0.7
vl4 l4 0 1.0

* off-state capacitance seen at one output pin (TG junctions and overlap, plus the cell's 3 fF wire estimate), bypass low, pin at 1.0 V
xc cdp cdn cop con 0 offc offbc vdd 0 bypass_mux
vcdp cdp 0 0.85
vcdn cdn 0 0.85
vcop cop 0 dc 1.0 ac 1
vcon con 0 1.0

.control
set numdgt=10
set acc = $curplot
op
let t_v = v(vdd)
set opp = $curplot
setplot $acc
let vddv = {$opp}.t_v
destroy $opp
let codes = vector(5)
let codes[0] = 0
let codes[1] = 16
let codes[2] = 32
let codes[3] = 47
let codes[4] = 63
let errs = vector(5)
let k = 0
while k < 5
  let code = codes[k]
  alter vb0 dc = (code - 2*floor(code/2))*vddv
  alter vb1 dc = (floor(code/2) - 2*floor(code/4))*vddv
  alter vb2 dc = (floor(code/4) - 2*floor(code/8))*vddv
  alter vb3 dc = (floor(code/8) - 2*floor(code/16))*vddv
  alter vb4 dc = (floor(code/16) - 2*floor(code/32))*vddv
  alter vb5 dc = floor(code/32)*vddv
  op
  let t_e = (v(outp) - v(outn)) - (v(dacp) - v(dacn))
  let t_leak = max(abs(i(vl1)), abs(i(vl3)))
  let t_leak = max(t_leak, max(abs(i(vl2)), abs(i(vl4))))
  let t_bad = (v(off) lt 0.9*v(vdd)) + (v(offb) gt 0.1*v(vdd)) + (v(offl) gt 0.1*v(vdd)) + (v(offbl) lt 0.9*v(vdd))
  set opp = $curplot
  setplot $acc
  let errs[k] = {$opp}.t_e
  let off_leak_na = {$opp}.t_leak*1e9
  let off_logic_errors = {$opp}.t_bad
  destroy $opp
  let k = k + 1
end
let bypass_err_uv = maximum(abs(errs))*1e6
print bypass_err_uv off_leak_na off_logic_errors
dc vrin 0.7 1.0 0.15
let ron = abs(1e-3/i(vrx))
let bypass_ron_ohm = maximum(ron)
let ron_070 = ron[0]
let ron_085 = ron[1]
let ron_100 = ron[2]
print bypass_ron_ohm ron_070 ron_085 ron_100
ac lin 1 1meg 1meg
let pin_cap_ff = abs(imag(i(vcop)))/(2*pi*1e6)*1e15
print pin_cap_ff
.endc
.end
