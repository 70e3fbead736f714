v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -30 -20 30 {}
L 4 -20 -30 20 -30 {}
L 4 -20 30 20 30 {}
L 4 20 -30 20 30 {}
L 4 -40 -20 -20 -20 {}
L 4 -40 0 -20 0 {}
L 4 -40 20 -20 20 {}
L 4 20 -20 40 -20 {}
L 4 20 20 40 20 {}
L 4 0 -40 0 -30 {}
L 4 0 30 0 40 {}
L 4 -20 -25 -12 -20 {}
L 4 -20 -15 -12 -20 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=C dir=in}
B 5 -42.5 -2.5 -37.5 2.5 {name=CB dir=in}
B 5 -42.5 17.5 -37.5 22.5 {name=R dir=in}
B 5 37.5 -22.5 42.5 -17.5 {name=Q dir=out}
B 5 37.5 17.5 42.5 22.5 {name=QB dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {CB} -17 -6 0 0 0.15 0.15 {}
T {R} -17 14 0 0 0.15 0.15 {}
T {Q} 8 -26 0 0 0.15 0.15 {}
T {QB} 3 14 0 0 0.15 0.15 {}
T {@name} -15 -50 0 0 0.2 0.2 {}
