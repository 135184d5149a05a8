v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 170 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdd dir=inout}
T {vdd} -75 4 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vss dir=inout}
T {vss} -75 24 0 0 0.15 0.15 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=vbp dir=out}
T {vbp} -75 44 0 0 0.15 0.15 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=vbn dir=out}
T {vbn} -75 64 0 0 0.15 0.15 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=vbr dir=out}
T {vbr} -75 84 0 0 0.15 0.15 {}
L 4 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=vbc dir=out}
T {vbc} -75 104 0 0 0.15 0.15 {}
L 4 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=vcmi dir=out}
T {vcmi} -75 124 0 0 0.15 0.15 {}
L 4 -100 150 -80 150 {}
B 5 -102.5 147.5 -97.5 152.5 {name=vbo dir=out}
T {vbo} -75 144 0 0 0.15 0.15 {}
T {@symname} -40 175 0 0 0.2 0.2 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
