v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 100 {}
T {@symname} -40 105 0 0 0.3 0.3 {}
T {@name} -40 -40 0 0 0.3 0.3 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=dacp dir=inout}
L 7 -120 0 -100 0 {}
T {dacp} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=dacn dir=inout}
L 7 -120 20 -100 20 {}
T {dacn} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=outp dir=inout}
L 7 -120 40 -100 40 {}
T {outp} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=outn dir=inout}
L 7 -120 60 -100 60 {}
T {outn} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=bypass dir=in}
L 7 -120 80 -100 80 {}
T {bypass} -95 74 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=off dir=out}
L 7 120 0 100 0 {}
T {off} 71 -6 0 0 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=offb dir=out}
L 7 120 20 100 20 {}
T {offb} 63 14 0 0 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=vdd dir=inout}
L 7 120 40 100 40 {}
T {vdd} 71 34 0 0 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=vss dir=inout}
L 7 120 60 100 60 {}
T {vss} 71 54 0 0 0.2 0.2 {}
