* boot_switch bench

vdd vdd 0 {vdd}
vcal cal 0 0

* edges and stress: both input extremes meet both clock edges, then a tracked 0.3 V step
* The clock starts high for the operating point, so the hold nodes sit on the inputs and not on
* leakage, and falls at t = 0. Every later edge is where a clock starting low would put it.
vclk clks 0 pulse({vdd} 0 0 30p 30p 970p 2000p)
rclk clks clk 50
xcb clk cal trk trkb vdd 0 clock_buffer
vsp srcp 0 pwl(0 0.70 4500p 0.70 4530p 1.00 6500p 1.00 6530p 0.70 8500p 0.70 8530p 0.85)
vsn srcn 0 pwl(0 1.00 4500p 1.00 4530p 0.70 6500p 0.70 6530p 1.00 8500p 1.00 8530p 0.85)
rsp srcp inp 50
rsn srcn inn 50
xsp inp outp trk trkb vdd 0 boot_switch
xsn inn outn trk trkb vdd 0 boot_switch
* hold capacitor Cs (top level owns it) and the buffer's input pair
xcsp outp 0 cap_cmim w=21u l=21u
xcsn outn 0 cap_cmim w=21u l=21u
xcip outp 0 cap_cmim w=9u l=9u
xcin outn 0 cap_cmim w=9u l=9u

* on-resistance: clock held in track, slow input ramp, 200 uA drawn from the hold node
vclkr clkrs 0 pwl(0 {vdd} 30p 0 1000p 0 1030p {vdd})
rclkr clkrs clkr 50
xcbr clkr cal trkr trkbr vdd 0 clock_buffer
vrp srcrp 0 pwl(0 0.69 3000p 0.69 19000p 1.01)
vrn srcrn 0 pwl(0 0.69 3000p 0.69 19000p 1.01)
rrp srcrp inrp 50
rrn srcrn inrn 50
xrp inrp outrp trkr trkbr vdd 0 boot_switch
xrn inrn outrn trkr trkbr vdd 0 boot_switch
vmp outrp outrpc 0
vmn outrn outrnc 0
xcsrp outrpc 0 cap_cmim w=21u l=21u
xcsrn outrnc 0 cap_cmim w=21u l=21u
xclrp outrpc 0 cap_cmim w=9u l=9u
xclrn outrnc 0 cap_cmim w=9u l=9u
ilrp outrpc 0 200u
ilrn outrnc 0 200u

.control
set noaskquit
tran 1p 19500p
* ---- Ron over 0.70 .. 1.00 V (window of the ramp where the input is inside the range)
let ronp = (v(inrp) - v(outrp)) / i(vmp)
let ronn = (v(inrn) - v(outrn)) / i(vmn)
let rwin = (v(inrp) ge 0.70) and (v(inrp) le 1.00) and (time gt 3000p)
let ron_max_ohm = vecmax(rwin*ronp)
let ronn_max = vecmax(rwin*ronn)
if ronn_max > ron_max_ohm
  let ron_max_ohm = ronn_max
end
let ron_min_ohm = vecmin(rwin*ronp + (1-rwin)*1e6)
print ron_max_ohm
print ron_min_ohm
* ---- stress over run 1, from the end of the first (charging) cycle to the end
let win = (time gt 3000p) and (time lt 10800p)
let smax = 0
let vgs_ = v(xsp.g)-v(inp)
let vgd_ = v(xsp.g)-v(outp)
let vds_ = v(outp)-v(inp)
let vgb_ = v(xsp.g)-0
let off_ = (vgs_ lt 0.3) and (vgd_ lt 0.3)
let m_ = win*abs(vgs_)
let m_ = m_ + (win*abs(vgd_) gt m_)*(win*abs(vgd_) - m_)
let m_ = m_ + (win*abs(vds_) gt m_)*(win*abs(vds_) - m_)
let m_ = m_ + (win*off_*abs(vgb_) gt m_)*(win*off_*abs(vgb_) - m_)
let s_xsp_Msw = vecmax(m_)
if s_xsp_Msw > smax
  let smax = s_xsp_Msw
