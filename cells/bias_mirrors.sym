v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 100 -50 80 -50 {}
L 4 100 -30 80 -30 {}
L 4 100 -10 80 -10 {}
L 4 100 10 80 10 {}
L 4 100 30 80 30 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=IBIAS dir=inout}
B 5 97.5 -52.5 102.5 -47.5 {name=G dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=D4 dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=Z dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=Y dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=IBST dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=IBUF dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VDD dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=VSS dir=inout}
T {IBIAS} -75 -56 0 0 0.2 0.2 {}
T {G} 75 -56 0 1 0.2 0.2 {}
T {D4} 75 -36 0 1 0.2 0.2 {}
T {Z} 75 -16 0 1 0.2 0.2 {}
T {Y} -75 -36 0 0 0.2 0.2 {}
T {IBST} 75 4 0 1 0.2 0.2 {}
T {IBUF} 75 24 0 1 0.2 0.2 {}
T {VDD} -75 -16 0 0 0.2 0.2 {}
T {VSS} -75 4 0 0 0.2 0.2 {}
T {@symname} 0 -90 0 0 0.25 0.25 {}
T {@name} 0 75 0 0 0.25 0.25 {}
