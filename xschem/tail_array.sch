v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=vb}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=b0}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=b1}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=b2}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=b3}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=b4}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=b5}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=b6}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=b7}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=vss}
T {Instance parameters: unit_width and length (um), fixed_units and fixed_fingers. The main tails} 0 -310 0 0 0.2 0.2 {}
T {use the defaults (1 x 2 um units, 1020 fixed, so the 255 LSB span 25% of the fixed current).} 0 -285 0 0 0.2 0.2 {}
T {The cross tails use 0.15 x 2 um units and 1530 fixed in 1.5 um fingers, so one LSB is a small step} 0 -260 0 0 0.2 0.2 {}
T {of the cross current. Long units keep the current from following the pair's source node.} 0 -235 0 0 0.2 0.2 {}
T {One device per bit, w and ng scaled by 2^k, so each bit draws its own mismatch. No switch in d.} 0 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MENP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l1 lab=enb}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MENN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {fixed part, gate on vb itself} 160 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MF l='length*1e-6' w='unit_width*fixed_units*1e-6' ng='fixed_fingers' m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l17 lab=d}
C {devices/lab_pin.sym} 180 100 0 0 {name=l18 lab=vb}
C {devices/lab_pin.sym} 220 130 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 220 100 0 0 {name=l20 lab=vss}
T {bit 0, 1 units} 360 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MBP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 0 {name=l21 lab=bb0}
C {devices/lab_pin.sym} 380 300 0 0 {name=l22 lab=b0}
C {devices/lab_pin.sym} 420 270 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 420 300 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MBN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l25 lab=bb0}
C {devices/lab_pin.sym} 380 400 0 0 {name=l26 lab=b0}
C {devices/lab_pin.sym} 420 430 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 400 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MPA0 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 0 {name=l29 lab=vb}
C {devices/lab_pin.sym} 380 500 0 0 {name=l30 lab=en}
C {devices/lab_pin.sym} 420 530 0 0 {name=l31 lab=m0}
C {devices/lab_pin.sym} 420 500 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MPB0 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l33 lab=m0}
C {devices/lab_pin.sym} 380 600 0 0 {name=l34 lab=b0}
C {devices/lab_pin.sym} 420 630 0 0 {name=l35 lab=g0}
C {devices/lab_pin.sym} 420 600 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MDA0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l37 lab=g0}
C {devices/lab_pin.sym} 380 700 0 0 {name=l38 lab=bb0}
C {devices/lab_pin.sym} 420 730 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 420 700 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MDB0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l41 lab=g0}
C {devices/lab_pin.sym} 380 800 0 0 {name=l42 lab=enb}
C {devices/lab_pin.sym} 420 830 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 420 800 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MU0 l='length*1e-6' w='unit_width*1e-6' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l45 lab=d}
C {devices/lab_pin.sym} 380 900 0 0 {name=l46 lab=g0}
C {devices/lab_pin.sym} 420 930 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 420 900 0 0 {name=l48 lab=vss}
T {bit 1, 2 units} 560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MBP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 330 0 0 {name=l49 lab=bb1}
C {devices/lab_pin.sym} 580 300 0 0 {name=l50 lab=b1}
C {devices/lab_pin.sym} 620 270 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 620 300 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MBN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l53 lab=bb1}
C {devices/lab_pin.sym} 580 400 0 0 {name=l54 lab=b1}
C {devices/lab_pin.sym} 620 430 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 620 400 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MPA1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l57 lab=vb}
C {devices/lab_pin.sym} 580 500 0 0 {name=l58 lab=en}
C {devices/lab_pin.sym} 620 530 0 0 {name=l59 lab=m1}
C {devices/lab_pin.sym} 620 500 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MPB1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l61 lab=m1}
C {devices/lab_pin.sym} 580 600 0 0 {name=l62 lab=b1}
C {devices/lab_pin.sym} 620 630 0 0 {name=l63 lab=g1}
C {devices/lab_pin.sym} 620 600 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MDA1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 670 0 0 {name=l65 lab=g1}
C {devices/lab_pin.sym} 580 700 0 0 {name=l66 lab=bb1}
C {devices/lab_pin.sym} 620 730 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 620 700 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MDB1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l69 lab=g1}
C {devices/lab_pin.sym} 580 800 0 0 {name=l70 lab=enb}
C {devices/lab_pin.sym} 620 830 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 620 800 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MU1 l='length*1e-6' w='unit_width*2e-6' ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l73 lab=d}
C {devices/lab_pin.sym} 580 900 0 0 {name=l74 lab=g1}
C {devices/lab_pin.sym} 620 930 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 620 900 0 0 {name=l76 lab=vss}
T {bit 2, 4 units} 760 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MBP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 0 {name=l77 lab=bb2}
C {devices/lab_pin.sym} 780 300 0 0 {name=l78 lab=b2}
C {devices/lab_pin.sym} 820 270 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 820 300 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MBN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l81 lab=bb2}
C {devices/lab_pin.sym} 780 400 0 0 {name=l82 lab=b2}
C {devices/lab_pin.sym} 820 430 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 820 400 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MPA2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 0 {name=l85 lab=vb}
C {devices/lab_pin.sym} 780 500 0 0 {name=l86 lab=en}
C {devices/lab_pin.sym} 820 530 0 0 {name=l87 lab=m2}
C {devices/lab_pin.sym} 820 500 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MPB2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l89 lab=m2}
C {devices/lab_pin.sym} 780 600 0 0 {name=l90 lab=b2}
C {devices/lab_pin.sym} 820 630 0 0 {name=l91 lab=g2}
C {devices/lab_pin.sym} 820 600 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MDA2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 0 {name=l93 lab=g2}
C {devices/lab_pin.sym} 780 700 0 0 {name=l94 lab=bb2}
C {devices/lab_pin.sym} 820 730 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 820 700 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MDB2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l97 lab=g2}
C {devices/lab_pin.sym} 780 800 0 0 {name=l98 lab=enb}
C {devices/lab_pin.sym} 820 830 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 820 800 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MU2 l='length*1e-6' w='unit_width*4e-6' ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l101 lab=d}
C {devices/lab_pin.sym} 780 900 0 0 {name=l102 lab=g2}
C {devices/lab_pin.sym} 820 930 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 820 900 0 0 {name=l104 lab=vss}
T {bit 3, 8 units} 960 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MBP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l105 lab=bb3}
C {devices/lab_pin.sym} 980 300 0 0 {name=l106 lab=b3}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MBN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l109 lab=bb3}
C {devices/lab_pin.sym} 980 400 0 0 {name=l110 lab=b3}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=MPA3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l113 lab=vb}
C {devices/lab_pin.sym} 980 500 0 0 {name=l114 lab=en}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l115 lab=m3}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MPB3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l117 lab=m3}
C {devices/lab_pin.sym} 980 600 0 0 {name=l118 lab=b3}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l119 lab=g3}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=MDA3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 670 0 0 {name=l121 lab=g3}
C {devices/lab_pin.sym} 980 700 0 0 {name=l122 lab=bb3}
C {devices/lab_pin.sym} 1020 730 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1020 700 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MDB3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l125 lab=g3}
C {devices/lab_pin.sym} 980 800 0 0 {name=l126 lab=enb}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MU3 l='length*1e-6' w='unit_width*8e-6' ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l129 lab=d}
C {devices/lab_pin.sym} 980 900 0 0 {name=l130 lab=g3}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l132 lab=vss}
T {bit 4, 16 units} 1160 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MBP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l133 lab=bb4}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l134 lab=b4}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MBN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l137 lab=bb4}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l138 lab=b4}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MPA4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l141 lab=vb}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l142 lab=en}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l143 lab=m4}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MPB4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l145 lab=m4}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l146 lab=b4}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l147 lab=g4}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MDA4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l149 lab=g4}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l150 lab=bb4}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MDB4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l153 lab=g4}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l154 lab=enb}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MU4 l='length*1e-6' w='unit_width*16e-6' ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l157 lab=d}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l158 lab=g4}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l160 lab=vss}
T {bit 5, 32 units} 1360 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MBP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l161 lab=bb5}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l162 lab=b5}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MBN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l165 lab=bb5}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l166 lab=b5}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=MPA5 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l169 lab=vb}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l170 lab=en}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l171 lab=m5}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MPB5 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l173 lab=m5}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l174 lab=b5}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l175 lab=g5}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=MDA5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l177 lab=g5}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l178 lab=bb5}
C {devices/lab_pin.sym} 1420 730 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 1420 700 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MDB5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l181 lab=g5}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l182 lab=enb}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=MU5 l='length*1e-6' w='unit_width*32e-6' ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 870 0 0 {name=l185 lab=d}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l186 lab=g5}
C {devices/lab_pin.sym} 1420 930 0 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l188 lab=vss}
T {bit 6, 64 units} 1560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MBP6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l189 lab=bb6}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l190 lab=b6}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MBN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l193 lab=bb6}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l194 lab=b6}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=MPA6 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l197 lab=vb}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l198 lab=en}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l199 lab=m6}
C {devices/lab_pin.sym} 1620 500 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MPB6 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l201 lab=m6}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l202 lab=b6}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l203 lab=g6}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=MDA6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l205 lab=g6}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l206 lab=bb6}
C {devices/lab_pin.sym} 1620 730 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1620 700 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MDB6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l209 lab=g6}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l210 lab=enb}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MU6 l='length*1e-6' w='unit_width*64e-6' ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l213 lab=d}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l214 lab=g6}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l216 lab=vss}
T {bit 7, 128 units} 1760 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=MBP7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l217 lab=bb7}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l218 lab=b7}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MBN7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l221 lab=bb7}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l222 lab=b7}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=MPA7 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l225 lab=vb}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l226 lab=en}
C {devices/lab_pin.sym} 1820 530 0 0 {name=l227 lab=m7}
C {devices/lab_pin.sym} 1820 500 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MPB7 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l229 lab=m7}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l230 lab=b7}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l231 lab=g7}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=MDA7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 670 0 0 {name=l233 lab=g7}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l234 lab=bb7}
C {devices/lab_pin.sym} 1820 730 0 0 {name=l235 lab=vss}
C {devices/lab_pin.sym} 1820 700 0 0 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MDB7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l237 lab=g7}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l238 lab=enb}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=MU7 l='length*1e-6' w='unit_width*128e-6' ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l241 lab=d}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l242 lab=g7}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l243 lab=vss}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l244 lab=vss}
T {The fixed gate sits on vb directly. Behind a switch its 17 pF gate held every kick of the source node for hundreds of ns.} 0 -210 0 0 0.25 0.25 {}
T {Pass devices 2 um: a unit gate settles within a hold phase after a source kick.} 0 -185 0 0 0.25 0.25 {}
