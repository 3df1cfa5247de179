v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -120 70 -120 {}
L 4 -70 120 70 120 {}
L 4 -70 -120 -70 120 {}
L 4 70 -120 70 120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -90 -80 -70 -80 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 0 -70 0 {}
L 4 -90 40 -70 40 {}
L 4 -90 80 -70 80 {}
L 4 70 -40 90 -40 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -92.5 -82.5 -87.5 -77.5 {name=EN dir=in}
B 5 -92.5 -42.5 -87.5 -37.5 {name=INP dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=INM dir=in}
B 5 -92.5 37.5 -87.5 42.5 {name=IBIAS dir=in}
B 5 -92.5 77.5 -87.5 82.5 {name=ITH dir=in}
B 5 87.5 -42.5 92.5 -37.5 {name=OUT dir=out}
T {@symname} -70 -160 0 0 0.3 0.3 {}
T {@name} 40 -140 0 0 0.2 0.2 {}
T {VDD} 5 -116 0 0 0.2 0.2 {}
T {VSS} 5 96 0 0 0.2 0.2 {}
T {EN} -65 -84 0 0 0.2 0.2 {}
T {INP} -65 -44 0 0 0.2 0.2 {}
T {INM} -65 -4 0 0 0.2 0.2 {}
T {IBIAS} -65 36 0 0 0.2 0.2 {}
T {ITH} -65 76 0 0 0.2 0.2 {}
T {OUT} 65 -44 0 1 0.2 0.2 {}