end
echo stress of xsp_Msw: $&s_xsp_Msw
let vgs_ = v(xsp.g)-v(xsp.cb)
let vgd_ = v(xsp.g)-v(inp)
let vds_ = v(inp)-v(xsp.cb)
let vgb_ = v(xsp.g)-0
let off_ = (vgs_ lt 0.3) and (vgd_ lt 0.3)
let m_ = win*abs(vgs_)
let m_ = m_ + (win*abs(vgd_) gt m_)*(win*abs(vgd_) - m_)
let m_ = m_ + (win*abs(vds_) gt m_)*(win*abs(vds_) - m_)
let m_ = m_ + (win*off_*abs(vgb_) gt m_)*(win*off_*abs(vgb_) - m_)
let s_xsp_Min = vecmax(m_)
if s_xsp_Min > smax
  let smax = s_xsp_Min
end
echo stress of xsp_Min: $&s_xsp_Min
let vgs_ = v(xsp.cbg)-0
let vgd_ = v(xsp.cbg)-v(xsp.cb)
let vds_ = v(xsp.cb)-0
let vgb_ = v(xsp.cbg)-0
let off_ = (vgs_ lt 0.3) and (vgd_ lt 0.3)
let m_ = win*abs(vgs_)
let m_ = m_ + (win*abs(vgd_) gt m_)*(win*abs(vgd_) - m_)
let m_ = m_ + (win*abs(vds_) gt m_)*(win*abs(vds_) - m_)
let m_ = m_ + (win*off_*abs(vgb_) gt m_)*(win*off_*abs(vgb_) - m_)
let s_xsp_Mcb = vecmax(m_)
if s_xsp_Mcb > smax
  let smax = s_xsp_Mcb
end
echo stress of xsp_Mcb: $&s_xsp_Mcb
let vgs_ = v(trkb)-0
let vgd_ = v(trkb)-v(xsp.tn)
let vds_ = v(xsp.tn)-0
let vgb_ = v(trkb)-0
let off_ = (vgs_ lt 0.3) and (vgd_ lt 0.3)
let m_ = win*abs(vgs_)
let m_ = m_ + (win*abs(vgd_) gt m_)*(win*abs(vgd_) - m_)
let m_ = m_ + (win*abs(vds_) gt m_)*(win*abs(vds_) - m_)
let m_ = m_ + (win*off_*abs(vgb_) gt m_)*(win*off_*abs(vgb_) - m_)
let s_xsp_MB1n = vecmax(m_)
if s_xsp_MB1n > smax
  let smax = s_xsp_MB1n
end
echo stress of xsp_MB1n: $&s_xsp_MB1n
let vgs_ = v(trkb)-v(vdd)
let vgd_ = v(trkb)-v(xsp.tn)
let vds_ = v(xsp.tn)-v(vdd)
let vgb_ = v(trkb)-v(vdd)
let off_ = (vgs_ gt -0.3) and (vgd_ gt -0.3)
let m_ = win*abs(vgs_)
let m_ = m_ + (win*abs(vgd_) gt m_)*(win*abs(vgd_) - m_)
let m_ = m_ + (win*abs(vds_) gt m_)*(win*abs(vds_) - m_)
let m_ = m_ + (win*off_*abs(vgb_) gt m_)*(win*off_*abs(vgb_) - m_)
let s_xsp_MB1p = vecmax(m_)
if s_xsp_MB1p > smax
  let smax = s_xsp_MB1p
