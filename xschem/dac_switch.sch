v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One node of a DAC tree: out takes in1 while s is high and in0 while it is low.} 0 -180 0 0 0.3 0.3 {}
T {MH and ML 1u / 0.13u: 13 kOhm alone at 0.70 V on ss at 0 C. The minimum length gives this PMOS its lowest Ron.} 0 -150 0 0 0.2 0.2 {}
T {MHn and MLn 1u / 0.3u carry the low taps, so that Ron changes little from 0.70 to 1.00 V
and a leakage at the DAC outputs shifts both ends of the span alike.
Single PMOS switches sent the DC sweeps of the channel into gmin stepping whenever the outputs carried a leakage current.
0.3u has a lower Vth than 0.13u on this NMOS.} 0 300 0 0 0.2 0.2 {}
N 120 -80 120 -30 {lab=in1}
N 40 -80 120 -80 {lab=in1}
N 320 -100 320 -30 {lab=in0}
N 240 -100 320 -100 {lab=in0}
N 40 0 80 0 {lab=sb}
N 240 0 280 0 {lab=s}
N 120 30 120 80 {lab=out}
N 120 80 320 80 {lab=out}
N 320 30 320 80 {lab=out}
N 320 80 420 80 {lab=out}
N 320 0 420 0 {lab=vdd}
N 120 0 160 0 {lab=vdd}
N 320 230 360 230 {lab=vss}
N 360 230 360 260 {lab=vss}
N 360 260 420 260 {lab=vss}
C {devices/iopin.sym} 40 -80 2 0 {name=p1 lab=in1}
C {devices/iopin.sym} 240 -100 2 0 {name=p2 lab=in0}
C {devices/ipin.sym} 240 0 0 0 {name=p3 lab=s}
C {devices/ipin.sym} 40 0 0 0 {name=p4 lab=sb}
C {devices/iopin.sym} 420 80 0 0 {name=p5 lab=out}
C {devices/iopin.sym} 420 0 0 0 {name=p6 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=ML l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 160 0 2 0 {name=l1 lab=vdd}
C {devices/iopin.sym} 420 260 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 230 0 0 {name=MHn l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 200 2 0 {name=l2 lab=out}
C {devices/lab_pin.sym} 80 230 0 0 {name=l3 lab=s}
C {devices/lab_pin.sym} 120 260 2 0 {name=l4 lab=in1}
C {devices/lab_pin.sym} 120 230 2 0 {name=l5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 230 0 0 {name=MLn l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 200 2 0 {name=l6 lab=out}
C {devices/lab_pin.sym} 280 230 0 0 {name=l7 lab=sb}
C {devices/lab_pin.sym} 320 260 2 0 {name=l8 lab=in0}
