v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bypass: transmission gates from the DAC outputs to the output pins, on only while bypass is high, so normal mode has no switch in the signal path.} -700 -200 0 0 0.4 0.4 {}
T {Control} -460 -40 0 0 0.3 0.3 {}
T {off opens the load headers of the buffer and offb pulls its tails to vss.
offb follows off, so on leaving bypass the tails start after the headers have closed.} -460 260 0 0 0.2 0.2 {}
T {Mbbn 1u and Mbbp 2u: bb drives two pass gates and one inverter.
Moff and Moffb 2u and 4u: header gates and tail enables, 20 fF of wire each.} -460 320 0 0 0.2 0.2 {}
T {Pass devices} 240 -40 0 0 0.3 0.3 {}
T {Mpass 2u / 0.13u: 7 kOhm at 0.70 V and 0 C on ss, small against the DAC behind it.
Mpassn 1u / 0.3u on off takes the low taps, sized so that Ron changes least from 0.70 to 1.00 V,
because the disabled buffer leaks onto the pins at 85 C and unequal Ron turns that into a level error.
Together about 2 fF of junction on each output pin.} 240 220 0 0 0.2 0.2 {}
T {Wire loads} -460 420 0 0 0.3 0.3 {}
N -380 130 -380 150 {lab=bb}
N -380 150 -380 170 {lab=bb}
N -380 150 -220 150 {lab=bb}
N -420 100 -420 150 {lab=bypass}
N -420 150 -420 200 {lab=bypass}
N -460 150 -420 150 {lab=bypass}
N -220 100 -220 150 {lab=bb}
N -220 150 -220 200 {lab=bb}
N -180 130 -180 150 {lab=off}
N -180 150 -180 170 {lab=off}
N -180 150 -20 150 {lab=off}
N -20 100 -20 150 {lab=off}
N -20 150 -20 200 {lab=off}
N 20 130 20 150 {lab=offb}
N 20 150 20 170 {lab=offb}
N 20 150 100 150 {lab=offb}
C {devices/iopin.sym} -700 0 0 0 {name=p1 lab=dacp}
C {devices/iopin.sym} -700 40 0 0 {name=p2 lab=dacn}
C {devices/iopin.sym} -700 80 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -700 120 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -700 160 0 0 {name=p5 lab=bypass}
C {devices/opin.sym} -700 200 0 0 {name=p6 lab=off}
C {devices/opin.sym} -700 240 0 0 {name=p7 lab=offb}
C {devices/iopin.sym} -700 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -700 320 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 100 0 0 {name=Mbbp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 70 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -380 100 2 0 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 200 0 0 {name=Mbbn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 230 2 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} -380 200 2 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} -460 150 0 0 {name=l5 lab=bypass}
C {devices/lab_wire.sym} -300 150 0 0 {name=l6 lab=bb}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 100 0 0 {name=Moffp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 70 2 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -180 100 2 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=Moffn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 230 2 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} -180 200 2 0 {name=l10 lab=vss}
C {devices/lab_wire.sym} -100 150 0 0 {name=l11 lab=off}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=Moffbp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 2 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 20 100 2 0 {name=l13 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Moffbn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 2 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 20 200 2 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 100 150 2 0 {name=l16 lab=offb}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=Mpass[1:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 70 2 0 {name=l17 lab=dacp,dacn}
C {devices/lab_pin.sym} 280 100 0 0 {name=l18 lab=bb}
C {devices/lab_pin.sym} 320 100 2 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 320 130 2 0 {name=l20 lab=outp,outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=Mpassn[1:0] l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 70 2 0 {name=l31 lab=outp,outn}
C {devices/lab_pin.sym} 480 100 0 0 {name=l32 lab=off}
C {devices/lab_pin.sym} 520 100 2 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 520 130 2 0 {name=l34 lab=dacp,dacn}
C {sg13g2_pr/cap_cpara.sym} -440 520 0 0 {name=Coff model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} -440 490 2 0 {name=l21 lab=off}
C {devices/lab_pin.sym} -440 550 2 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -340 520 0 0 {name=Coffb model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} -340 490 2 0 {name=l23 lab=offb}
C {devices/lab_pin.sym} -340 550 2 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -240 520 0 0 {name=Cout[1:0] model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} -240 490 2 0 {name=l25 lab=outp,outn}
C {devices/lab_pin.sym} -240 550 2 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -100 520 0 0 {name=Cdac[1:0] model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} -100 490 2 0 {name=l27 lab=dacp,dacn}
C {devices/lab_pin.sym} -100 550 2 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 40 520 0 0 {name=Cbb model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 40 490 2 0 {name=l29 lab=bb}
C {devices/lab_pin.sym} 40 550 2 0 {name=l30 lab=vss}