end
echo stress of xsp_MB1p: $&s_xsp_MB1p
let vgs_ = v(xsp.tn)-0
let vgd_ = v(xsp.tn)-v(xsp.cbg)
let vds_ = v(xsp.cbg)-0
let vgb_ = v(xsp.tn)-0
let off_ = (vgs_ lt 0.3) and (vgd_ lt 0.3)
let m_ = win*abs(vgs_)
let m_ = m_ + (win*abs(vgd_) gt m_)*(win*abs(vgd_) - m_)
let m_ = m_ + (win*abs(vds_) gt m_)*(win*abs(vds_) - m_)
let m_ = m_ + (win*off_*abs(vgb_) gt m_)*(win*off_*abs(vgb_) - m_)
let s_xsp_MB2n = vecmax(m_)
if s_xsp_MB2n > smax
  let smax = s_xsp_MB2n
end
echo stress of xsp_MB2n: $&s_xsp_MB2n
let vgs_ = v(xsp.tn)-v(vdd)
let vgd_ = v(xsp.tn)-v(xsp.cbg)
let vds_ = v(xsp.cbg)-v(vdd)
let vgb_ = v(xsp.tn)-v(vdd)
let off_ = (vgs_ gt -0.3) and (vgd_ gt -0.3)
let m_ = win*abs(vgs_)
let m_ = m_ + (win*abs(vgd_) gt m_)*(win*abs(vgd_) - m_)
let m_ = m_ + (win*abs(vds_) gt m_)*(win*abs(vds_) - m_)
let m_ = m_ + (win*off_*abs(vgb_) gt m_)*(win*off_*abs(vgb_) - m_)
let s_xsp_MB2p = vecmax(m_)
if s_xsp_MB2p > smax
  let smax = s_xsp_MB2p
end
echo stress of xsp_MB2p: $&s_xsp_MB2p
let vgs_ = v(xsp.g)-v(vdd)
let vgd_ = v(xsp.g)-v(xsp.ct)
let vds_ = v(xsp.ct)-v(vdd)
let vgb_ = v(xsp.g)-v(xsp.ct)
let off_ = (vgs_ gt -0.3) and (vgd_ gt -0.3)
let m_ = win*abs(vgs_)
let m_ = m_ + (win*abs(vgd_) gt m_)*(win*abs(vgd_) - m_)
let m_ = m_ + (win*abs(vds_) gt m_)*(win*abs(vds_) - m_)
let m_ = m_ + (win*off_*abs(vgb_) gt m_)*(win*off_*abs(vgb_) - m_)
let s_xsp_Mct = vecmax(m_)
if s_xsp_Mct > smax
  let smax = s_xsp_Mct
end
echo stress of xsp_Mct: $&s_xsp_Mct
let vgs_ = v(xsp.x)-v(xsp.ct)
let vgd_ = v(xsp.x)-v(xsp.g)
let vds_ = v(xsp.g)-v(xsp.ct)
let vgb_ = v(xsp.x)-v(xsp.ct)
let off_ = (vgs_ gt -0.3) and (vgd_ gt -0.3)
let m_ = win*abs(vgs_)
let m_ = m_ + (win*abs(vgd_) gt m_)*(win*abs(vgd_) - m_)
let m_ = m_ + (win*abs(vds_) gt m_)*(win*abs(vds_) - m_)
let m_ = m_ + (win*off_*abs(vgb_) gt m_)*(win*off_*abs(vgb_) - m_)
let s_xsp_Mtg = vecmax(m_)
if s_xsp_Mtg > smax
  let smax = s_xsp_Mtg
end
echo stress of xsp_Mtg: $&s_xsp_Mtg
let vgs_ = v(trk)-v(vdd)
let vgd_ = v(trk)-v(xsp.x)
let vds_ = v(xsp.x)-v(vdd)
let vgb_ = v(trk)-v(vdd)
let off_ = (vgs_ gt -0.3) and (vgd_ gt -0.3)
let m_ = win*abs(vgs_)
let m_ = m_ + (win*abs(vgd_) gt m_)*(win*abs(vgd_) - m_)
let m_ = m_ + (win*abs(vds_) gt m_)*(win*abs(vds_) - m_)
let m_ = m_ + (win*off_*abs(vgb_) gt m_)*(win*off_*abs(vgb_) - m_)
let s_xsp_Mx = vecmax(m_)
if s_xsp_Mx > smax
  let smax = s_xsp_Mx
