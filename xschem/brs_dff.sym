v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -40 70 -40 {}
L 4 70 -40 70 40 {}
L 4 70 40 -70 40 {}
L 4 -70 40 -70 -40 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 0 -70 0 {}
L 4 -90 20 -70 20 {}
L 4 70 -20 90 -20 {}
L 4 70 0 90 0 {}
L 4 70 20 90 20 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=D dir=in}
B 5 -92.5 -22.5 -87.5 -17.5 {name=CK dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=RB dir=in}
B 5 87.5 -22.5 92.5 -17.5 {name=Q dir=out}
B 5 87.5 -2.5 92.5 2.5 {name=VDD dir=inout}
B 5 87.5 17.5 92.5 22.5 {name=VSS dir=inout}
T {@symname} -40 -60 0 0 0.2 0.2 {}
T {@name} -40 45 0 0 0.2 0.2 {}
T {D} -65 -5 0 0 0.15 0.15 {}
T {CK} -65 -25 0 0 0.15 0.15 {}
T {RB} -65 15 0 0 0.15 0.15 {}
T {Q} 55 -25 0 0 0.15 0.15 {}
T {VDD} 40 -5 0 0 0.15 0.15 {}
T {VSS} 40 15 0 0 0.15 0.15 {}
