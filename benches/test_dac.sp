* test_dac bench
.option reltol=1e-4 vntol=1e-9 abstol=1e-15 method=gear

vdd vdd 0 {vdd}
* references through a 1 Ohm bench resistance each; the ideal levels are taken at the pins refp and refn
vrefp refp_s 0 1.0
rrefp refp_s refp 1
vrefn refn_s 0 0.7
rrefn refn_s refn 1
ven en 0 {vdd}
* code bits: the DC value serves the operating points (altered in the loop); the pulse steps code 15 -> 16 (quarter scale, all bits move) for the transient
vb0 d0 0 dc 0 pulse({vdd} 0 100n 100p 100p 10u 20u)
vb1 d1 0 dc 0 pulse({vdd} 0 100n 100p 100p 10u 20u)
vb2 d2 0 dc 0 pulse({vdd} 0 100n 100p 100p 10u 20u)
vb3 d3 0 dc 0 pulse({vdd} 0 100n 100p 100p 10u 20u)
vb4 d4 0 dc 0 pulse(0 {vdd} 100n 100p 100p 10u 20u)
vb5 d5 0 dc 0 pulse(0 0 100n 100p 100p 10u 20u)
xdut refp refn en d0 d1 d2 d3 d4 d5 dacp dacn vdd 0 test_dac
* 0.7 pF on each output (Cs, buffer input and wiring): 21.5 um square of cap_cmim
xcp dacp 0 cap_cmim w=21.5u l=21.5u
xcn dacn 0 cap_cmim w=21.5u l=21.5u

.control
set numdgt=10
let vd = vector(64)
let vrp = vector(64)
let vrn = vector(64)
let istr = vector(64)
let vpo = vector(64)
let vno = vector(64)
set acc = $curplot
op
let t_v = v(vdd)
set opp = $curplot
setplot $acc
let vddv = {$opp}.t_v
destroy $opp
let code = 0
while code < 64
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16) - 2*floor(code/32)
  let b5 = floor(code/32)
  alter vb0 dc = b0*vddv
  alter vb1 dc = b1*vddv
  alter vb2 dc = b2*vddv
  alter vb3 dc = b3*vddv
  alter vb4 dc = b4*vddv
  alter vb5 dc = b5*vddv
  op
  let t_vd = v(dacp) - v(dacn)
  let t_rp = v(refp)
  let t_rn = v(refn)
  let t_i = -i(vrefp)
  let t_p = v(dacp)
  let t_n = v(dacn)
  set opp = $curplot
  setplot $acc
  let vd[code] = {$opp}.t_vd
  let vrp[code] = {$opp}.t_rp
  let vrn[code] = {$opp}.t_rn
  let istr[code] = {$opp}.t_i
  let vpo[code] = {$opp}.t_p
  let vno[code] = {$opp}.t_n
  destroy $opp
  let code = code + 1
end
let span = vd[63] - vd[0]
let ideal = 2*((vrp[63] + vrp[0])/2 - (vrn[63] + vrn[0])/2)
let span_error_pct = 100*(span/ideal - 1)
let span_error_mag_pct = abs(span_error_pct)
let lsb = span/63
let idx = vector(64)
let dev = abs(vd - (vd[0] + lsb*idx))/lsb
let inl_lsb = maximum(dev)
let idac_ua = mean(istr)*1e6
let step_mv = lsb*1e3
let vfinal = vd[16]
* each output on its own: dacp must sit at tap i and dacn at tap 63-i, within 0.5 LSB of the pin-referred ideal
let tapstep = (vrp[63] - vrn[63])/63
let errp = abs(vpo - (vrn[63] + tapstep*idx))
let errn = abs(vno - (vrn[63] + tapstep*(63 - idx)))
let decode_errors = 64*mean((errp gt 0.5*tapstep) + (errn gt 0.5*tapstep))
print span_error_pct span_error_mag_pct inl_lsb idac_ua step_mv decode_errors
* DAC disabled (en low): the string current must stop
alter ven dc = 0
op
let idac_off_na = abs(i(vrefp))*1e9
print idac_off_na
alter ven dc = vddv

* settling after the one-code step 15 -> 16 at t = 100 ns, to 0.5 LSB of a 14-bit digitizer over +-0.5 V (30 uV)
tran 5n 2u
let err = abs(v(dacp) - v(dacn) - vfinal)
meas tran t_last when err=30e-6 cross=last
let settle_ns = (t_last - 100e-9)*1e9
let tail_uv = err[length(err)-1]*1e6
print settle_ns tail_uv
.endc
.end
