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
L 4 -100 140 100 140 {}
L 4 -100 -10 -100 140 {}
L 4 100 -10 100 140 {}
T {@symname} -60 -30 0 0 0.3 0.3 {}
T {@name} 60 -30 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=ip dir=inout}
L 7 120 10 100 10 {}
T {ip} 40 4 0 0 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=in dir=inout}
L 7 120 30 100 30 {}
T {in} 40 24 0 0 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=qp dir=inout}
L 7 120 50 100 50 {}
T {qp} 40 44 0 0 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=qn dir=inout}
L 7 120 70 100 70 {}
T {qn} 40 64 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vtail dir=in}
L 7 -120 10 -100 10 {}
T {vtail} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=vvar dir=in}
L 7 -120 30 -100 30 {}
T {vvar} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=vtune dir=in}
L 7 -120 50 -100 50 {}
T {vtune} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=en dir=in}
L 7 -120 70 -100 70 {}
T {en} -95 64 0 0 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=vdd dir=inout}
L 7 120 90 100 90 {}
T {vdd} 40 84 0 0 0.2 0.2 {}
B 5 117.5 107.5 122.5 112.5 {name=vss dir=inout}
L 7 120 110 100 110 {}
T {vss} 40 104 0 0 0.2 0.2 {}
