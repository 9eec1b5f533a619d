v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=dacp}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=dacn}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=holdp}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=holdn}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=cal}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=bypass}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=vss}
T {cal_switch: DAC to hold-node transmission gates, pull-downs in bypass} -200 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MIBn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 2 0 {name=l_220_-30 lab=bypb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l_180_0 lab=bypass}
C {devices/lab_pin.sym} 220 30 2 0 {name=l_220_30 lab=vss}
C {devices/lab_pin.sym} 220 0 2 0 {name=l_220_0 lab=vss}
T {MIBn: static control: minimum inverter} 140 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=MIBp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 30 2 0 {name=l_640_30 lab=bypb}
C {devices/lab_pin.sym} 600 0 0 0 {name=l_600_0 lab=bypass}
C {devices/lab_pin.sym} 640 -30 2 0 {name=l_640_-30 lab=vdd}
C {devices/lab_pin.sym} 640 0 2 0 {name=l_640_0 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MICn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 2 0 {name=l_1060_-30 lab=calb}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l_1020_0 lab=cal}
C {devices/lab_pin.sym} 1060 30 2 0 {name=l_1060_30 lab=vss}
C {devices/lab_pin.sym} 1060 0 2 0 {name=l_1060_0 lab=vss}
T {MICn: static control: minimum inverter} 980 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 0 0 0 {name=MICp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 30 2 0 {name=l_1480_30 lab=calb}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l_1440_0 lab=cal}
C {devices/lab_pin.sym} 1480 -30 2 0 {name=l_1480_-30 lab=vdd}
C {devices/lab_pin.sym} 1480 0 2 0 {name=l_1480_0 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=MNR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 290 2 0 {name=l_220_290 lab=nr}
C {devices/lab_pin.sym} 180 260 0 0 {name=l_180_260 lab=calb}
C {devices/lab_pin.sym} 220 230 2 0 {name=l_220_230 lab=vdd}
C {devices/lab_pin.sym} 220 260 2 0 {name=l_220_260 lab=vdd}
T {MNR1: NOR(calb, bypass) = en} 140 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 260 0 0 {name=MNR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 290 2 0 {name=l_640_290 lab=en}
C {devices/lab_pin.sym} 600 260 0 0 {name=l_600_260 lab=bypass}
C {devices/lab_pin.sym} 640 230 2 0 {name=l_640_230 lab=nr}
C {devices/lab_pin.sym} 640 260 2 0 {name=l_640_260 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=MNR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 230 2 0 {name=l_1060_230 lab=en}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l_1020_260 lab=calb}
C {devices/lab_pin.sym} 1060 290 2 0 {name=l_1060_290 lab=vss}
C {devices/lab_pin.sym} 1060 260 2 0 {name=l_1060_260 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 260 0 0 {name=MNR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 230 2 0 {name=l_1480_230 lab=en}
C {devices/lab_pin.sym} 1440 260 0 0 {name=l_1440_260 lab=bypass}
C {devices/lab_pin.sym} 1480 290 2 0 {name=l_1480_290 lab=vss}
C {devices/lab_pin.sym} 1480 260 2 0 {name=l_1480_260 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=MIEn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 490 2 0 {name=l_220_490 lab=enb}
C {devices/lab_pin.sym} 180 520 0 0 {name=l_180_520 lab=en}
C {devices/lab_pin.sym} 220 550 2 0 {name=l_220_550 lab=vss}
C {devices/lab_pin.sym} 220 520 2 0 {name=l_220_520 lab=vss}
T {MIEn: TG complement} 140 570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 520 0 0 {name=MIEp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 550 2 0 {name=l_640_550 lab=enb}
C {devices/lab_pin.sym} 600 520 0 0 {name=l_600_520 lab=en}
C {devices/lab_pin.sym} 640 490 2 0 {name=l_640_490 lab=vdd}
C {devices/lab_pin.sym} 640 520 2 0 {name=l_640_520 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=MTNp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 490 2 0 {name=l_1060_490 lab=holdp}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l_1020_520 lab=en}
C {devices/lab_pin.sym} 1060 550 2 0 {name=l_1060_550 lab=dacp}
C {devices/lab_pin.sym} 1060 520 2 0 {name=l_1060_520 lab=vss}
T {MTNp: TG n side: a few kohm against the 60 kohm DAC; drain junction on the hold node stays ~2 fF} 980 570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 520 0 0 {name=MTPp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 550 2 0 {name=l_1480_550 lab=holdp}
C {devices/lab_pin.sym} 1440 520 0 0 {name=l_1440_520 lab=enb}
C {devices/lab_pin.sym} 1480 490 2 0 {name=l_1480_490 lab=dacp}
C {devices/lab_pin.sym} 1480 520 2 0 {name=l_1480_520 lab=vdd}
T {MTPp: TG p side, same size} 1400 570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 780 0 0 {name=MPDp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 750 2 0 {name=l_220_750 lab=holdp}
C {devices/lab_pin.sym} 180 780 0 0 {name=l_180_780 lab=bypass}
C {devices/lab_pin.sym} 220 810 2 0 {name=l_220_810 lab=vss}
C {devices/lab_pin.sym} 220 780 2 0 {name=l_220_780 lab=vss}
T {MPDp: pull-down in bypass; minimum width for least junction on the hold node} 140 830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 780 0 0 {name=MTNn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 750 2 0 {name=l_640_750 lab=holdn}
C {devices/lab_pin.sym} 600 780 0 0 {name=l_600_780 lab=en}
C {devices/lab_pin.sym} 640 810 2 0 {name=l_640_810 lab=dacn}
C {devices/lab_pin.sym} 640 780 2 0 {name=l_640_780 lab=vss}
T {MTNn: TG n side: a few kohm against the 60 kohm DAC; drain junction on the hold node stays ~2 fF} 560 830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 780 0 0 {name=MTPn l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 810 2 0 {name=l_1060_810 lab=holdn}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l_1020_780 lab=enb}
C {devices/lab_pin.sym} 1060 750 2 0 {name=l_1060_750 lab=dacn}
C {devices/lab_pin.sym} 1060 780 2 0 {name=l_1060_780 lab=vdd}
T {MTPn: TG p side, same size} 980 830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 780 0 0 {name=MPDn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 750 2 0 {name=l_1480_750 lab=holdn}
C {devices/lab_pin.sym} 1440 780 0 0 {name=l_1440_780 lab=bypass}
C {devices/lab_pin.sym} 1480 810 2 0 {name=l_1480_810 lab=vss}
C {devices/lab_pin.sym} 1480 780 2 0 {name=l_1480_780 lab=vss}
T {MPDn: pull-down in bypass; minimum width for least junction on the hold node} 1400 830 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 200 1040 0 0 {name=CPen model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 200 1010 2 0 {name=l_200_1010 lab=en}
C {devices/lab_pin.sym} 200 1070 2 0 {name=l_200_1070 lab=vss}
T {CPen: enable wires to both gates} 140 1090 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 620 1040 0 0 {name=CPenb model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 620 1010 2 0 {name=l_620_1010 lab=enb}
C {devices/lab_pin.sym} 620 1070 2 0 {name=l_620_1070 lab=vss}
T {CPenb: enable wires to both gates} 560 1090 0 0 0.18 0.18 {}