end
echo stress of xsp_Mx: $&s_xsp_Mx
let vgs_ = v(trk)-v(xsp.cb)
let vgd_ = v(trk)-v(xsp.x)
let vds_ = v(xsp.x)-v(xsp.cb)
let vgb_ = v(trk)-0
let off_ = (vgs_ lt 0.3) and (vgd_ lt 0.3)
let m_ = win*abs(vgs_)
let m_ = m_ + (win*abs(vgd_) gt m_)*(win*abs(vgd_) - m_)
let m_ = m_ + (win*abs(vds_) gt m_)*(win*abs(vds_) - m_)
let m_ = m_ + (win*off_*abs(vgb_) gt m_)*(win*off_*abs(vgb_) - m_)
let s_xsp_Mxa = vecmax(m_)
if s_xsp_Mxa > smax
  let smax = s_xsp_Mxa
end
echo stress of xsp_Mxa: $&s_xsp_Mxa
let vgs_ = v(vdd)-v(xsp.mid)
let vgd_ = v(vdd)-v(xsp.g)
let vds_ = v(xsp.g)-v(xsp.mid)
let vgb_ = v(vdd)-v(xsp.mid)
let off_ = (vgs_ lt 0.3) and (vgd_ lt 0.3)
let m_ = win*abs(vgs_)
let m_ = m_ + (win*abs(vgd_) gt m_)*(win*abs(vgd_) - m_)
let m_ = m_ + (win*abs(vds_) gt m_)*(win*abs(vds_) - m_)
let m_ = m_ + (win*off_*abs(vgb_) gt m_)*(win*off_*abs(vgb_) - m_)
let s_xsp_Mcas = vecmax(m_)
if s_xsp_Mcas > smax
  let smax = s_xsp_Mcas
end
echo stress of xsp_Mcas: $&s_xsp_Mcas
let vgs_ = v(trkb)-0
let vgd_ = v(trkb)-v(xsp.mid)
let vds_ = v(xsp.mid)-0
let vgb_ = v(trkb)-0
let off_ = (vgs_ lt 0.3) and (vgd_ lt 0.3)
let m_ = win*abs(vgs_)
let m_ = m_ + (win*abs(vgd_) gt m_)*(win*abs(vgd_) - m_)
let m_ = m_ + (win*abs(vds_) gt m_)*(win*abs(vds_) - m_)
let m_ = m_ + (win*off_*abs(vgb_) gt m_)*(win*off_*abs(vgb_) - m_)
let s_xsp_Mdis = vecmax(m_)
if s_xsp_Mdis > smax
  let smax = s_xsp_Mdis
end
echo stress of xsp_Mdis: $&s_xsp_Mdis
let vgs_ = v(trkb)-v(vdd)
let vgd_ = v(trkb)-v(xsp.mid)
let vds_ = v(xsp.mid)-v(vdd)
let vgb_ = v(trkb)-v(vdd)
let off_ = (vgs_ gt -0.3) and (vgd_ gt -0.3)
let m_ = win*abs(vgs_)
let m_ = m_ + (win*abs(vgd_) gt m_)*(win*abs(vgd_) - m_)
let m_ = m_ + (win*abs(vds_) gt m_)*(win*abs(vds_) - m_)
let m_ = m_ + (win*off_*abs(vgb_) gt m_)*(win*off_*abs(vgb_) - m_)
let s_xsp_Mmid = vecmax(m_)
if s_xsp_Mmid > smax
  let smax = s_xsp_Mmid
