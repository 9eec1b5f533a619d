v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=trk}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=trkb}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=vss}
T {boot_switch: bootstrapped NMOS sampling switch (Abo-Gray style)} -200 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Msw l=0.13u w=26u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 2 0 {name=l_220_-30 lab=out}
C {devices/lab_pin.sym} 180 0 0 0 {name=l_180_0 lab=g}
C {devices/lab_pin.sym} 220 30 2 0 {name=l_220_30 lab=in}
C {devices/lab_pin.sym} 220 0 2 0 {name=l_220_0 lab=vss}
T {Msw: main switch: tau of (Ron + 50 ohm) x 0.8 pF settles a 0.3 V step to 1 mV in the ss_cold track phase} 140 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=Min l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 2 0 {name=l_640_-30 lab=in}
C {devices/lab_pin.sym} 600 0 0 0 {name=l_600_0 lab=g}
C {devices/lab_pin.sym} 640 30 2 0 {name=l_640_30 lab=cb}
C {devices/lab_pin.sym} 640 0 2 0 {name=l_640_0 lab=vss}
T {Min: puts the boot cap bottom plate on the input in track} 560 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=Mcb l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 2 0 {name=l_1060_-30 lab=cb}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l_1020_0 lab=cbg}
C {devices/lab_pin.sym} 1060 30 2 0 {name=l_1060_30 lab=vss}
C {devices/lab_pin.sym} 1060 0 2 0 {name=l_1060_0 lab=vss}
T {Mcb: grounds the bottom plate in hold; wide so the gate charge drawn through Cb at the start of track leaves cb within 50 mV of vss} 980 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 0 {name=MB1n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -30 2 0 {name=l_1480_-30 lab=tn}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l_1440_0 lab=trkb}
C {devices/lab_pin.sym} 1480 30 2 0 {name=l_1480_30 lab=vss}
C {devices/lab_pin.sym} 1480 0 2 0 {name=l_1480_0 lab=vss}
T {MB1n: local delay of trkb for Mcb: on after Mdis (less input kick), off once g has taken its first charge from Cb (no bottom-plate undershoot)} 1400 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=MB1p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 290 2 0 {name=l_220_290 lab=tn}
C {devices/lab_pin.sym} 180 260 0 0 {name=l_180_260 lab=trkb}
C {devices/lab_pin.sym} 220 230 2 0 {name=l_220_230 lab=vdd}
C {devices/lab_pin.sym} 220 260 2 0 {name=l_220_260 lab=vdd}
T {MB1p: weak (1.5u), so Mcb lets go of cb only after Min has it; the slow precharge of g with the isolated well on mid otherwise leaves cb floating, and it undershoots by 0.25 V} 140 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 260 0 0 {name=MB2n l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 230 2 0 {name=l_640_230 lab=cbg}
C {devices/lab_pin.sym} 600 260 0 0 {name=l_600_260 lab=tn}
C {devices/lab_pin.sym} 640 290 2 0 {name=l_640_290 lab=vss}
C {devices/lab_pin.sym} 640 260 2 0 {name=l_640_260 lab=vss}
T {MB2n: drives the 32u Mcb gate; strong enough to hold cbg at vss while cb falls} 560 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=MB2p l=0.13u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 290 2 0 {name=l_1060_290 lab=cbg}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l_1020_260 lab=tn}
C {devices/lab_pin.sym} 1060 230 2 0 {name=l_1060_230 lab=vdd}
C {devices/lab_pin.sym} 1060 260 2 0 {name=l_1060_260 lab=vdd}
T {MB2p: holds cbg at vdd against the kick of tn rising} 980 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 260 0 0 {name=Mct l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 290 2 0 {name=l_1480_290 lab=ct}
C {devices/lab_pin.sym} 1440 260 0 0 {name=l_1440_260 lab=g}
C {devices/lab_pin.sym} 1480 230 2 0 {name=l_1480_230 lab=vdd}
C {devices/lab_pin.sym} 1480 260 2 0 {name=l_1480_260 lab=ct}
T {Mct: charges the top plate to vdd in hold; gate on g keeps Vgs <= vdd; n-well on ct} 1400 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 520 0 0 {name=Mtg l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 550 2 0 {name=l_220_550 lab=g}
C {devices/lab_pin.sym} 180 520 0 0 {name=l_180_520 lab=x}
C {devices/lab_pin.sym} 220 490 2 0 {name=l_220_490 lab=ct}
C {devices/lab_pin.sym} 220 520 2 0 {name=l_220_520 lab=ct}
T {Mtg: top plate to switch gate in track; n-well on ct} 140 570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 520 0 0 {name=Mx l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 550 2 0 {name=l_640_550 lab=x}
C {devices/lab_pin.sym} 600 520 0 0 {name=l_600_520 lab=trk}
C {devices/lab_pin.sym} 640 490 2 0 {name=l_640_490 lab=vdd}
C {devices/lab_pin.sym} 640 520 2 0 {name=l_640_520 lab=vdd}
T {Mx: holds Mtg off in hold; 3u so x reaches vdd before the discharge starts} 560 570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=Mxa l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 490 2 0 {name=l_1060_490 lab=x}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l_1020_520 lab=trk}
C {devices/lab_pin.sym} 1060 550 2 0 {name=l_1060_550 lab=cb}
C {devices/lab_pin.sym} 1060 520 2 0 {name=l_1060_520 lab=vss}
T {Mxa: starts Mtg at the track edge (cb still at 0)} 980 570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 520 0 0 {name=Mcas l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 490 2 0 {name=l_1480_490 lab=g}
C {devices/lab_pin.sym} 1440 520 0 0 {name=l_1440_520 lab=vdd}
C {devices/lab_pin.sym} 1480 550 2 0 {name=l_1480_550 lab=mid}
C {devices/lab_pin.sym} 1480 520 2 0 {name=l_1480_520 lab=mid}
T {Mcas: cascode (gate at vdd), DR10. g only starts to fall once mid is a threshold below vdd, so its Vds peaks near g - (vdd - Vth). Body on mid in an isolated p-well (no body effect) and 96u (small overdrive) keep that peak under 1.32 V at ss_cold} 1400 570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 780 0 0 {name=Mdis l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 750 2 0 {name=l_220_750 lab=mid}
C {devices/lab_pin.sym} 180 780 0 0 {name=l_180_780 lab=trkb}
C {devices/lab_pin.sym} 220 810 2 0 {name=l_220_810 lab=vss}
C {devices/lab_pin.sym} 220 780 2 0 {name=l_220_780 lab=vss}
T {Mdis: discharges the gate at the sampling edge; 40u for a fall under 40 ps at ss_hot, the slowest corner of the edge} 140 830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 780 0 0 {name=Mmid l=0.13u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 810 2 0 {name=l_640_810 lab=mid}
C {devices/lab_pin.sym} 600 780 0 0 {name=l_600_780 lab=trkb}
C {devices/lab_pin.sym} 640 750 2 0 {name=l_640_750 lab=vdd}
C {devices/lab_pin.sym} 640 780 2 0 {name=l_640_780 lab=vdd}
T {Mmid: parks mid at vdd in track so Mcas sees g - vdd only; on trkb with Mdis, it also precharges g through Mcas at the start of track, off the boot cap} 560 830 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 780 0 0 {name=Cb model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 750 2 0 {name=l_1040_750 lab=ct}
C {devices/lab_pin.sym} 1040 810 2 0 {name=l_1040_810 lab=cb}
T {Cb: boot cap (0.73 pF), boost about 0.82 vdd at ss_cold. A larger cap lifts g and with it the Vds peak of Mcas over 1.32 V} 980 830 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1460 780 0 0 {name=CPg model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 1460 750 2 0 {name=l_1460_750 lab=g}
C {devices/lab_pin.sym} 1460 810 2 0 {name=l_1460_810 lab=vss}
T {CPg: gate node wiring} 1400 830 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 200 1040 0 0 {name=CPct model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 200 1010 2 0 {name=l_200_1010 lab=ct}
C {devices/lab_pin.sym} 200 1070 2 0 {name=l_200_1070 lab=vss}
T {CPct: boot top plate wiring} 140 1090 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 620 1040 0 0 {name=CPcb model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 620 1010 2 0 {name=l_620_1010 lab=cb}
C {devices/lab_pin.sym} 620 1070 2 0 {name=l_620_1070 lab=vss}
T {CPcb: boot bottom plate wiring and MIM bottom plate} 560 1090 0 0 0.18 0.18 {}
C {sg13g2_pr/isolbox.sym} 1040 1040 0 0 {name=Diso model=isolbox l=16u w=12u spiceprefix=X}
C {devices/lab_pin.sym} 1040 980 2 0 {name=l_1040_980 lab=mid}
C {devices/lab_pin.sym} 1040 1040 2 0 {name=l_1040_1040 lab=vdd}
C {devices/lab_pin.sym} 1040 1100 2 0 {name=l_1040_1100 lab=vss}
T {Diso: isolated p-well of Mcas (16u x 12u around its 48 fingers), deep n-well on vdd, above mid at all times} 980 1130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1040 0 0 {name=Mkeep l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 1070 2 0 {name=l_1480_1070 lab=ct}
C {devices/lab_pin.sym} 1440 1040 0 0 {name=l_1440_1040 lab=cb}
C {devices/lab_pin.sym} 1480 1010 2 0 {name=l_1480_1010 lab=vdd}
C {devices/lab_pin.sym} 1480 1040 2 0 {name=l_1480_1040 lab=ct}
T {Mkeep: gives ct and g a DC level in track, where only leakage held them and the operating point failed at ss_cold. 0.3u/2u, so the boost drives well under 1 uA through it in track; n-well on ct} 1400 1090 0 0 0.18 0.18 {}
