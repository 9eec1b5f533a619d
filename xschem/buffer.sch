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
T {Headers: off high opens the loads. Thick-oxide devices, because in bypass a core device's off leakage (near 100 nA at ff_hot) flows into the pins and shifts the DAC level. 560 um gives the former 60 / 0.13 um header's resistance at tt.} 0 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -250 0 0 {name=MH1 l=0.45u w=560u ng=28 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -220 0 0 {name=l1 lab=hp}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l2 lab=off}
C {devices/lab_pin.sym} 120 -280 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 120 -250 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -250 0 0 {name=MH2 l=0.45u w=560u ng=28 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -220 0 0 {name=l5 lab=hn}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l6 lab=off}
C {devices/lab_pin.sym} 520 -280 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 520 -250 0 0 {name=l8 lab=vdd}
T {Loads 3 x 3 units (one unit), drop near 0.26 V at tt, so the output common mode stays above 0.9 V at ff_hot} 0 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 -400 0 0 {name=RL1_1 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 -430 0 0 {name=lrl1a1 lab=hp}
C {devices/lab_pin.sym} 2000 -370 0 0 {name=lrl1b1 lab=rl1__1_1}
C {sg13g2_pr/rppd.sym} 2000 -300 0 0 {name=RL1_2 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 -330 0 0 {name=lrl1a2 lab=rl1__1_1}
C {devices/lab_pin.sym} 2000 -270 0 0 {name=lrl1b2 lab=rl1__1_2}
C {sg13g2_pr/rppd.sym} 2000 -200 0 0 {name=RL1_3 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 -230 0 0 {name=lrl1a3 lab=rl1__1_2}
C {devices/lab_pin.sym} 2000 -170 0 0 {name=lrl1b3 lab=outp}
C {sg13g2_pr/rppd.sym} 2080 -400 0 0 {name=RL1_4 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2080 -430 0 0 {name=lrl1a4 lab=hp}
C {devices/lab_pin.sym} 2080 -370 0 0 {name=lrl1b4 lab=rl1__2_1}
C {sg13g2_pr/rppd.sym} 2080 -300 0 0 {name=RL1_5 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2080 -330 0 0 {name=lrl1a5 lab=rl1__2_1}
C {devices/lab_pin.sym} 2080 -270 0 0 {name=lrl1b5 lab=rl1__2_2}
C {sg13g2_pr/rppd.sym} 2080 -200 0 0 {name=RL1_6 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2080 -230 0 0 {name=lrl1a6 lab=rl1__2_2}
C {devices/lab_pin.sym} 2080 -170 0 0 {name=lrl1b6 lab=outp}
C {sg13g2_pr/rppd.sym} 2160 -400 0 0 {name=RL1_7 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2160 -430 0 0 {name=lrl1a7 lab=hp}
C {devices/lab_pin.sym} 2160 -370 0 0 {name=lrl1b7 lab=rl1__3_1}
C {sg13g2_pr/rppd.sym} 2160 -300 0 0 {name=RL1_8 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2160 -330 0 0 {name=lrl1a8 lab=rl1__3_1}
C {devices/lab_pin.sym} 2160 -270 0 0 {name=lrl1b8 lab=rl1__3_2}
C {sg13g2_pr/rppd.sym} 2160 -200 0 0 {name=RL1_9 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2160 -230 0 0 {name=lrl1a9 lab=rl1__3_2}
C {devices/lab_pin.sym} 2160 -170 0 0 {name=lrl1b9 lab=outp}
C {sg13g2_pr/rppd.sym} 2300 -400 0 0 {name=RL2_1 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 -430 0 0 {name=lrl2a1 lab=hn}
C {devices/lab_pin.sym} 2300 -370 0 0 {name=lrl2b1 lab=rl2__1_1}
C {sg13g2_pr/rppd.sym} 2300 -300 0 0 {name=RL2_2 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 -330 0 0 {name=lrl2a2 lab=rl2__1_1}
C {devices/lab_pin.sym} 2300 -270 0 0 {name=lrl2b2 lab=rl2__1_2}
C {sg13g2_pr/rppd.sym} 2300 -200 0 0 {name=RL2_3 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 -230 0 0 {name=lrl2a3 lab=rl2__1_2}
C {devices/lab_pin.sym} 2300 -170 0 0 {name=lrl2b3 lab=outn}
C {sg13g2_pr/rppd.sym} 2380 -400 0 0 {name=RL2_4 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2380 -430 0 0 {name=lrl2a4 lab=hn}
C {devices/lab_pin.sym} 2380 -370 0 0 {name=lrl2b4 lab=rl2__2_1}
C {sg13g2_pr/rppd.sym} 2380 -300 0 0 {name=RL2_5 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2380 -330 0 0 {name=lrl2a5 lab=rl2__2_1}
C {devices/lab_pin.sym} 2380 -270 0 0 {name=lrl2b5 lab=rl2__2_2}
C {sg13g2_pr/rppd.sym} 2380 -200 0 0 {name=RL2_6 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2380 -230 0 0 {name=lrl2a6 lab=rl2__2_2}
C {devices/lab_pin.sym} 2380 -170 0 0 {name=lrl2b6 lab=outn}
C {sg13g2_pr/rppd.sym} 2460 -400 0 0 {name=RL2_7 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2460 -430 0 0 {name=lrl2a7 lab=hn}
C {devices/lab_pin.sym} 2460 -370 0 0 {name=lrl2b7 lab=rl2__3_1}
C {sg13g2_pr/rppd.sym} 2460 -300 0 0 {name=RL2_8 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2460 -330 0 0 {name=lrl2a8 lab=rl2__3_1}
C {devices/lab_pin.sym} 2460 -270 0 0 {name=lrl2b8 lab=rl2__3_2}
C {sg13g2_pr/rppd.sym} 2460 -200 0 0 {name=RL2_9 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2460 -230 0 0 {name=lrl2a9 lab=rl2__3_2}
C {devices/lab_pin.sym} 2460 -170 0 0 {name=lrl2b9 lab=outn}
T {Main pair 67 / 0.13 um: M1 stays saturated at ff_hot. A wider pair lowers 1/gm's share} 0 -85 0 0 0.2 0.2 {}
T {of the degeneration, but input capacitance with the drawn wiring (7 fF more at ff_hot) sets the upper limit.} 0 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 50 0 0 {name=M1 l=0.13u w=67u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 20 0 0 {name=l13 lab=outn}
C {devices/lab_pin.sym} 80 50 0 0 {name=l14 lab=inp}
C {devices/lab_pin.sym} 120 80 0 0 {name=l15 lab=s1}
C {devices/lab_pin.sym} 120 50 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 50 0 0 {name=M2 l=0.13u w=67u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 20 0 0 {name=l17 lab=outp}
C {devices/lab_pin.sym} 480 50 0 0 {name=l18 lab=inn}
C {devices/lab_pin.sym} 520 80 0 0 {name=l19 lab=s2}
C {devices/lab_pin.sym} 520 50 0 0 {name=l20 lab=vss}
T {Rs 3 series x 4 parallel units (0.75 unit) sets gain 0.98 at tt with the cross pair on} 150 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 100 0 0 {name=RS1 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 70 0 0 {name=lrsa1 lab=s1}
C {devices/lab_pin.sym} 2000 130 0 0 {name=lrsb1 lab=rs_1_1}
C {sg13g2_pr/rppd.sym} 2000 200 0 0 {name=RS2 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 170 0 0 {name=lrsa2 lab=rs_1_1}
C {devices/lab_pin.sym} 2000 230 0 0 {name=lrsb2 lab=rs_1_2}
C {sg13g2_pr/rppd.sym} 2000 300 0 0 {name=RS3 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 270 0 0 {name=lrsa3 lab=rs_1_2}
C {devices/lab_pin.sym} 2000 330 0 0 {name=lrsb3 lab=s2}
C {sg13g2_pr/rppd.sym} 2080 100 0 0 {name=RS4 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2080 70 0 0 {name=lrsa4 lab=s1}
C {devices/lab_pin.sym} 2080 130 0 0 {name=lrsb4 lab=rs_2_1}
C {sg13g2_pr/rppd.sym} 2080 200 0 0 {name=RS5 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2080 170 0 0 {name=lrsa5 lab=rs_2_1}
C {devices/lab_pin.sym} 2080 230 0 0 {name=lrsb5 lab=rs_2_2}
C {sg13g2_pr/rppd.sym} 2080 300 0 0 {name=RS6 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2080 270 0 0 {name=lrsa6 lab=rs_2_2}
C {devices/lab_pin.sym} 2080 330 0 0 {name=lrsb6 lab=s2}
C {sg13g2_pr/rppd.sym} 2160 100 0 0 {name=RS7 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2160 70 0 0 {name=lrsa7 lab=s1}
C {devices/lab_pin.sym} 2160 130 0 0 {name=lrsb7 lab=rs_3_1}
C {sg13g2_pr/rppd.sym} 2160 200 0 0 {name=RS8 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2160 170 0 0 {name=lrsa8 lab=rs_3_1}
C {devices/lab_pin.sym} 2160 230 0 0 {name=lrsb8 lab=rs_3_2}
C {sg13g2_pr/rppd.sym} 2160 300 0 0 {name=RS9 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2160 270 0 0 {name=lrsa9 lab=rs_3_2}
C {devices/lab_pin.sym} 2160 330 0 0 {name=lrsb9 lab=s2}
C {sg13g2_pr/rppd.sym} 2240 100 0 0 {name=RS10 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2240 70 0 0 {name=lrsa10 lab=s1}
C {devices/lab_pin.sym} 2240 130 0 0 {name=lrsb10 lab=rs_4_1}
C {sg13g2_pr/rppd.sym} 2240 200 0 0 {name=RS11 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2240 170 0 0 {name=lrsa11 lab=rs_4_1}
C {devices/lab_pin.sym} 2240 230 0 0 {name=lrsb11 lab=rs_4_2}
C {sg13g2_pr/rppd.sym} 2240 300 0 0 {name=RS12 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2240 270 0 0 {name=lrsa12 lab=rs_4_2}
C {devices/lab_pin.sym} 2240 330 0 0 {name=lrsb12 lab=s2}
T {Cross pair 19.0 / 0.26 um, drains swapped, degenerated by Rx. The small width keeps the input capacitance under 132 fF at ff_hot.} 800 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 50 0 0 {name=M3 l=0.26u w=19.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 20 0 0 {name=l23 lab=outp}
C {devices/lab_pin.sym} 880 50 0 0 {name=l24 lab=inp}
C {devices/lab_pin.sym} 920 80 0 0 {name=l25 lab=s3}
C {devices/lab_pin.sym} 920 50 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 50 0 0 {name=M4 l=0.26u w=19.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 20 0 0 {name=l27 lab=outn}
C {devices/lab_pin.sym} 1280 50 0 0 {name=l28 lab=inn}
C {devices/lab_pin.sym} 1320 80 0 0 {name=l29 lab=s4}
C {devices/lab_pin.sym} 1320 50 0 0 {name=l30 lab=vss}
T {Rx 6 series x 4 parallel units (1.5 unit) cancels the main pair's cubic at tt, and p4 - p3 shifts the pair across it for even order} 950 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 100 0 0 {name=RX1 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 70 0 0 {name=lrxa1 lab=s3}
C {devices/lab_pin.sym} 2400 130 0 0 {name=lrxb1 lab=rx_1_1}
C {sg13g2_pr/rppd.sym} 2400 200 0 0 {name=RX2 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 170 0 0 {name=lrxa2 lab=rx_1_1}
C {devices/lab_pin.sym} 2400 230 0 0 {name=lrxb2 lab=rx_1_2}
C {sg13g2_pr/rppd.sym} 2400 300 0 0 {name=RX3 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 270 0 0 {name=lrxa3 lab=rx_1_2}
C {devices/lab_pin.sym} 2400 330 0 0 {name=lrxb3 lab=rx_1_3}
C {sg13g2_pr/rppd.sym} 2400 400 0 0 {name=RX4 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 370 0 0 {name=lrxa4 lab=rx_1_3}
C {devices/lab_pin.sym} 2400 430 0 0 {name=lrxb4 lab=rx_1_4}
C {sg13g2_pr/rppd.sym} 2400 500 0 0 {name=RX5 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 470 0 0 {name=lrxa5 lab=rx_1_4}
C {devices/lab_pin.sym} 2400 530 0 0 {name=lrxb5 lab=rx_1_5}
C {sg13g2_pr/rppd.sym} 2400 600 0 0 {name=RX6 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 570 0 0 {name=lrxa6 lab=rx_1_5}
C {devices/lab_pin.sym} 2400 630 0 0 {name=lrxb6 lab=s4}
C {sg13g2_pr/rppd.sym} 2480 100 0 0 {name=RX7 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2480 70 0 0 {name=lrxa7 lab=s3}
C {devices/lab_pin.sym} 2480 130 0 0 {name=lrxb7 lab=rx_2_1}
C {sg13g2_pr/rppd.sym} 2480 200 0 0 {name=RX8 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2480 170 0 0 {name=lrxa8 lab=rx_2_1}
C {devices/lab_pin.sym} 2480 230 0 0 {name=lrxb8 lab=rx_2_2}
C {sg13g2_pr/rppd.sym} 2480 300 0 0 {name=RX9 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2480 270 0 0 {name=lrxa9 lab=rx_2_2}
C {devices/lab_pin.sym} 2480 330 0 0 {name=lrxb9 lab=rx_2_3}
C {sg13g2_pr/rppd.sym} 2480 400 0 0 {name=RX10 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2480 370 0 0 {name=lrxa10 lab=rx_2_3}
C {devices/lab_pin.sym} 2480 430 0 0 {name=lrxb10 lab=rx_2_4}
C {sg13g2_pr/rppd.sym} 2480 500 0 0 {name=RX11 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2480 470 0 0 {name=lrxa11 lab=rx_2_4}
C {devices/lab_pin.sym} 2480 530 0 0 {name=lrxb11 lab=rx_2_5}
C {sg13g2_pr/rppd.sym} 2480 600 0 0 {name=RX12 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2480 570 0 0 {name=lrxa12 lab=rx_2_5}
C {devices/lab_pin.sym} 2480 630 0 0 {name=lrxb12 lab=s4}
C {sg13g2_pr/rppd.sym} 2560 100 0 0 {name=RX13 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2560 70 0 0 {name=lrxa13 lab=s3}
C {devices/lab_pin.sym} 2560 130 0 0 {name=lrxb13 lab=rx_3_1}
C {sg13g2_pr/rppd.sym} 2560 200 0 0 {name=RX14 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2560 170 0 0 {name=lrxa14 lab=rx_3_1}
C {devices/lab_pin.sym} 2560 230 0 0 {name=lrxb14 lab=rx_3_2}
C {sg13g2_pr/rppd.sym} 2560 300 0 0 {name=RX15 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2560 270 0 0 {name=lrxa15 lab=rx_3_2}
C {devices/lab_pin.sym} 2560 330 0 0 {name=lrxb15 lab=rx_3_3}
C {sg13g2_pr/rppd.sym} 2560 400 0 0 {name=RX16 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2560 370 0 0 {name=lrxa16 lab=rx_3_3}
C {devices/lab_pin.sym} 2560 430 0 0 {name=lrxb16 lab=rx_3_4}
C {sg13g2_pr/rppd.sym} 2560 500 0 0 {name=RX17 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2560 470 0 0 {name=lrxa17 lab=rx_3_4}
C {devices/lab_pin.sym} 2560 530 0 0 {name=lrxb17 lab=rx_3_5}
C {sg13g2_pr/rppd.sym} 2560 600 0 0 {name=RX18 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2560 570 0 0 {name=lrxa18 lab=rx_3_5}
C {devices/lab_pin.sym} 2560 630 0 0 {name=lrxb18 lab=s4}
C {sg13g2_pr/rppd.sym} 2640 100 0 0 {name=RX19 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2640 70 0 0 {name=lrxa19 lab=s3}
C {devices/lab_pin.sym} 2640 130 0 0 {name=lrxb19 lab=rx_4_1}
C {sg13g2_pr/rppd.sym} 2640 200 0 0 {name=RX20 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2640 170 0 0 {name=lrxa20 lab=rx_4_1}
C {devices/lab_pin.sym} 2640 230 0 0 {name=lrxb20 lab=rx_4_2}
C {sg13g2_pr/rppd.sym} 2640 300 0 0 {name=RX21 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2640 270 0 0 {name=lrxa21 lab=rx_4_2}
C {devices/lab_pin.sym} 2640 330 0 0 {name=lrxb21 lab=rx_4_3}
C {sg13g2_pr/rppd.sym} 2640 400 0 0 {name=RX22 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2640 370 0 0 {name=lrxa22 lab=rx_4_3}
C {devices/lab_pin.sym} 2640 430 0 0 {name=lrxb22 lab=rx_4_4}
C {sg13g2_pr/rppd.sym} 2640 500 0 0 {name=RX23 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2640 470 0 0 {name=lrxa23 lab=rx_4_4}
C {devices/lab_pin.sym} 2640 530 0 0 {name=lrxb23 lab=rx_4_5}
C {sg13g2_pr/rppd.sym} 2640 600 0 0 {name=RX24 w=4.0e-6 l=1.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2640 570 0 0 {name=lrxa24 lab=rx_4_5}
C {devices/lab_pin.sym} 2640 630 0 0 {name=lrxb24 lab=s4}
T {Tails: p1 under M1, p2 under M2, p3 under M3, p4 under M4, all disabled by offb low.} 0 300 0 0 0.2 0.2 {}
T {Main tails take 2 x 2 um units over 940 um fixed (the former mid-code current), so p1 + p2 reach about 8% of gain each way.} 0 350 0 0 0.2 0.2 {}
T {Cross tails take 0.3 x 2 um units over 210 um fixed, 0.16 mA at tt. One odd step changes the gain by about 0.15 of one gain step.} 0 325 0 0 0.2 0.2 {}
C {tail_array.sym} 200 700 0 0 {name=XT1 unit_width=2.0 length=2.0 fixed_units=470 fixed_fingers=94}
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
C {tail_array.sym} 600 700 0 0 {name=XT2 unit_width=2.0 length=2.0 fixed_units=470 fixed_fingers=94}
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
C {tail_array.sym} 1000 700 0 0 {name=XT3 unit_width=0.3 length=2.0 fixed_units=700 fixed_fingers=140}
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
C {tail_array.sym} 1400 700 0 0 {name=XT4 unit_width=0.3 length=2.0 fixed_units=700 fixed_fingers=140}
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
T {Resistor unit: rppd 4.0 x 1.75 um, 131 ohm, each its own instance so that each draws its own mismatch.} 1950 -480 0 0 0.2 0.2 {}
T {It has 3.5 times the area of the former 2 x 1 um load, so a 9-unit load matches 30 times better in area.} 1950 -460 0 0 0.2 0.2 {}
T {Source lifts: in bypass offb low pulls s1 to s4 to vdd, so the off pair and cross pair see a negative gate-source voltage} -460 1250 0 0 0.2 0.2 {}
T {and draw no level-dependent leakage from the output pins. One per node keeps their own small off leakage common mode.} -460 1275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1350 0 0 {name=MLF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 1380 0 0 {name=lmu0d lab=s1}
C {devices/lab_pin.sym} -420 1350 0 0 {name=lmu0g lab=offb}
C {devices/lab_pin.sym} -380 1320 0 0 {name=lmu0s lab=vdd}
C {devices/lab_pin.sym} -380 1350 0 0 {name=lmu0b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1350 0 0 {name=MLF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 1380 0 0 {name=lmu1d lab=s2}
C {devices/lab_pin.sym} -220 1350 0 0 {name=lmu1g lab=offb}
C {devices/lab_pin.sym} -180 1320 0 0 {name=lmu1s lab=vdd}
C {devices/lab_pin.sym} -180 1350 0 0 {name=lmu1b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1350 0 0 {name=MLF3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1380 0 0 {name=lmu2d lab=s3}
C {devices/lab_pin.sym} -20 1350 0 0 {name=lmu2g lab=offb}
C {devices/lab_pin.sym} 20 1320 0 0 {name=lmu2s lab=vdd}
C {devices/lab_pin.sym} 20 1350 0 0 {name=lmu2b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1350 0 0 {name=MLF4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1380 0 0 {name=lmu3d lab=s4}
C {devices/lab_pin.sym} 180 1350 0 0 {name=lmu3g lab=offb}
C {devices/lab_pin.sym} 220 1320 0 0 {name=lmu3s lab=vdd}
C {devices/lab_pin.sym} 220 1350 0 0 {name=lmu3b lab=vdd}
