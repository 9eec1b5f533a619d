v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=dacp}
C {devices/iopin.sym} -600 40 0 0 {name=p2 lab=dacn}
C {devices/iopin.sym} -600 80 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -600 120 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -600 160 0 0 {name=p5 lab=bypass}
C {devices/opin.sym} -600 200 0 0 {name=p6 lab=off}
C {devices/opin.sym} -600 240 0 0 {name=p7 lab=offb}
C {devices/iopin.sym} -600 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -600 320 0 0 {name=p9 lab=vss}
T {bypass_mux: TG dacp-outp and dacn-outn, on only while bypass is high (DR3: no switch in the signal path in normal mode).} -600 -320 0 0 0.4 0.4 {}
T {TG nmos 0.5u/0.3u + pmos 2u/0.3u: Ron <= 9 kOhm over 0.7..1.0 V at ss_cold (the DAC behind it is ~150 kOhm), ~2 fF of junction on each output pin, pA off leakage at ff_hot.} -600 -280 0 0 0.4 0.4 {}
T {off = bypass (opens the buffer's PMOS load headers, pulls its tails to vss), offb = its complement (tail enable). Final drivers 2u/4u hold header gates and tail nets firmly.} -600 -240 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=Miap l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 lab=bypass}
C {devices/lab_pin.sym} 20 430 0 0 {name=l3 lab=bb}
C {devices/lab_pin.sym} 20 400 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=Mian l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l5 lab=bb}
C {devices/lab_pin.sym} -20 480 0 0 {name=l6 lab=bypass}
C {devices/lab_pin.sym} 20 510 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 480 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=Misp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 180 400 0 0 {name=l10 lab=bb}
C {devices/lab_pin.sym} 220 430 0 0 {name=l11 lab=sw}
C {devices/lab_pin.sym} 220 400 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 480 0 0 {name=Misn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 450 0 0 {name=l13 lab=sw}
C {devices/lab_pin.sym} 180 480 0 0 {name=l14 lab=bb}
C {devices/lab_pin.sym} 220 510 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 480 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=Mtgpn l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 0 {name=l17 lab=dacp}
C {devices/lab_pin.sym} 480 400 0 0 {name=l18 lab=sw}
C {devices/lab_pin.sym} 520 430 0 0 {name=l19 lab=outp}
C {devices/lab_pin.sym} 520 400 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 400 0 0 {name=Mtgpp l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 370 0 0 {name=l21 lab=outp}
C {devices/lab_pin.sym} 600 400 0 0 {name=l22 lab=bb}
C {devices/lab_pin.sym} 640 430 0 0 {name=l23 lab=dacp}
C {devices/lab_pin.sym} 640 400 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=Mtgnn l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 0 {name=l25 lab=dacn}
C {devices/lab_pin.sym} 480 600 0 0 {name=l26 lab=sw}
C {devices/lab_pin.sym} 520 630 0 0 {name=l27 lab=outn}
C {devices/lab_pin.sym} 520 600 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 600 0 0 {name=Mtgnp l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 570 0 0 {name=l29 lab=outn}
C {devices/lab_pin.sym} 600 600 0 0 {name=l30 lab=bb}
C {devices/lab_pin.sym} 640 630 0 0 {name=l31 lab=dacn}
C {devices/lab_pin.sym} 640 600 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=Miop l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l34 lab=bb}
C {devices/lab_pin.sym} 20 830 0 0 {name=l35 lab=off}
C {devices/lab_pin.sym} 20 800 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=Mion l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 0 {name=l37 lab=off}
C {devices/lab_pin.sym} -20 880 0 0 {name=l38 lab=bb}
C {devices/lab_pin.sym} 20 910 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 880 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=Micp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 180 800 0 0 {name=l42 lab=bb}
C {devices/lab_pin.sym} 220 830 0 0 {name=l43 lab=ob1}
C {devices/lab_pin.sym} 220 800 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 880 0 0 {name=Micn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 850 0 0 {name=l45 lab=ob1}
C {devices/lab_pin.sym} 180 880 0 0 {name=l46 lab=bb}
C {devices/lab_pin.sym} 220 910 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 220 880 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=Midp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 380 800 0 0 {name=l50 lab=ob1}
C {devices/lab_pin.sym} 420 830 0 0 {name=l51 lab=offb}
C {devices/lab_pin.sym} 420 800 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 880 0 0 {name=Midn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 850 0 0 {name=l53 lab=offb}
C {devices/lab_pin.sym} 380 880 0 0 {name=l54 lab=ob1}
C {devices/lab_pin.sym} 420 910 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 420 880 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1000 0 0 {name=Coff model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 800 970 0 0 {name=l57 lab=off}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1000 0 0 {name=Coffb model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 900 970 0 0 {name=l59 lab=offb}
C {devices/lab_pin.sym} 900 1030 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1000 0 0 {name=Coutp model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1000 970 0 0 {name=l61 lab=outp}
C {devices/lab_pin.sym} 1000 1030 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 1000 0 0 {name=Coutn model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1100 970 0 0 {name=l63 lab=outn}
C {devices/lab_pin.sym} 1100 1030 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1000 0 0 {name=Cdacp model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l65 lab=dacp}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 1000 0 0 {name=Cdacn model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1300 970 0 0 {name=l67 lab=dacn}
C {devices/lab_pin.sym} 1300 1030 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 1000 0 0 {name=Cbb model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1400 970 0 0 {name=l69 lab=bb}
C {devices/lab_pin.sym} 1400 1030 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1000 0 0 {name=Csw model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1500 970 0 0 {name=l71 lab=sw}
C {devices/lab_pin.sym} 1500 1030 0 0 {name=l72 lab=vss}
T {Written by xschem/draw_dac.py. Change the script and run it, not this file.} -600 -460 0 0 0.4 0.4 {}
