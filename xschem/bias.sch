v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vbm}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vbx}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vss}
T {Beta multiplier. MB is 8 times MA, and RB is 7 load units, 120 um of rsil and MRB in series, so gm of a device at MA's} 0 -300 0 0 0.2 0.2 {}
T {current density is fixed by 1/RB. The rsil part (41% of RB at tt, 3100 ppm/K) lowers the current when hot, where gm R of the 0.13 um pair would otherwise rise. MRB (17%) is a thick-oxide NMOS held on from vdd, whose resistance rises at the low supply and the slow corner as the load headers' does, so the current falls there and the gain holds.} 0 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -150 0 0 {name=MP1 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -120 0 0 {name=l1 lab=pg}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l2 lab=pg}
C {devices/lab_pin.sym} 120 -180 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 120 -150 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=MP2 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l5 lab=vn}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l6 lab=pg}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MA l=0.39u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=vn}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=vn}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MB l=0.39u w=22.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l13 lab=pg}
C {devices/lab_pin.sym} 80 0 0 0 {name=l14 lab=vn}
C {devices/lab_pin.sym} 120 30 0 0 {name=l15 lab=sb}
C {devices/lab_pin.sym} 120 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 2000 -400 0 0 {name=RB1 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 -430 0 0 {name=lrba1 lab=sb}
C {devices/lab_pin.sym} 2000 -370 0 0 {name=lrbb1 lab=rb_1}
C {sg13g2_pr/rppd.sym} 2000 -300 0 0 {name=RB2 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 -330 0 0 {name=lrba2 lab=rb_1}
C {devices/lab_pin.sym} 2000 -270 0 0 {name=lrbb2 lab=rb_2}
C {sg13g2_pr/rppd.sym} 2000 -200 0 0 {name=RB3 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 -230 0 0 {name=lrba3 lab=rb_2}
C {devices/lab_pin.sym} 2000 -170 0 0 {name=lrbb3 lab=rb_3}
C {sg13g2_pr/rppd.sym} 2000 -100 0 0 {name=RB4 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 -130 0 0 {name=lrba4 lab=rb_3}
C {devices/lab_pin.sym} 2000 -70 0 0 {name=lrbb4 lab=rb_4}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=RB5 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=lrba5 lab=rb_4}
C {devices/lab_pin.sym} 2000 30 0 0 {name=lrbb5 lab=rb_5}
C {sg13g2_pr/rppd.sym} 2000 100 0 0 {name=RB6 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 70 0 0 {name=lrba6 lab=rb_5}
C {devices/lab_pin.sym} 2000 130 0 0 {name=lrbb6 lab=rb_6}
C {sg13g2_pr/rppd.sym} 2000 200 0 0 {name=RB7 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 170 0 0 {name=lrba7 lab=rb_6}
C {devices/lab_pin.sym} 2000 230 0 0 {name=lrbb7 lab=rb_7}
C {sg13g2_pr/rsil.sym} 2000 300 0 0 {name=RBS1 w=1e-6 l=20e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 270 0 0 {name=lrbsa1 lab=rb_7}
C {devices/lab_pin.sym} 2000 330 0 0 {name=lrbsb1 lab=rb_8}
C {sg13g2_pr/rsil.sym} 2000 400 0 0 {name=RBS2 w=1e-6 l=20e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 370 0 0 {name=lrbsa2 lab=rb_8}
C {devices/lab_pin.sym} 2000 430 0 0 {name=lrbsb2 lab=rb_9}
C {sg13g2_pr/rsil.sym} 2000 500 0 0 {name=RBS3 w=1e-6 l=20e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 470 0 0 {name=lrbsa3 lab=rb_9}
C {devices/lab_pin.sym} 2000 530 0 0 {name=lrbsb3 lab=rb_10}
C {sg13g2_pr/rsil.sym} 2000 600 0 0 {name=RBS4 w=1e-6 l=20e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 570 0 0 {name=lrbsa4 lab=rb_10}
C {devices/lab_pin.sym} 2000 630 0 0 {name=lrbsb4 lab=rb_11}
C {sg13g2_pr/rsil.sym} 2000 700 0 0 {name=RBS5 w=1e-6 l=20e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 670 0 0 {name=lrbsa5 lab=rb_11}
C {devices/lab_pin.sym} 2000 730 0 0 {name=lrbsb5 lab=rb_12}
C {sg13g2_pr/rsil.sym} 2000 800 0 0 {name=RBS6 w=1e-6 l=20e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 770 0 0 {name=lrbsa6 lab=rb_12}
C {devices/lab_pin.sym} 2000 830 0 0 {name=lrbsb6 lab=rb_13}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 950 0 0 {name=MRB l=0.45u w=12.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 920 0 0 {name=lmrbd lab=rb_13}
C {devices/lab_pin.sym} 1980 950 0 0 {name=lmrbg lab=vdd}
C {devices/lab_pin.sym} 2020 980 0 0 {name=lmrbs lab=vss}
C {devices/lab_pin.sym} 2020 950 0 0 {name=lmrbb lab=vss}
T {Diodes of the tail type and length, for 1.40 mA main tails and 0.152 mA cross tails at tt and reset codes. MDX has 1.5 um fingers like the cross tails' fixed devices.} 600 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -150 0 0 {name=MP3 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -120 0 0 {name=l19 lab=vbm}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l20 lab=pg}
C {devices/lab_pin.sym} 720 -180 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 720 -150 0 0 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MDM l=2.0u w=57.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l23 lab=sr}
C {devices/lab_pin.sym} 680 0 0 0 {name=l24 lab=vbm}
C {devices/lab_pin.sym} 720 30 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 720 0 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -150 0 0 {name=MP4 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -120 0 0 {name=l27 lab=vbx}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l28 lab=pg}
C {devices/lab_pin.sym} 1020 -180 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MDX l=2.0u w=69u ng=46 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l31 lab=vbx}
C {devices/lab_pin.sym} 980 0 0 0 {name=l32 lab=vbx}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l34 lab=vss}
T {Start-up: a weak long PMOS lifts st while vn is low, and MS3 then pulls current} 0 200 0 0 0.2 0.2 {}
T {out of pg. Once vn rises MS2 grounds st and MS3 is off.} 0 225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 350 0 0 {name=MS1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 380 0 0 {name=l35 lab=st}
C {devices/lab_pin.sym} 80 350 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 120 320 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 120 350 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 350 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 320 0 0 {name=l39 lab=st}
C {devices/lab_pin.sym} 380 350 0 0 {name=l40 lab=vn}
C {devices/lab_pin.sym} 420 380 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 420 350 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 350 0 0 {name=MS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 320 0 0 {name=l43 lab=pg}
C {devices/lab_pin.sym} 680 350 0 0 {name=l44 lab=st}
C {devices/lab_pin.sym} 720 380 0 0 {name=l45 lab=vn}
C {devices/lab_pin.sym} 720 350 0 0 {name=l46 lab=vss}
T {Replica of M1 at its current density, so MDM sees the tails' drain voltage (the pair's source) and not its own gate.} 600 -270 0 0 0.2 0.2 {}
T {Without it the tails carry 0.93 of the mirror ratio at ss_cold and 1.07 at ff_hot.} 600 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -60 0 0 {name=MR l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 870 -90 0 0 {name=l47 lab=vbm}
C {devices/lab_pin.sym} 830 -60 0 0 {name=l48 lab=vg}
C {devices/lab_pin.sym} 870 -30 0 0 {name=l49 lab=sr}
C {devices/lab_pin.sym} 870 -60 0 0 {name=l50 lab=vss}
T {Replica gate at 0.708 vdd, the 0.85 V input common mode at 1.2 V. Long and narrow for 20 uA.} 1200 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -200 0 0 {name=RT w=0.5e-6 l=34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 -230 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1300 -170 0 0 {name=l52 lab=vg}
C {sg13g2_pr/rppd.sym} 1300 -100 0 0 {name=RD w=0.5e-6 l=82e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 -130 0 0 {name=l53 lab=vg}
C {devices/lab_pin.sym} 1300 -70 0 0 {name=l54 lab=vss}
T {MA and MB at 0.39 um: their Vth mismatch sets the absolute current and so the gain. At 0.13 um gm R would track the pair's better,} 0 -250 0 0 0.2 0.2 {}
T {but the current at ss_cold falls to about 0.7 of tt, where the pair's cubic is already largest, and doubles it there.} 0 -225 0 0 0.2 0.2 {}
T {Mirrors 20 / 1 um: four times the former area, for the tail and cross current ratios over mismatch} 600 -330 0 0 0.2 0.2 {}
T {RB: 7 units of 4.0 x 1.75 um, the unit of the loads, Rs and Rx, then six 1 x 20 um rsil segments and MRB 12.7 / 0.45 um} 1950 -460 0 0 0.2 0.2 {}
