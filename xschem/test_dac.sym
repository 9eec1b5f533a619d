v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 180 {}
T {@symname} -40 185 0 0 0.3 0.3 {}
T {@name} -40 -40 0 0 0.3 0.3 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=refp dir=in}
L 7 -120 0 -100 0 {}
T {refp} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=refn dir=in}
L 7 -120 20 -100 20 {}
T {refn} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=en dir=in}
L 7 -120 40 -100 40 {}
T {en} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=d0 dir=in}
L 7 -120 60 -100 60 {}
T {d0} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=d1 dir=in}
L 7 -120 80 -100 80 {}
T {d1} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=d2 dir=in}
L 7 -120 100 -100 100 {}
T {d2} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=d3 dir=in}
L 7 -120 120 -100 120 {}
T {d3} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=d4 dir=in}
L 7 -120 140 -100 140 {}
T {d4} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=d5 dir=in}
L 7 -120 160 -100 160 {}
T {d5} -95 154 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=dacp dir=out}
L 7 120 0 100 0 {}
T {dacp} 63 -6 0 0 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=dacn dir=out}
L 7 120 20 100 20 {}
T {dacn} 63 14 0 0 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=vdd dir=inout}
L 7 120 40 100 40 {}
T {vdd} 71 34 0 0 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=vss dir=inout}
L 7 120 60 100 60 {}
T {vss} 71 54 0 0 0.2 0.2 {}
