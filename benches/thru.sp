Kenthal thru: whole channel at reset codes, near-Nyquist sine
.include ../spice/kenthal_channel.spice

.param vcm=0.85 amplitude=0.15 fin=242.1875e6 period=2n edge=30p
.param refp=1.0 refn=0.7

* supply and references
vdd vdd 0 {vdd}
vrefp refpsrc 0 {refp}
vrefn refnsrc 0 {refn}
rrefp refpsrc refp 50
rrefn refnsrc refn 50

* input through 50 ohm each side
vinp sinp 0 sin({vcm} {amplitude} {fin} 0 0 0)
vinn sinn 0 sin({vcm} {-amplitude} {fin} 0 0 0)
rinp sinp inp 50
rinn sinn inn 50

* clock through 50 ohm with 30 ps edges, high is track
vclk sclk 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})
rclk sclk clk 50

* normal mode, DAC parked at code 63
* At code 0 with the string unpowered every tree node hangs on one PMOS at 0.7 V, and the
* operating point at ss_cold fails. At code 63 each node is held by its transmission gate.
vcal cal 0 0
vbypass bypass 0 0
vdac0 dac_0 0 {vdd}
vdac1 dac_1 0 {vdd}
vdac2 dac_2 0 {vdd}
vdac3 dac_3 0 {vdd}
vdac4 dac_4 0 {vdd}
vdac5 dac_5 0 {vdd}

* tail codes 128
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

xchannel inp inn outp outn clk cal bypass refp refn
+ dac_0 dac_1 dac_2 dac_3 dac_4 dac_5
+ p1_0 p1_1 p1_2 p1_3 p1_4 p1_5 p1_6 p1_7
+ p2_0 p2_1 p2_2 p2_3 p2_4 p2_5 p2_6 p2_7
+ p3_0 p3_1 p3_2 p3_3 p3_4 p3_5 p3_6 p3_7
+ p4_0 p4_1 p4_2 p4_3 p4_4 p4_5 p4_6 p4_7
+ vdd 0 kenthal_channel

* sampling loads of the next stage, 200 fF each
xloadp outp 0 cap_cmim w=11.55e-6 l=11.55e-6 m=1
xloadn outn 0 cap_cmim w=11.55e-6 l=11.55e-6 m=1

* Trapezoidal integration with a 100 ps step limit needs about a quarter fewer Newton iterations
* than gear with 50 ps, and moved the SFDR by under 0.1 dB at all three corners. ngspice evaluates
* every device at every iteration, the idle DAC trees included, so the iteration count sets the run time.
.option method=trap reltol=1e-4
.control
save v(outp) v(outn) i(vdd)

* Sixteen clock periods of lead-in bring the record into its periodic steady state. The step limit
* binds only late in each phase, after the output has settled.
tran 50p 161n 0 100p
rusage traniter tranpoints accept rejected
wrdata thru.txt v(outp) v(outn) i(vdd)
.endc
.end
