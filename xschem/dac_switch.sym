v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 80 {}
T {@symname} -40 85 0 0 0.3 0.3 {}
T {@name} -40 -40 0 0 0.3 0.3 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=a dir=inout}
L 7 -80 0 -60 0 {}
T {a} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=b dir=inout}
L 7 -80 20 -60 20 {}
T {b} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=g dir=in}
L 7 -80 40 -60 40 {}
T {g} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=gb dir=in}
L 7 -80 60 -60 60 {}
T {gb} -55 54 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=inout}
L 7 80 0 60 0 {}
T {out} 33 -6 0 0 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=vdd dir=inout}
L 7 80 40 60 40 {}
T {vdd} 33 34 0 0 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=vss dir=inout}
L 7 80 60 60 60 {}
T {vss} 33 54 0 0 0.2 0.2 {}