end
echo stress of xsp_Mmid: $&s_xsp_Mmid
let vgs_ = v(xsp.cb)-v(vdd)
let vgd_ = v(xsp.cb)-v(xsp.ct)
let vds_ = v(xsp.ct)-v(vdd)
let vgb_ = v(xsp.cb)-v(xsp.ct)
let off_ = (vgs_ gt -0.3) and (vgd_ gt -0.3)
let m_ = win*abs(vgs_)
let m_ = m_ + (win*abs(vgd_) gt m_)*(win*abs(vgd_) - m_)
let m_ = m_ + (win*abs(vds_) gt m_)*(win*abs(vds_) - m_)
let m_ = m_ + (win*off_*abs(vgb_) gt m_)*(win*off_*abs(vgb_) - m_)
let s_xsp_Mkeep = vecmax(m_)
if s_xsp_Mkeep > smax
  let smax = s_xsp_Mkeep
end
echo stress of xsp_Mkeep: $&s_xsp_Mkeep
let vgs_ = v(xsn.g)-v(inn)
let vgd_ = v(xsn.g)-v(outn)
let vds_ = v(outn)-v(inn)
let vgb_ = v(xsn.g)-0
let off_ = (vgs_ lt 0.3) and (vgd_ lt 0.3)
let m_ = win*abs(vgs_)
let m_ = m_ + (win*abs(vgd_) gt m_)*(win*abs(vgd_) - m_)
let m_ = m_ + (win*abs(vds_) gt m_)*(win*abs(vds_) - m_)
let m_ = m_ + (win*off_*abs(vgb_) gt m_)*(win*off_*abs(vgb_) - m_)
let s_xsn_Msw = vecmax(m_)
if s_xsn_Msw > smax
  let smax = s_xsn_Msw
end
echo stress of xsn_Msw: $&s_xsn_Msw
let vgs_ = v(xsn.g)-v(xsn.cb)
let vgd_ = v(xsn.g)-v(inn)
let vds_ = v(inn)-v(xsn.cb)
let vgb_ = v(xsn.g)-0
let off_ = (vgs_ lt 0.3) and (vgd_ lt 0.3)
let m_ = win*abs(vgs_)
let m_ = m_ + (win*abs(vgd_) gt m_)*(win*abs(vgd_) - m_)
let m_ = m_ + (win*abs(vds_) gt m_)*(win*abs(vds_) - m_)
let m_ = m_ + (win*off_*abs(vgb_) gt m_)*(win*off_*abs(vgb_) - m_)
let s_xsn_Min = vecmax(m_)
if s_xsn_Min > smax
  let smax = s_xsn_Min
end
echo stress of xsn_Min: $&s_xsn_Min
let vgs_ = v(xsn.cbg)-0
let vgd_ = v(xsn.cbg)-v(xsn.cb)
let vds_ = v(xsn.cb)-0
let vgb_ = v(xsn.cbg)-0
let off_ = (vgs_ lt 0.3) and (vgd_ lt 0.3)
let m_ = win*abs(vgs_)
let m_ = m_ + (win*abs(vgd_) gt m_)*(win*abs(vgd_) - m_)
let m_ = m_ + (win*abs(vds_) gt m_)*(win*abs(vds_) - m_)
let m_ = m_ + (win*off_*abs(vgb_) gt m_)*(win*off_*abs(vgb_) - m_)
let s_xsn_Mcb = vecmax(m_)
if s_xsn_Mcb > smax
  let smax = s_xsn_Mcb
end
echo stress of xsn_Mcb: $&s_xsn_Mcb
let vgs_ = v(trkb)-0
let vgd_ = v(trkb)-v(xsn.tn)
let vds_ = v(xsn.tn)-0
let vgb_ = v(trkb)-0
let off_ = (vgs_ lt 0.3) and (vgd_ lt 0.3)
let m_ = win*abs(vgs_)
let m_ = m_ + (win*abs(vgd_) gt m_)*(win*abs(vgd_) - m_)
let m_ = m_ + (win*abs(vds_) gt m_)*(win*abs(vds_) - m_)
let m_ = m_ + (win*off_*abs(vgb_) gt m_)*(win*off_*abs(vgb_) - m_)
let s_xsn_MB1n = vecmax(m_)
if s_xsn_MB1n > smax
  let smax = s_xsn_MB1n
