v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6-bit differential rppd-string DAC. dacp is tap i and dacn is tap 63 - i (i = d5..d0), where tap 0 is refn and tap 63 the top of the string.} -1100 -200 0 0 0.4 0.4 {}
T {Enable} -860 -60 0 0 0.3 0.3 {}
T {Mien 1u / 2u drives the 90 fF gate of Men in a few ns.} -860 250 0 0 0.2 0.2 {}
T {Men 80u / 0.13u in 16 fingers: 32 Ohm at tt and 38 Ohm at ss_cold,
under the 50 Ohm budget of the span.
Body on refp, because its drain junction has no bias while it is on.} -660 30 0 0 0.2 0.2 {}
T {String} -420 -60 0 0 0.3 0.3 {}
T {63 segments of rppd 1u x 36u, 9.3 kOhm each:
586 kOhm at tt and 530 kOhm with bcs resistors at 85 C,
above the 500 kOhm floor, so about 0.5 uA.} -420 220 0 0 0.2 0.2 {}
T {Bit inverters} -860 420 0 0 0.3 0.3 {}
T {1u / 2u: at bit 0, db drives the MA gates of 64 switch cells (about 0.15 pF) in a few ns.
The trees take the true bits straight from the pins, which carry about 0.2 pF each at bit 0.} -860 660 0 0 0.2 0.2 {}
T {Wire loads} -860 780 0 0 0.3 0.3 {}
T {p tree: odd children on a, so node j of level k takes its odd child while bit k is high} -100 -100 0 0 0.3 0.3 {}
T {n tree: even children on a, so it selects tap 63 - i} -100 220 0 0 0.3 0.3 {}
N -780 130 -780 150 {lab=enb}
N -780 150 -780 170 {lab=enb}
N -780 150 -620 150 {lab=enb}
N -820 100 -820 150 {lab=en}
N -820 150 -820 200 {lab=en}
N -860 150 -820 150 {lab=en}
N -780 530 -780 550 {lab=db[5:0]}
N -780 550 -780 570 {lab=db[5:0]}
N -780 550 -700 550 {lab=db[5:0]}
N -820 500 -820 550 {lab=d5,d4,d3,d2,d1,d0}
N -820 550 -820 600 {lab=d5,d4,d3,d2,d1,d0}
N -860 550 -820 550 {lab=d5,d4,d3,d2,d1,d0}
C {devices/ipin.sym} -1100 0 0 0 {name=p1 lab=refp}
C {devices/ipin.sym} -1100 40 0 0 {name=p2 lab=refn}
C {devices/ipin.sym} -1100 80 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -1100 120 0 0 {name=p4 lab=d0}
C {devices/ipin.sym} -1100 160 0 0 {name=p5 lab=d1}
C {devices/ipin.sym} -1100 200 0 0 {name=p6 lab=d2}
C {devices/ipin.sym} -1100 240 0 0 {name=p7 lab=d3}
C {devices/ipin.sym} -1100 280 0 0 {name=p8 lab=d4}
C {devices/ipin.sym} -1100 320 0 0 {name=p9 lab=d5}
C {devices/opin.sym} -1100 360 0 0 {name=p10 lab=dacp}
C {devices/opin.sym} -1100 400 0 0 {name=p11 lab=dacn}
C {devices/iopin.sym} -1100 440 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -1100 480 0 0 {name=p13 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 100 0 0 {name=Mienp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -780 70 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -780 100 2 0 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 200 0 0 {name=Mienn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -780 230 2 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} -780 200 2 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} -860 150 0 0 {name=l5 lab=en}
C {devices/lab_wire.sym} -700 150 0 0 {name=l103 lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 150 0 0 {name=Men l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 120 2 0 {name=l6 lab=refp}
C {devices/lab_pin.sym} -580 150 2 0 {name=l7 lab=refp}
C {devices/lab_pin.sym} -580 180 2 0 {name=l8 lab=top}
C {sg13g2_pr/rppd.sym} -350 150 0 0 {name=R[62:0] w=1u l=36u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -350 120 2 0 {name=l9 lab=top,t[62:1]}
C {devices/lab_pin.sym} -350 180 2 0 {name=l10 lab=t[62:1],refn}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 500 0 0 {name=Minvp[5:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -780 470 2 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -780 500 2 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 600 0 0 {name=Minvn[5:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -780 630 2 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} -780 600 2 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} -860 550 0 0 {name=l15 lab=d5,d4,d3,d2,d1,d0}
C {devices/lab_pin.sym} -700 550 2 0 {name=l16 lab=db[5:0]}
C {sg13g2_pr/cap_cpara.sym} -840 880 0 0 {name=Cenb model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} -840 850 2 0 {name=l17 lab=enb}
C {devices/lab_pin.sym} -840 910 2 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -740 880 0 0 {name=Crefp model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} -740 850 2 0 {name=l19 lab=refp}
C {devices/lab_pin.sym} -740 910 2 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -640 880 0 0 {name=Ctop model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} -640 850 2 0 {name=l21 lab=top}
C {devices/lab_pin.sym} -640 910 2 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -540 880 0 0 {name=Cd[5:0] model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} -540 850 2 0 {name=l23 lab=d5,d4,d3,d2,d1,d0}
C {devices/lab_pin.sym} -540 910 2 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -340 880 0 0 {name=Cdb[5:0] model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} -340 850 2 0 {name=l25 lab=db[5:0]}
C {devices/lab_pin.sym} -340 910 2 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -240 880 0 0 {name=Cdacp model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} -240 850 2 0 {name=l27 lab=dacp}
C {devices/lab_pin.sym} -240 910 2 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -140 880 0 0 {name=Cdacn model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} -140 850 2 0 {name=l29 lab=dacn}
C {devices/lab_pin.sym} -140 910 2 0 {name=l30 lab=vss}
C {dac_switch.sym} 0 0 0 0 {name=XP0[31:0]}
C {devices/lab_pin.sym} -80 0 0 0 {name=l31 lab=top,t[61:1:2]}
C {devices/lab_pin.sym} -80 20 0 0 {name=l32 lab=t[62:2:2],refn}
C {devices/lab_pin.sym} -80 40 0 0 {name=l33 lab=d0}
C {devices/lab_pin.sym} -80 60 0 0 {name=l34 lab=db[0]}
C {devices/lab_pin.sym} 80 0 2 0 {name=l35 lab=p0[31:0]}
C {devices/lab_pin.sym} 80 40 2 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 80 60 2 0 {name=l201 lab=vss}
C {dac_switch.sym} 400 0 0 0 {name=XP1[15:0]}
C {devices/lab_pin.sym} 320 0 0 0 {name=l37 lab=p0[31:1:2]}
C {devices/lab_pin.sym} 320 20 0 0 {name=l38 lab=p0[30:0:2]}
C {devices/lab_pin.sym} 320 40 0 0 {name=l39 lab=d1}
C {devices/lab_pin.sym} 320 60 0 0 {name=l40 lab=db[1]}
C {devices/lab_pin.sym} 480 0 2 0 {name=l41 lab=p1[15:0]}
C {devices/lab_pin.sym} 480 40 2 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 480 60 2 0 {name=l202 lab=vss}
C {dac_switch.sym} 800 0 0 0 {name=XP2[7:0]}
C {devices/lab_pin.sym} 720 0 0 0 {name=l43 lab=p1[15:1:2]}
C {devices/lab_pin.sym} 720 20 0 0 {name=l44 lab=p1[14:0:2]}
C {devices/lab_pin.sym} 720 40 0 0 {name=l45 lab=d2}
C {devices/lab_pin.sym} 720 60 0 0 {name=l46 lab=db[2]}
C {devices/lab_pin.sym} 880 0 2 0 {name=l47 lab=p2[7:0]}
C {devices/lab_pin.sym} 880 40 2 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 880 60 2 0 {name=l203 lab=vss}
C {dac_switch.sym} 1200 0 0 0 {name=XP3[3:0]}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l49 lab=p2[7:1:2]}
C {devices/lab_pin.sym} 1120 20 0 0 {name=l50 lab=p2[6:0:2]}
C {devices/lab_pin.sym} 1120 40 0 0 {name=l51 lab=d3}
C {devices/lab_pin.sym} 1120 60 0 0 {name=l52 lab=db[3]}
C {devices/lab_pin.sym} 1280 0 2 0 {name=l53 lab=p3[3:0]}
C {devices/lab_pin.sym} 1280 40 2 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1280 60 2 0 {name=l204 lab=vss}
C {dac_switch.sym} 1600 0 0 0 {name=XP4[1:0]}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l55 lab=p3[3:1:2]}
C {devices/lab_pin.sym} 1520 20 0 0 {name=l56 lab=p3[2:0:2]}
C {devices/lab_pin.sym} 1520 40 0 0 {name=l57 lab=d4}
C {devices/lab_pin.sym} 1520 60 0 0 {name=l58 lab=db[4]}
C {devices/lab_pin.sym} 1680 0 2 0 {name=l59 lab=p4[1:0]}
C {devices/lab_pin.sym} 1680 40 2 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 1680 60 2 0 {name=l205 lab=vss}
C {dac_switch.sym} 2000 0 0 0 {name=XP5}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l61 lab=p4[1]}
C {devices/lab_pin.sym} 1920 20 0 0 {name=l62 lab=p4[0]}
C {devices/lab_pin.sym} 1920 40 0 0 {name=l63 lab=d5}
C {devices/lab_pin.sym} 1920 60 0 0 {name=l64 lab=db[5]}
C {devices/lab_pin.sym} 2080 0 2 0 {name=l65 lab=dacp}
C {devices/lab_pin.sym} 2080 40 2 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 2080 60 2 0 {name=l206 lab=vss}
C {dac_switch.sym} 0 320 0 0 {name=XN0[31:0]}
C {devices/lab_pin.sym} -80 320 0 0 {name=l67 lab=t[62:2:2],refn}
C {devices/lab_pin.sym} -80 340 0 0 {name=l68 lab=top,t[61:1:2]}
C {devices/lab_pin.sym} -80 360 0 0 {name=l69 lab=d0}
C {devices/lab_pin.sym} -80 380 0 0 {name=l70 lab=db[0]}
C {devices/lab_pin.sym} 80 320 2 0 {name=l71 lab=n0[31:0]}
C {devices/lab_pin.sym} 80 360 2 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 80 380 2 0 {name=l207 lab=vss}
C {dac_switch.sym} 400 320 0 0 {name=XN1[15:0]}
C {devices/lab_pin.sym} 320 320 0 0 {name=l73 lab=n0[30:0:2]}
C {devices/lab_pin.sym} 320 340 0 0 {name=l74 lab=n0[31:1:2]}
C {devices/lab_pin.sym} 320 360 0 0 {name=l75 lab=d1}
C {devices/lab_pin.sym} 320 380 0 0 {name=l76 lab=db[1]}
C {devices/lab_pin.sym} 480 320 2 0 {name=l77 lab=n1[15:0]}
C {devices/lab_pin.sym} 480 360 2 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 480 380 2 0 {name=l208 lab=vss}
C {dac_switch.sym} 800 320 0 0 {name=XN2[7:0]}
C {devices/lab_pin.sym} 720 320 0 0 {name=l79 lab=n1[14:0:2]}
C {devices/lab_pin.sym} 720 340 0 0 {name=l80 lab=n1[15:1:2]}
C {devices/lab_pin.sym} 720 360 0 0 {name=l81 lab=d2}
C {devices/lab_pin.sym} 720 380 0 0 {name=l82 lab=db[2]}
C {devices/lab_pin.sym} 880 320 2 0 {name=l83 lab=n2[7:0]}
C {devices/lab_pin.sym} 880 360 2 0 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 880 380 2 0 {name=l209 lab=vss}
C {dac_switch.sym} 1200 320 0 0 {name=XN3[3:0]}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l85 lab=n2[6:0:2]}
C {devices/lab_pin.sym} 1120 340 0 0 {name=l86 lab=n2[7:1:2]}
C {devices/lab_pin.sym} 1120 360 0 0 {name=l87 lab=d3}
C {devices/lab_pin.sym} 1120 380 0 0 {name=l88 lab=db[3]}
C {devices/lab_pin.sym} 1280 320 2 0 {name=l89 lab=n3[3:0]}
C {devices/lab_pin.sym} 1280 360 2 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 1280 380 2 0 {name=l210 lab=vss}
C {dac_switch.sym} 1600 320 0 0 {name=XN4[1:0]}
C {devices/lab_pin.sym} 1520 320 0 0 {name=l91 lab=n3[2:0:2]}
C {devices/lab_pin.sym} 1520 340 0 0 {name=l92 lab=n3[3:1:2]}
C {devices/lab_pin.sym} 1520 360 0 0 {name=l93 lab=d4}
C {devices/lab_pin.sym} 1520 380 0 0 {name=l94 lab=db[4]}
C {devices/lab_pin.sym} 1680 320 2 0 {name=l95 lab=n4[1:0]}
C {devices/lab_pin.sym} 1680 360 2 0 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 1680 380 2 0 {name=l211 lab=vss}
C {dac_switch.sym} 2000 320 0 0 {name=XN5}
C {devices/lab_pin.sym} 1920 320 0 0 {name=l97 lab=n4[0]}
C {devices/lab_pin.sym} 1920 340 0 0 {name=l98 lab=n4[1]}
C {devices/lab_pin.sym} 1920 360 0 0 {name=l99 lab=d5}
C {devices/lab_pin.sym} 1920 380 0 0 {name=l100 lab=db[5]}
C {devices/lab_pin.sym} 2080 320 2 0 {name=l101 lab=dacn}
C {devices/lab_pin.sym} 2080 360 2 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 2080 380 2 0 {name=l212 lab=vss}
