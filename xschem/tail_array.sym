v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname unit_width=@unit_width length=@length fixed_units=@fixed_units fixed_fingers=@fixed_fingers"
template="name=x1 unit_width=1.0 length=2.0 fixed_units=1020 fixed_fingers=102"
}
V {}
S {}
E {}
L 4 -130 -290 130 -290 {}
L 4 130 -290 130 290 {}
L 4 130 290 -130 290 {}
L 4 -130 290 -130 -290 {}
T {@symname} -60 -320 0 0 0.3 0.3 {}
T {@name} 135 -310 0 0 0.2 0.2 {}
T {@unit_width x @length um, @fixed_units fixed} -60 250 0 0 0.2 0.2 {}
B 5 -152.5 -262.5 -147.5 -257.5 {name=d dir=inout}
L 7 -150 -260 -130 -260 {}
T {d} -125 -266 0 0 0.2 0.2 {}
B 5 -152.5 -222.5 -147.5 -217.5 {name=vb dir=in}
L 7 -150 -220 -130 -220 {}
T {vb} -125 -226 0 0 0.2 0.2 {}
B 5 -152.5 -182.5 -147.5 -177.5 {name=en dir=in}
L 7 -150 -180 -130 -180 {}
T {en} -125 -186 0 0 0.2 0.2 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=b0 dir=in}
L 7 -150 -140 -130 -140 {}
T {b0} -125 -146 0 0 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=b1 dir=in}
L 7 -150 -100 -130 -100 {}
T {b1} -125 -106 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=b2 dir=in}
L 7 -150 -60 -130 -60 {}
T {b2} -125 -66 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=b3 dir=in}
L 7 -150 -20 -130 -20 {}
T {b3} -125 -26 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=b4 dir=in}
L 7 -150 20 -130 20 {}
T {b4} -125 14 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=b5 dir=in}
L 7 -150 60 -130 60 {}
T {b5} -125 54 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=b6 dir=in}
L 7 -150 100 -130 100 {}
T {b6} -125 94 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=b7 dir=in}
L 7 -150 140 -130 140 {}
T {b7} -125 134 0 0 0.2 0.2 {}
B 5 -152.5 177.5 -147.5 182.5 {name=vdd dir=inout}
L 7 -150 180 -130 180 {}
T {vdd} -125 174 0 0 0.2 0.2 {}
B 5 -152.5 217.5 -147.5 222.5 {name=vss dir=inout}
L 7 -150 220 -130 220 {}
T {vss} -125 214 0 0 0.2 0.2 {}
