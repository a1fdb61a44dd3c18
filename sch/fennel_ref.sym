v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 -40 -120 -40 -100 {}
L 4 40 -120 40 -100 {}
L 4 0 100 0 120 {}
L 4 120 0 140 0 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
B 5 -42.5 -122.5 -37.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 37.5 -122.5 42.5 -117.5 {name=VDDD dir=inout}
B 5 137.5 -2.5 142.5 2.5 {name=VREF dir=out}
B 5 -142.5 -42.5 -137.5 -37.5 {name=CODE0 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=CODE1 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=CODE2 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=CODE3 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=CODE4 dir=in}
T {VDD} -40 -95 0 0 0.2 0.2 {hcenter=true}
T {VDDD} 40 -95 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 80 0 0 0.2 0.2 {hcenter=true}
T {VREF} 115 -7 0 1 0.2 0.2 {}
T {CODE0} -115 -47 0 0 0.2 0.2 {}
T {CODE1} -115 -27 0 0 0.2 0.2 {}
T {CODE2} -115 -7 0 0 0.2 0.2 {}
T {CODE3} -115 13 0 0 0.2 0.2 {}
T {CODE4} -115 33 0 0 0.2 0.2 {}
T {@symname} 0 -60 0 0 0.3 0.3 {hcenter=true}
T {@name} 125 -120 0 0 0.2 0.2 {}
