v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 330 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdd dir=inout}
T {vdd} -75 4 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vss dir=inout}
T {vss} -75 24 0 0 0.15 0.15 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=inp dir=in}
T {inp} -75 44 0 0 0.15 0.15 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=inn dir=in}
T {inn} -75 64 0 0 0.15 0.15 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=outp dir=out}
T {outp} -75 84 0 0 0.15 0.15 {}
L 4 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=outn dir=out}
T {outn} -75 104 0 0 0.15 0.15 {}
L 4 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=vcmfb dir=in}
T {vcmfb} -75 124 0 0 0.15 0.15 {}
L 4 -100 150 -80 150 {}
B 5 -102.5 147.5 -97.5 152.5 {name=vbp dir=in}
T {vbp} -75 144 0 0 0.15 0.15 {}
L 4 -100 170 -80 170 {}
B 5 -102.5 167.5 -97.5 172.5 {name=vbn dir=in}
T {vbn} -75 164 0 0 0.15 0.15 {}
L 4 -100 190 -80 190 {}
B 5 -102.5 187.5 -97.5 192.5 {name=vbr dir=in}
T {vbr} -75 184 0 0 0.15 0.15 {}
L 4 -100 210 -80 210 {}
B 5 -102.5 207.5 -97.5 212.5 {name=vbc dir=in}
T {vbc} -75 204 0 0 0.15 0.15 {}
L 4 -100 230 -80 230 {}
B 5 -102.5 227.5 -97.5 232.5 {name=vbo dir=in}
T {vbo} -75 224 0 0 0.15 0.15 {}
L 4 -100 250 -80 250 {}
B 5 -102.5 247.5 -97.5 252.5 {name=o1n_drive dir=out}
T {o1n_drive} -75 244 0 0 0.15 0.15 {}
L 4 -100 270 -80 270 {}
B 5 -102.5 267.5 -97.5 272.5 {name=o1p_drive dir=out}
T {o1p_drive} -75 264 0 0 0.15 0.15 {}
L 4 -100 290 -80 290 {}
B 5 -102.5 287.5 -97.5 292.5 {name=o1n dir=in}
T {o1n} -75 284 0 0 0.15 0.15 {}
L 4 -100 310 -80 310 {}
B 5 -102.5 307.5 -97.5 312.5 {name=o1p dir=in}
T {o1p} -75 304 0 0 0.15 0.15 {}
T {@symname} -40 335 0 0 0.2 0.2 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
