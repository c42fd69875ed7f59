v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 10 -60 10 {}
L 4 60 -30 80 -30 {}
L 4 60 10 80 10 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 -60 0 -50 10 {}
L 4 -50 10 -60 20 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=d dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=clk dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=q dir=out}
B 5 77.5 7.5 82.5 12.5 {name=qb dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {@symname} -35 -15 0 0 0.2 0.2 {}
T {@name} -35 55 0 0 0.2 0.2 {}
T {d} -55 -37 0 0 0.15 0.15 {}
T {clk} -45 3 0 0 0.15 0.15 {}
T {q} 55 -37 0 1 0.15 0.15 {}
T {qb} 55 3 0 1 0.15 0.15 {}
T {VDD} 5 -65 0 0 0.15 0.15 {}
T {VSS} 5 55 0 0 0.15 0.15 {}
