v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=B dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=EN dir=in}
B 5 17.5 -62.5 22.5 -57.5 {name=ENB dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=VDRV dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=VSS dir=inout}
T {@name} -35 -35 0 0 0.2 0.2 {}
T {@symname} -35 20 0 0 0.2 0.2 {}