end
echo stress of xsn_MB1n: $&s_xsn_MB1n
let vgs_ = v(trkb)-v(vdd)
let vgd_ = v(trkb)-v(xsn.tn)
let vds_ = v(xsn.tn)-v(vdd)
let vgb_ = v(trkb)-v(vdd)
let off_ = (vgs_ gt -0.3) and (vgd_ gt -0.3)
let m_ = win*abs(vgs_)
let m_ = m_ + (win*abs(vgd_) gt m_)*(win*abs(vgd_) - m_)
let m_ = m_ + (win*abs(vds_) gt m_)*(win*abs(vds_) - m_)
let m_ = m_ + (win*off_*abs(vgb_) gt m_)*(win*off_*abs(vgb_) - m_)
let s_xsn_MB1p = vecmax(m_)
if s_xsn_MB1p > smax
  let smax = s_xsn_MB1p
end
echo stress of xsn_MB1p: $&s_xsn_MB1p
let vgs_ = v(xsn.tn)-0
let vgd_ = v(xsn.tn)-v(xsn.cbg)
let vds_ = v(xsn.cbg)-0
let vgb_ = v(xsn.tn)-0
let off_ = (vgs_ lt 0.3) and (vgd_ lt 0.3)
let m_ = win*abs(vgs_)
let m_ = m_ + (win*abs(vgd_) gt m_)*(win*abs(vgd_) - m_)
let m_ = m_ + (win*abs(vds_) gt m_)*(win*abs(vds_) - m_)
let m_ = m_ + (win*off_*abs(vgb_) gt m_)*(win*off_*abs(vgb_) - m_)
let s_xsn_MB2n = vecmax(m_)
if s_xsn_MB2n > smax
  let smax = s_xsn_MB2n
end
echo stress of xsn_MB2n: $&s_xsn_MB2n
let vgs_ = v(xsn.tn)-v(vdd)
let vgd_ = v(xsn.tn)-v(xsn.cbg)
let vds_ = v(xsn.cbg)-v(vdd)
let vgb_ = v(xsn.tn)-v(vdd)
let off_ = (vgs_ gt -0.3) and (vgd_ gt -0.3)
let m_ = win*abs(vgs_)
let m_ = m_ + (win*abs(vgd_) gt m_)*(win*abs(vgd_) - m_)
let m_ = m_ + (win*abs(vds_) gt m_)*(win*abs(vds_) - m_)
let m_ = m_ + (win*off_*abs(vgb_) gt m_)*(win*off_*abs(vgb_) - m_)
let s_xsn_MB2p = vecmax(m_)
if s_xsn_MB2p > smax
  let smax = s_xsn_MB2p
end
echo stress of xsn_MB2p: $&s_xsn_MB2p
let vgs_ = v(xsn.g)-v(vdd)
let vgd_ = v(xsn.g)-v(xsn.ct)
let vds_ = v(xsn.ct)-v(vdd)
let vgb_ = v(xsn.g)-v(xsn.ct)
let off_ = (vgs_ gt -0.3) and (vgd_ gt -0.3)
let m_ = win*abs(vgs_)
let m_ = m_ + (win*abs(vgd_) gt m_)*(win*abs(vgd_) - m_)
let m_ = m_ + (win*abs(vds_) gt m_)*(win*abs(vds_) - m_)
let m_ = m_ + (win*off_*abs(vgb_) gt m_)*(win*off_*abs(vgb_) - m_)
let s_xsn_Mct = vecmax(m_)
if s_xsn_Mct > smax
  let smax = s_xsn_Mct
