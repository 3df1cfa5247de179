v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -80 70 -80 {}
L 4 -70 80 70 80 {}
L 4 -70 -80 -70 80 {}
L 4 70 -80 70 80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -90 -60 -70 -60 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 0 -70 0 {}
L 4 -90 40 -70 40 {}
L 4 70 -40 90 -40 {}
L 4 70 0 90 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -92.5 -62.5 -87.5 -57.5 {name=EN dir=in}
B 5 -92.5 -42.5 -87.5 -37.5 {name=COILP dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=COILN dir=in}
B 5 -92.5 37.5 -87.5 42.5 {name=IBIAS dir=in}
B 5 87.5 -42.5 92.5 -37.5 {name=DET dir=out}
B 5 87.5 -2.5 92.5 2.5 {name=REF dir=out}
T {@symname} -70 -120 0 0 0.3 0.3 {}
T {@name} 40 -100 0 0 0.2 0.2 {}
T {VDD} 5 -76 0 0 0.2 0.2 {}
T {VSS} 5 56 0 0 0.2 0.2 {}
T {EN} -65 -64 0 0 0.2 0.2 {}
T {COILP} -65 -44 0 0 0.2 0.2 {}
T {COILN} -65 -4 0 0 0.2 0.2 {}
T {IBIAS} -65 36 0 0 0.2 0.2 {}
T {DET} 65 -44 0 1 0.2 0.2 {}
T {REF} 65 -4 0 1 0.2 0.2 {}
