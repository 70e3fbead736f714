v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 -20 -10 20 10 {}
L 4 -20 10 20 -10 {}
L 4 -20 -10 -20 10 {}
L 4 20 -10 20 10 {}
L 4 -10 -30 -10 -10 {}
L 4 -10 10 -10 30 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=B dir=inout}
B 5 -12.5 -32.5 -7.5 -27.5 {name=EN dir=in}
B 5 -12.5 27.5 -7.5 32.5 {name=ENB dir=in}
B 5 7.5 -32.5 12.5 -27.5 {name=VDD dir=inout}
B 5 7.5 27.5 12.5 32.5 {name=VSS dir=inout}
T {@name} -15 -45 0 0 0.2 0.2 {}
