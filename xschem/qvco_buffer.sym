v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -10 100 -10 {}
L 4 -100 100 100 100 {}
L 4 -100 -10 -100 100 {}
L 4 100 -10 100 100 {}
T {@symname} -60 -30 0 0 0.3 0.3 {}
T {@name} 60 -30 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=inp dir=in}
L 7 -120 10 -100 10 {}
T {inp} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=inn dir=in}
L 7 -120 30 -100 30 {}
T {inn} -95 24 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=outp dir=out}
L 7 120 10 100 10 {}
T {outp} 40 4 0 0 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=outn dir=out}
L 7 120 30 100 30 {}
T {outn} 40 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=vcmb dir=in}
L 7 -120 50 -100 50 {}
T {vcmb} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=vbuf dir=in}
L 7 -120 70 -100 70 {}
T {vbuf} -95 64 0 0 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=vdd dir=inout}
L 7 120 50 100 50 {}
T {vdd} 40 44 0 0 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=vss dir=inout}
L 7 120 70 100 70 {}
T {vss} 40 64 0 0 0.2 0.2 {}
