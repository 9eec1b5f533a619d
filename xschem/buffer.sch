v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=vbm}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=vbx}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=off}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=offb}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=p1_0}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=p1_1}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=p1_2}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=p1_3}
C {devices/ipin.sym} -400 480 0 0 {name=p13 lab=p1_4}
C {devices/ipin.sym} -400 520 0 0 {name=p14 lab=p1_5}
C {devices/ipin.sym} -400 560 0 0 {name=p15 lab=p1_6}
C {devices/ipin.sym} -400 600 0 0 {name=p16 lab=p1_7}
C {devices/ipin.sym} -400 640 0 0 {name=p17 lab=p2_0}
C {devices/ipin.sym} -400 680 0 0 {name=p18 lab=p2_1}
C {devices/ipin.sym} -400 720 0 0 {name=p19 lab=p2_2}
C {devices/ipin.sym} -400 760 0 0 {name=p20 lab=p2_3}
C {devices/ipin.sym} -400 800 0 0 {name=p21 lab=p2_4}
C {devices/ipin.sym} -400 840 0 0 {name=p22 lab=p2_5}
C {devices/ipin.sym} -400 880 0 0 {name=p23 lab=p2_6}
C {devices/ipin.sym} -400 920 0 0 {name=p24 lab=p2_7}
C {devices/ipin.sym} -400 960 0 0 {name=p25 lab=p3_0}
C {devices/ipin.sym} -400 1000 0 0 {name=p26 lab=p3_1}
C {devices/ipin.sym} -400 1040 0 0 {name=p27 lab=p3_2}
C {devices/ipin.sym} -400 1080 0 0 {name=p28 lab=p3_3}
C {devices/ipin.sym} -400 1120 0 0 {name=p29 lab=p3_4}
C {devices/ipin.sym} -400 1160 0 0 {name=p30 lab=p3_5}
C {devices/ipin.sym} -400 1200 0 0 {name=p31 lab=p3_6}
C {devices/ipin.sym} -400 1240 0 0 {name=p32 lab=p3_7}
C {devices/ipin.sym} -400 1280 0 0 {name=p33 lab=p4_0}
C {devices/ipin.sym} -400 1320 0 0 {name=p34 lab=p4_1}
C {devices/ipin.sym} -400 1360 0 0 {name=p35 lab=p4_2}
C {devices/ipin.sym} -400 1400 0 0 {name=p36 lab=p4_3}
C {devices/ipin.sym} -400 1440 0 0 {name=p37 lab=p4_4}
C {devices/ipin.sym} -400 1480 0 0 {name=p38 lab=p4_5}
C {devices/ipin.sym} -400 1520 0 0 {name=p39 lab=p4_6}
C {devices/ipin.sym} -400 1560 0 0 {name=p40 lab=p4_7}
C {devices/iopin.sym} -400 1600 0 0 {name=p41 lab=vdd}
C {devices/iopin.sym} -400 1640 0 0 {name=p42 lab=vss}
T {Headers: off high opens the loads. Wide, so their few ohms add little to the rppd loads.} 0 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -250 0 0 {name=MH1 l=0.13u w=60u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -220 0 0 {name=l1 lab=hp}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l2 lab=off}
C {devices/lab_pin.sym} 120 -280 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 120 -250 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -250 0 0 {name=MH2 l=0.13u w=60u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -220 0 0 {name=l5 lab=hn}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l6 lab=off}
C {devices/lab_pin.sym} 520 -280 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 520 -250 0 0 {name=l8 lab=vdd}
T {Loads rppd 2.0 x 1.0 um, drop near 0.3 V at tt} 0 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 -150 0 0 {name=RL1 w=2.0e-6 l=1.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 120 -180 0 0 {name=l9 lab=hp}
C {devices/lab_pin.sym} 120 -120 0 0 {name=l10 lab=outp}
C {sg13g2_pr/rppd.sym} 520 -150 0 0 {name=RL2 w=2.0e-6 l=1.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 -180 0 0 {name=l11 lab=hn}
C {devices/lab_pin.sym} 520 -120 0 0 {name=l12 lab=outn}
T {Main pair 70 / 0.13 um: M1 stays saturated at ff_hot. A wider pair lowers 1/gm's share} 0 -85 0 0 0.2 0.2 {}
T {of the degeneration, but input capacitance sets the upper limit.} 0 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 50 0 0 {name=M1 l=0.13u w=70u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 20 0 0 {name=l13 lab=outn}
C {devices/lab_pin.sym} 80 50 0 0 {name=l14 lab=inp}
C {devices/lab_pin.sym} 120 80 0 0 {name=l15 lab=s1}
C {devices/lab_pin.sym} 120 50 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 50 0 0 {name=M2 l=0.13u w=70u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 20 0 0 {name=l17 lab=outp}
C {devices/lab_pin.sym} 480 50 0 0 {name=l18 lab=inn}
C {devices/lab_pin.sym} 520 80 0 0 {name=l19 lab=s2}
C {devices/lab_pin.sym} 520 50 0 0 {name=l20 lab=vss}
T {Degeneration rppd 2.0 x 0.85 um sets gain 1.000 at tt with the cross pair on} 150 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 170 0 0 {name=RS w=2.0e-6 l=0.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 140 0 0 {name=l21 lab=s1}
C {devices/lab_pin.sym} 320 200 0 0 {name=l22 lab=s2}
T {Cross pair 10 / 0.4 um in strong inversion with drains swapped. Its cubic cancels} 800 -110 0 0 0.2 0.2 {}
T {most of the main pair's and shrinks as its tail current rises, so p3 + p4 up lowers h3.} 800 -85 0 0 0.2 0.2 {}
T {Wider or shorter pairs reach weak inversion, where the lever reverses.} 800 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 50 0 0 {name=M3 l=0.4u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 20 0 0 {name=l23 lab=outp}
C {devices/lab_pin.sym} 880 50 0 0 {name=l24 lab=inp}
C {devices/lab_pin.sym} 920 80 0 0 {name=l25 lab=s3}
C {devices/lab_pin.sym} 920 50 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 50 0 0 {name=M4 l=0.4u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 20 0 0 {name=l27 lab=outn}
C {devices/lab_pin.sym} 1280 50 0 0 {name=l28 lab=inn}
C {devices/lab_pin.sym} 1320 80 0 0 {name=l29 lab=s4}
C {devices/lab_pin.sym} 1320 50 0 0 {name=l30 lab=vss}
T {Rx lets p4 - p3 shift the cross pair for even order} 950 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 170 0 0 {name=RX w=2.0e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1120 140 0 0 {name=l31 lab=s3}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l32 lab=s4}
T {Tails: p1 under M1, p2 under M2, p3 under M3, p4 under M4, all disabled by offb low.} 0 300 0 0 0.2 0.2 {}
T {Cross tails take 0.4 x 1.0 um units over 128 fixed units, about 0.2 mA at tt.} 0 325 0 0 0.2 0.2 {}
C {tail_array.sym} 200 700 0 0 {name=XT1}
C {devices/lab_pin.sym} 50 440 0 0 {name=l33 lab=s1}
C {devices/lab_pin.sym} 50 480 0 0 {name=l34 lab=vbmon}
C {devices/lab_pin.sym} 50 520 0 0 {name=l35 lab=offb}
C {devices/lab_pin.sym} 50 560 0 0 {name=l36 lab=p1_0}
C {devices/lab_pin.sym} 50 600 0 0 {name=l37 lab=p1_1}
C {devices/lab_pin.sym} 50 640 0 0 {name=l38 lab=p1_2}
C {devices/lab_pin.sym} 50 680 0 0 {name=l39 lab=p1_3}
C {devices/lab_pin.sym} 50 720 0 0 {name=l40 lab=p1_4}
C {devices/lab_pin.sym} 50 760 0 0 {name=l41 lab=p1_5}
C {devices/lab_pin.sym} 50 800 0 0 {name=l42 lab=p1_6}
C {devices/lab_pin.sym} 50 840 0 0 {name=l43 lab=p1_7}
C {devices/lab_pin.sym} 50 880 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 50 920 0 0 {name=l45 lab=vss}
C {tail_array.sym} 600 700 0 0 {name=XT2}
C {devices/lab_pin.sym} 450 440 0 0 {name=l46 lab=s2}
C {devices/lab_pin.sym} 450 480 0 0 {name=l47 lab=vbmon}
C {devices/lab_pin.sym} 450 520 0 0 {name=l48 lab=offb}
C {devices/lab_pin.sym} 450 560 0 0 {name=l49 lab=p2_0}
C {devices/lab_pin.sym} 450 600 0 0 {name=l50 lab=p2_1}
C {devices/lab_pin.sym} 450 640 0 0 {name=l51 lab=p2_2}
C {devices/lab_pin.sym} 450 680 0 0 {name=l52 lab=p2_3}
C {devices/lab_pin.sym} 450 720 0 0 {name=l53 lab=p2_4}
C {devices/lab_pin.sym} 450 760 0 0 {name=l54 lab=p2_5}
C {devices/lab_pin.sym} 450 800 0 0 {name=l55 lab=p2_6}
C {devices/lab_pin.sym} 450 840 0 0 {name=l56 lab=p2_7}
C {devices/lab_pin.sym} 450 880 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 450 920 0 0 {name=l58 lab=vss}
C {tail_array.sym} 1000 700 0 0 {name=XT3 unit_width=0.4 length=1.0 fixed_units=128 fixed_fingers=32}
C {devices/lab_pin.sym} 850 440 0 0 {name=l59 lab=s3}
C {devices/lab_pin.sym} 850 480 0 0 {name=l60 lab=vbxon}
C {devices/lab_pin.sym} 850 520 0 0 {name=l61 lab=offb}
C {devices/lab_pin.sym} 850 560 0 0 {name=l62 lab=p3_0}
C {devices/lab_pin.sym} 850 600 0 0 {name=l63 lab=p3_1}
C {devices/lab_pin.sym} 850 640 0 0 {name=l64 lab=p3_2}
C {devices/lab_pin.sym} 850 680 0 0 {name=l65 lab=p3_3}
C {devices/lab_pin.sym} 850 720 0 0 {name=l66 lab=p3_4}
C {devices/lab_pin.sym} 850 760 0 0 {name=l67 lab=p3_5}
C {devices/lab_pin.sym} 850 800 0 0 {name=l68 lab=p3_6}
C {devices/lab_pin.sym} 850 840 0 0 {name=l69 lab=p3_7}
C {devices/lab_pin.sym} 850 880 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 850 920 0 0 {name=l71 lab=vss}
C {tail_array.sym} 1400 700 0 0 {name=XT4 unit_width=0.4 length=1.0 fixed_units=128 fixed_fingers=32}
C {devices/lab_pin.sym} 1250 440 0 0 {name=l72 lab=s4}
C {devices/lab_pin.sym} 1250 480 0 0 {name=l73 lab=vbxon}
C {devices/lab_pin.sym} 1250 520 0 0 {name=l74 lab=offb}
C {devices/lab_pin.sym} 1250 560 0 0 {name=l75 lab=p4_0}
C {devices/lab_pin.sym} 1250 600 0 0 {name=l76 lab=p4_1}
C {devices/lab_pin.sym} 1250 640 0 0 {name=l77 lab=p4_2}
C {devices/lab_pin.sym} 1250 680 0 0 {name=l78 lab=p4_3}
C {devices/lab_pin.sym} 1250 720 0 0 {name=l79 lab=p4_4}
C {devices/lab_pin.sym} 1250 760 0 0 {name=l80 lab=p4_5}
C {devices/lab_pin.sym} 1250 800 0 0 {name=l81 lab=p4_6}
C {devices/lab_pin.sym} 1250 840 0 0 {name=l82 lab=p4_7}
C {devices/lab_pin.sym} 1250 880 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1250 920 0 0 {name=l84 lab=vss}
T {Wire loads before layout} 0 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 1120 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 100 1090 0 0 {name=l85 lab=outp}
C {devices/lab_pin.sym} 100 1150 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 220 1120 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 220 1090 0 0 {name=l87 lab=outn}
C {devices/lab_pin.sym} 220 1150 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 340 1120 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 340 1090 0 0 {name=l89 lab=s1}
C {devices/lab_pin.sym} 340 1150 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 460 1120 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 460 1090 0 0 {name=l91 lab=s2}
C {devices/lab_pin.sym} 460 1150 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 580 1120 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 580 1090 0 0 {name=l93 lab=s3}
C {devices/lab_pin.sym} 580 1150 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 1120 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 700 1090 0 0 {name=l95 lab=s4}
C {devices/lab_pin.sym} 700 1150 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 820 1120 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 820 1090 0 0 {name=l97 lab=hp}
C {devices/lab_pin.sym} 820 1150 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 940 1120 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 940 1090 0 0 {name=l99 lab=hn}
C {devices/lab_pin.sym} 940 1150 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 900 0 0 {name=MSM l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 870 0 0 {name=lsw00 lab=vbm}
C {devices/lab_pin.sym} -420 900 0 0 {name=lsw01 lab=offb}
C {devices/lab_pin.sym} -380 930 0 0 {name=lsw02 lab=vbmon}
C {devices/lab_pin.sym} -380 900 0 0 {name=lsw03 lab=vss}
T {shared by both main tails, so the source kicks of M1 and M2 cancel on it} -460 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 900 0 0 {name=MZM l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 870 0 0 {name=lsw10 lab=vbmon}
C {devices/lab_pin.sym} -220 900 0 0 {name=lsw11 lab=off}
C {devices/lab_pin.sym} -180 930 0 0 {name=lsw12 lab=vss}
C {devices/lab_pin.sym} -180 900 0 0 {name=lsw13 lab=vss}
T {pulls the main tails off in bypass} -260 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MSX l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=lsw20 lab=vbx}
C {devices/lab_pin.sym} -20 900 0 0 {name=lsw21 lab=offb}
C {devices/lab_pin.sym} 20 930 0 0 {name=lsw22 lab=vbxon}
C {devices/lab_pin.sym} 20 900 0 0 {name=lsw23 lab=vss}
T {shared by both cross tails} -60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MZX l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 0 {name=lsw30 lab=vbxon}
C {devices/lab_pin.sym} 180 900 0 0 {name=lsw31 lab=off}
C {devices/lab_pin.sym} 220 930 0 0 {name=lsw32 lab=vss}
C {devices/lab_pin.sym} 220 900 0 0 {name=lsw33 lab=vss}
T {pulls the cross tails off in bypass} 140 950 0 0 0.2 0.2 {}
