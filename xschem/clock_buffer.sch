v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=cal}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=trk}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=trkb}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=vss}
T {clock_buffer: trk = clk and not cal, trkb its complement} -200 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MI0n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 2 0 {name=l_220_-30 lab=calb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l_180_0 lab=cal}
C {devices/lab_pin.sym} 220 30 2 0 {name=l_220_30 lab=vss}
C {devices/lab_pin.sym} 220 0 2 0 {name=l_220_0 lab=vss}
T {MI0n: cal is static: minimum inverter} 140 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=MI0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 30 2 0 {name=l_640_30 lab=calb}
C {devices/lab_pin.sym} 600 0 0 0 {name=l_600_0 lab=cal}
C {devices/lab_pin.sym} 640 -30 2 0 {name=l_640_-30 lab=vdd}
C {devices/lab_pin.sym} 640 0 2 0 {name=l_640_0 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MNA1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 2 0 {name=l_1060_-30 lab=a}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l_1020_0 lab=clk}
C {devices/lab_pin.sym} 1060 30 2 0 {name=l_1060_30 lab=na}
C {devices/lab_pin.sym} 1060 0 2 0 {name=l_1060_0 lab=vss}
T {MNA1: NAND first stage, light load on the 50 ohm clock line} 980 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 0 {name=MNA2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -30 2 0 {name=l_1480_-30 lab=na}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l_1440_0 lab=calb}
C {devices/lab_pin.sym} 1480 30 2 0 {name=l_1480_30 lab=vss}
C {devices/lab_pin.sym} 1480 0 2 0 {name=l_1480_0 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=MNAP1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 290 2 0 {name=l_220_290 lab=a}
C {devices/lab_pin.sym} 180 260 0 0 {name=l_180_260 lab=clk}
C {devices/lab_pin.sym} 220 230 2 0 {name=l_220_230 lab=vdd}
C {devices/lab_pin.sym} 220 260 2 0 {name=l_220_260 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 260 0 0 {name=MNAP2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 290 2 0 {name=l_640_290 lab=a}
C {devices/lab_pin.sym} 600 260 0 0 {name=l_600_260 lab=calb}
C {devices/lab_pin.sym} 640 230 2 0 {name=l_640_230 lab=vdd}
C {devices/lab_pin.sym} 640 260 2 0 {name=l_640_260 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=MI1n l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 230 2 0 {name=l_1060_230 lab=trk}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l_1020_260 lab=a}
C {devices/lab_pin.sym} 1060 290 2 0 {name=l_1060_290 lab=vss}
C {devices/lab_pin.sym} 1060 260 2 0 {name=l_1060_260 lab=vss}
T {MI1n: strong pull-down parks x early at the sampling edge. MI1p is weak (2u) so trk rises after trkb has fallen, and g is precharged through Mcas before Cb connects (less bottom-plate undershoot on Mcb)} 980 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 260 0 0 {name=MI1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 290 2 0 {name=l_1480_290 lab=trk}
C {devices/lab_pin.sym} 1440 260 0 0 {name=l_1440_260 lab=a}
C {devices/lab_pin.sym} 1480 230 2 0 {name=l_1480_230 lab=vdd}
C {devices/lab_pin.sym} 1480 260 2 0 {name=l_1480_260 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=MI2n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 490 2 0 {name=l_220_490 lab=b}
C {devices/lab_pin.sym} 180 520 0 0 {name=l_180_520 lab=a}
C {devices/lab_pin.sym} 220 550 2 0 {name=l_220_550 lab=vss}
C {devices/lab_pin.sym} 220 520 2 0 {name=l_220_520 lab=vss}
T {MI2n: trkb pre-driver; strong pull-up for an early trkb fall at the start of track} 140 570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 520 0 0 {name=MI2p l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 550 2 0 {name=l_640_550 lab=b}
C {devices/lab_pin.sym} 600 520 0 0 {name=l_600_520 lab=a}
C {devices/lab_pin.sym} 640 490 2 0 {name=l_640_490 lab=vdd}
C {devices/lab_pin.sym} 640 520 2 0 {name=l_640_520 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=MI3n l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 490 2 0 {name=l_1060_490 lab=trkb}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l_1020_520 lab=b}
C {devices/lab_pin.sym} 1060 550 2 0 {name=l_1060_550 lab=vss}
C {devices/lab_pin.sym} 1060 520 2 0 {name=l_1060_520 lab=vss}
T {MI3n: drives Mdis, Mmid and the Mcb buffer of two switches (~90 fF); strong pull-down for the early fall} 980 570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 520 0 0 {name=MI3p l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 550 2 0 {name=l_1480_550 lab=trkb}
C {devices/lab_pin.sym} 1440 520 0 0 {name=l_1440_520 lab=b}
C {devices/lab_pin.sym} 1480 490 2 0 {name=l_1480_490 lab=vdd}
C {devices/lab_pin.sym} 1480 520 2 0 {name=l_1480_520 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 200 780 0 0 {name=CPW1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 200 750 2 0 {name=l_200_750 lab=trk}
C {devices/lab_pin.sym} 200 810 2 0 {name=l_200_810 lab=vss}
T {CPW1: wire to the two switches} 140 830 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 620 780 0 0 {name=CPW2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 620 750 2 0 {name=l_620_750 lab=trkb}
C {devices/lab_pin.sym} 620 810 2 0 {name=l_620_810 lab=vss}
T {CPW2: wire to the two switches} 560 830 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1040 780 0 0 {name=CPW3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1040 750 2 0 {name=l_1040_750 lab=b}
C {devices/lab_pin.sym} 1040 810 2 0 {name=l_1040_810 lab=vss}
T {CPW3: pre-driver wire} 980 830 0 0 0.18 0.18 {}
