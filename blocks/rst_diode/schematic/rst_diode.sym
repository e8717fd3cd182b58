v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -45 -54.0 0 0 0.3 0.3 {}
T {@name} 95 -42.0 0 0 0.2 0.2 {}
P 4 5 90 -30.0 -90 -30.0 -90 30.0 90 30.0 90 -30.0 {}
B 5 -112.5 -12.5 -107.5 -7.5 {name=VR dir=in}
L 4 -90 -10.0 -110 -10.0 {}
T {VR} -85 -14.0 0 0 0.2 0.2 {}
B 5 -112.5 7.5 -107.5 12.5 {name=RSTB dir=in}
L 4 -90 10.0 -110 10.0 {}
T {RSTB} -85 6.0 0 0 0.2 0.2 {}
B 5 107.5 -12.5 112.5 -7.5 {name=SP dir=inout}
L 4 90 -10.0 110 -10.0 {}
T {SP} 85 -14.0 0 1 0.2 0.2 {}
B 5 107.5 7.5 112.5 12.5 {name=SN dir=inout}
L 4 90 10.0 110 10.0 {}
T {SN} 85 6.0 0 1 0.2 0.2 {}
