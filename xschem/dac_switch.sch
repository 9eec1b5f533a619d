v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One node of a DAC tree: out takes a while g is high and b while it is low.} 0 -220 0 0 0.3 0.3 {}
T {Only the a side is a transmission gate. g must be the bit itself, never its inverse: the newly selected side then
always has a device driven by g, so a node never floats in the Newton steps of a DC sweep while the inverter output
moves. With a single PMOS on both sides, or with g on the inverse, a leakage current at the DAC outputs sent the
sweeps of the channel into gmin stepping.} 0 -200 0 0 0.2 0.2 {}
T {MA 1.5u / 0.13u with MAn 0.5u / 0.3u, and MB 1u / 0.13u: at ss_cold 8.6 and 13 kOhm at 0.70 V, 2.1 and 3.1 kOhm at 1.00 V.
MA nearly cancels the gate charge of MB and MAn, which swing the other way when a bit flips.
An unbalanced cell (MA 1u, MB 2u) doubled the settling after a code step.
The minimum length gives the PMOS its lowest Ron, and 0.3u gives the NMOS a lower Vth than 0.13u.
Note that the low taps of the p tree pass MB alone, so a leakage current at dacp shifts code 0 most.} 0 200 0 0 0.2 0.2 {}
N 120 -80 120 -30 {lab=a}
N 40 -80 120 -80 {lab=a}
N 320 -100 320 -30 {lab=b}
N 240 -100 320 -100 {lab=b}
N 40 0 80 0 {lab=gb}
N 240 0 280 0 {lab=g}
N 120 30 120 80 {lab=out}
N 120 80 120 100 {lab=out}
N 120 80 320 80 {lab=out}
N 320 30 320 80 {lab=out}
N 320 80 420 80 {lab=out}
N 320 0 420 0 {lab=vdd}
N 120 0 160 0 {lab=vdd}
N 120 130 160 130 {lab=vss}
C {devices/iopin.sym} 40 -80 2 0 {name=p1 lab=a}
C {devices/iopin.sym} 240 -100 2 0 {name=p2 lab=b}
C {devices/ipin.sym} 240 0 0 0 {name=p3 lab=g}
C {devices/ipin.sym} 40 0 0 0 {name=p4 lab=gb}
C {devices/iopin.sym} 420 80 0 0 {name=p5 lab=out}
C {devices/iopin.sym} 420 0 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 420 160 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 160 0 2 0 {name=l1 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 130 0 0 {name=MAn l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 130 0 0 {name=l2 lab=g}
C {devices/lab_pin.sym} 120 160 2 0 {name=l3 lab=a}
C {devices/lab_pin.sym} 160 130 2 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
