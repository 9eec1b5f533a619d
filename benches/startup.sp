* bias start-up from a discharged supply ramp
.param tramp=1u

* bias and the buffer it feeds, codes 128, buffer on
xbias vbm vbx vdd 0 bias
xdut inp inn outp outn vbm vbx 0 vdd
+ 0 0 0 0 0 0 0 vdd
+ 0 0 0 0 0 0 0 vdd
+ 0 0 0 0 0 0 0 vdd
+ 0 0 0 0 0 0 0 vdd vdd 0 buffer
xclp outp 0 cap_cmim w=11.55e-6 l=11.55e-6
xcln outn 0 cap_cmim w=11.55e-6 l=11.55e-6

* supply ramp from zero, inputs at common mode through 50 ohm
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vcm cm 0 0.85
rinp cm inp 50
rinn cm inn 50

* every bias node starts discharged
.ic v(vbm)=0 v(vbx)=0 v(xbias.pg)=0 v(xbias.vn)=0 v(xbias.sb)=0 v(xbias.st)=0

.control
set noaskquit
save v(vbm) v(vdd)

* run the fast ramp, then the slow one
foreach ramp 1e-6 1e-3
  alterparam tramp=$ramp
  reset
  let tr = $ramp
  let tstop = tr + 20e-6
  let tmax = tr/200
  if tmax gt 0.1e-6
    let tmax = 0.1e-6
  end
  tran $&tmax $&tstop 0 $&tmax uic

  * find the last time vbm is outside 1% of its final value
  let vf = v(vbm)[length(v(vbm))-1]
  if vf lt 0.15
    echo "error: vbm ends at $&vf V, the bias did not start"
    quit 1
  end
  let outside = abs(v(vbm)-vf) gt 0.01*vf
  let tlast = vecmax(time*outside)
  if tlast le 0
    echo "error: vbm never left its final band, the ramp did not run"
    quit 1
  end

  * count from the ramp's end, zero when vbm is already inside the band there
  let settle = (tlast - tr)*1e6
  if settle lt 0
    let settle = 0
  end
  let tin = tlast*1e6
  set settle$ramp = "$&settle"
  set tin$ramp = "$&tin"
  set vfinal$ramp = "$&vf"
  destroy all
end

let settle_fast_us = $settle1e-6
let settle_slow_us = $settle1e-3
let settle_us = settle_fast_us
if settle_slow_us gt settle_us
  let settle_us = settle_slow_us
end
let inband_fast_us = $tin1e-6
let inband_slow_us = $tin1e-3
let vbm_final_fast = $vfinal1e-6
let vbm_final_slow = $vfinal1e-3
print settle_us settle_fast_us settle_slow_us inband_fast_us inband_slow_us vbm_final_fast vbm_final_slow
.endc
.end