end
echo stress of xsn_Mct: $&s_xsn_Mct
let vgs_ = v(xsn.x)-v(xsn.ct)
let vgd_ = v(xsn.x)-v(xsn.g)
let vds_ = v(xsn.g)-v(xsn.ct)
let vgb_ = v(xsn.x)-v(xsn.ct)
let off_ = (vgs_ gt -0.3) and (vgd_ gt -0.3)
let m_ = win*abs(vgs_)
let m_ = m_ + (win*abs(vgd_) gt m_)*(win*abs(vgd_) - m_)
let m_ = m_ + (win*abs(vds_) gt m_)*(win*abs(vds_) - m_)
let m_ = m_ + (win*off_*abs(vgb_) gt m_)*(win*off_*abs(vgb_) - m_)
let s_xsn_Mtg = vecmax(m_)
if s_xsn_Mtg > smax
  let smax = s_xsn_Mtg
end
echo stress of xsn_Mtg: $&s_xsn_Mtg
let vgs_ = v(trk)-v(vdd)
let vgd_ = v(trk)-v(xsn.x)
let vds_ = v(xsn.x)-v(vdd)
let vgb_ = v(trk)-v(vdd)
let off_ = (vgs_ gt -0.3) and (vgd_ gt -0.3)
let m_ = win*abs(vgs_)
let m_ = m_ + (win*abs(vgd_) gt m_)*(win*abs(vgd_) - m_)
let m_ = m_ + (win*abs(vds_) gt m_)*(win*abs(vds_) - m_)
let m_ = m_ + (win*off_*abs(vgb_) gt m_)*(win*off_*abs(vgb_) - m_)
let s_xsn_Mx = vecmax(m_)
if s_xsn_Mx > smax
  let smax = s_xsn_Mx
end
echo stress of xsn_Mx: $&s_xsn_Mx
let vgs_ = v(trk)-v(xsn.cb)
let vgd_ = v(trk)-v(xsn.x)
let vds_ = v(xsn.x)-v(xsn.cb)
let vgb_ = v(trk)-0
let off_ = (vgs_ lt 0.3) and (vgd_ lt 0.3)
let m_ = win*abs(vgs_)
let m_ = m_ + (win*abs(vgd_) gt m_)*(win*abs(vgd_) - m_)
let m_ = m_ + (win*abs(vds_) gt m_)*(win*abs(vds_) - m_)
let m_ = m_ + (win*off_*abs(vgb_) gt m_)*(win*off_*abs(vgb_) - m_)
let s_xsn_Mxa = vecmax(m_)
if s_xsn_Mxa > smax
  let smax = s_xsn_Mxa
end
echo stress of xsn_Mxa: $&s_xsn_Mxa
let vgs_ = v(vdd)-v(xsn.mid)
let vgd_ = v(vdd)-v(xsn.g)
let vds_ = v(xsn.g)-v(xsn.mid)
let vgb_ = v(vdd)-v(xsn.mid)
let off_ = (vgs_ lt 0.3) and (vgd_ lt 0.3)
let m_ = win*abs(vgs_)
let m_ = m_ + (win*abs(vgd_) gt m_)*(win*abs(vgd_) - m_)
let m_ = m_ + (win*abs(vds_) gt m_)*(win*abs(vds_) - m_)
let m_ = m_ + (win*off_*abs(vgb_) gt m_)*(win*off_*abs(vgb_) - m_)
let s_xsn_Mcas = vecmax(m_)
if s_xsn_Mcas > smax
  let smax = s_xsn_Mcas
end
echo stress of xsn_Mcas: $&s_xsn_Mcas
let vgs_ = v(trkb)-0
let vgd_ = v(trkb)-v(xsn.mid)
let vds_ = v(xsn.mid)-0
let vgb_ = v(trkb)-0
let off_ = (vgs_ lt 0.3) and (vgd_ lt 0.3)
let m_ = win*abs(vgs_)
let m_ = m_ + (win*abs(vgd_) gt m_)*(win*abs(vgd_) - m_)
let m_ = m_ + (win*abs(vds_) gt m_)*(win*abs(vds_) - m_)
let m_ = m_ + (win*off_*abs(vgb_) gt m_)*(win*off_*abs(vgb_) - m_)
let s_xsn_Mdis = vecmax(m_)
if s_xsn_Mdis > smax
  let smax = s_xsn_Mdis
