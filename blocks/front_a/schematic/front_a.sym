v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -45 -6 0 0 0.3 0.3 {}
T {@name} 135 -72 0 0 0.2 0.2 {}
P 4 5 130 -70 -130 -70 -130 70 130 70 130 -70 {}
B 5 147.5 -52.5 152.5 -47.5 {name=VDD dir=inout}
L 4 130 -50 150 -50 {}
T {VDD} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=VSS dir=inout}
L 4 130 -30 150 -30 {}
T {VSS} 125 -34 0 1 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=CLK dir=in}
L 4 -150 -50 -130 -50 {}
T {CLK} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=VH dir=in}
L 4 -150 -30 -130 -30 {}
T {VH} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=VL dir=in}
L 4 -150 -10 -130 -10 {}
T {VL} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=VR dir=in}
L 4 -150 10 -130 10 {}
T {VR} -125 6 0 0 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=VM dir=out}
L 4 130 -10 150 -10 {}
T {VM} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=VMN dir=out}
L 4 130 10 150 10 {}
T {VMN} 125 6 0 1 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=SP dir=inout}
L 4 -150 30 -130 30 {}
T {SP} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=SN dir=inout}
L 4 -150 50 -130 50 {}
T {SN} -125 46 0 0 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=OUTP dir=out}
L 4 130 30 150 30 {}
T {OUTP} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=OUTN dir=out}
L 4 130 50 150 50 {}
T {OUTN} 125 46 0 1 0.2 0.2 {}
