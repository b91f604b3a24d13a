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
L 4 -100 160 100 160 {}
L 4 -100 -10 -100 160 {}
L 4 100 -10 100 160 {}
T {@symname} -60 -30 0 0 0.3 0.3 {}
T {@name} 60 -30 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=ibias dir=in}
L 7 -120 10 -100 10 {}
T {ibias} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=en dir=in}
L 7 -120 30 -100 30 {}
T {en} -95 24 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=vtail dir=out}
L 7 120 10 100 10 {}
T {vtail} 40 4 0 0 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=vvar dir=out}
L 7 120 30 100 30 {}
T {vvar} 40 24 0 0 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=voff dir=out}
L 7 120 50 100 50 {}
T {voff} 40 44 0 0 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=vcmb dir=out}
L 7 120 70 100 70 {}
T {vcmb} 40 64 0 0 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=vbuf dir=out}
L 7 120 90 100 90 {}
T {vbuf} 40 84 0 0 0.2 0.2 {}
B 5 117.5 107.5 122.5 112.5 {name=vdd dir=inout}
L 7 120 110 100 110 {}
T {vdd} 40 104 0 0 0.2 0.2 {}
B 5 117.5 127.5 122.5 132.5 {name=vss dir=inout}
L 7 120 130 100 130 {}
T {vss} 40 124 0 0 0.2 0.2 {}