end
echo stress of xsn_Mdis: $&s_xsn_Mdis
let vgs_ = v(trkb)-v(vdd)
let vgd_ = v(trkb)-v(xsn.mid)
let vds_ = v(xsn.mid)-v(vdd)
let vgb_ = v(trkb)-v(vdd)
let off_ = (vgs_ gt -0.3) and (vgd_ gt -0.3)
let m_ = win*abs(vgs_)
let m_ = m_ + (win*abs(vgd_) gt m_)*(win*abs(vgd_) - m_)
let m_ = m_ + (win*abs(vds_) gt m_)*(win*abs(vds_) - m_)
let m_ = m_ + (win*off_*abs(vgb_) gt m_)*(win*off_*abs(vgb_) - m_)
let s_xsn_Mmid = vecmax(m_)
if s_xsn_Mmid > smax
  let smax = s_xsn_Mmid
end
echo stress of xsn_Mmid: $&s_xsn_Mmid
let vgs_ = v(xsn.cb)-v(vdd)
let vgd_ = v(xsn.cb)-v(xsn.ct)
let vds_ = v(xsn.ct)-v(vdd)
let vgb_ = v(xsn.cb)-v(xsn.ct)
let off_ = (vgs_ gt -0.3) and (vgd_ gt -0.3)
let m_ = win*abs(vgs_)
let m_ = m_ + (win*abs(vgd_) gt m_)*(win*abs(vgd_) - m_)
let m_ = m_ + (win*abs(vds_) gt m_)*(win*abs(vds_) - m_)
let m_ = m_ + (win*off_*abs(vgb_) gt m_)*(win*off_*abs(vgb_) - m_)
let s_xsn_Mkeep = vecmax(m_)
if s_xsn_Mkeep > smax
  let smax = s_xsn_Mkeep
end
echo stress of xsn_Mkeep: $&s_xsn_Mkeep
let stress_max_v = smax
print stress_max_v
* ---- gate fall time at the mid-range sampling edge (cycle 4), both sides
meas tran ghp find v(xsp.g) at=9900p
meas tran t90p when v(xsp.g)='0.9*ghp' fall=1 td=9900p
meas tran t10p when v(xsp.g)='0.1*ghp' fall=1 td=9900p
meas tran ghn find v(xsn.g) at=9900p
meas tran t90n when v(xsn.g)='0.9*ghn' fall=1 td=9900p
meas tran t10n when v(xsn.g)='0.1*ghn' fall=1 td=9900p
let edge_ps = 1e12*(t10p - t90p)
if 1e12*(t10n - t90n) > edge_ps
  let edge_ps = 1e12*(t10n - t90n)
end
print edge_ps
* gate boost: Vgs of the main switch in track (reported for the notes)
let vgsb_ = v(xsp.g)-v(inp)
meas tran vgs_boost_v find vgsb_ at=9900p
* ---- track error: end of the 1 ns track phase after a 0.3 V step (cycle 2), worst side
let erp_ = v(srcp)-v(outp)
let ern_ = v(srcn)-v(outn)
meas tran erp find erp_ at=6015p
meas tran ern find ern_ at=6015p
let track_error_mv = 1000*abs(erp)
if 1000*abs(ern) > track_error_mv
  let track_error_mv = 1000*abs(ern)
end
print track_error_mv
* ---- pedestal: hold step at the mid-range (0.85 V) sampling edge, worst side
meas tran obp find v(outp) at=10000p
meas tran oap find v(outp) at=10600p
meas tran obn find v(outn) at=10000p
meas tran oan find v(outn) at=10600p
let pedestal_signed_mv = 1000*(oap - obp)
let pedestal_mv = abs(pedestal_signed_mv)
if 1000*abs(oan - obn) > pedestal_mv
  let pedestal_mv = 1000*abs(oan - obn)
end
print pedestal_signed_mv
let pedestal_diff_mv = 1000*((oap - oan) - (obp - obn))
print pedestal_diff_mv
print pedestal_mv
.endc
.end
