v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Amplitude comparator} -560 -1100 0 0 0.6 0.6 {}
C {devices/iopin.sym} -860 -1000 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -860 -970 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -860 -940 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -860 -910 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -860 -880 0 0 {name=p5 lab=INM}
C {devices/ipin.sym} -860 -850 0 0 {name=p6 lab=IBIAS}
C {devices/ipin.sym} -860 -820 0 0 {name=p7 lab=ITH}
C {devices/opin.sym} -860 -790 0 0 {name=p8 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} -560 -700 0 0 {name=MENP
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -540 -730 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -580 -700 0 0 {name=l2 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -540 -670 0 1 {name=l3 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -540 -700 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {EN inverter, minimum size.} -620 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 -700 0 0 {name=MENN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -40 -730 0 1 {name=l5 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -80 -700 0 0 {name=l6 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -40 -670 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 -700 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 440 -700 0 0 {name=MPB
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -730 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -700 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 460 -670 0 1 {name=l11 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 460 -700 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {IBIAS diode, 0.5 uA.} 380 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -700 0 0 {name=MPS
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -730 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -700 0 0 {name=l14 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 960 -670 0 1 {name=l15 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 960 -700 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {Pulls IBIAS to VDD while EN is low,
so every PMOS source is off.} 880 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -700 0 0 {name=MPT
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -730 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -700 0 0 {name=l18 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1460 -670 0 1 {name=l19 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1460 -700 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {Tail, 0.5 uA.} 1380 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 -700 0 0 {name=MNT
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 -730 0 1 {name=l21 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1920 -700 0 0 {name=l22 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1960 -670 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1960 -700 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {Parks TAIL at VSS while EN is low.} 1880 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -560 -300 0 0 {name=MIP
W=300
L=0.7
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -540 -330 0 1 {name=l25 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -580 -300 0 0 {name=l26 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -540 -270 0 1 {name=l27 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} -540 -300 0 1 {name=l28 sig_type=std_logic lab=TAIL}
T {300/0.7 (210 um2) for 0.4 mV VT mismatch.
Short L keeps VSG near 0.63 V at tt and
0.47 V at ff, so the pair takes ITH up to
about 1.5 V at ff. Bulk tied to TAIL.} -620 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 -300 0 0 {name=MIM
W=300
L=0.7
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -40 -330 0 1 {name=l29 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -80 -300 0 0 {name=l30 sig_type=std_logic lab=ITH}
C {devices/lab_pin.sym} -40 -270 0 1 {name=l31 sig_type=std_logic lab=DM}
C {devices/lab_pin.sym} -40 -300 0 1 {name=l32 sig_type=std_logic lab=TAIL}
T {Matches MIP.} -120 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -300 0 0 {name=MDP
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -330 0 1 {name=l33 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l34 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 460 -270 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 -300 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {Diode load, 32 um2. It takes the trip's sigma
with the bias tree from 1.67 to 1.58 mV at the
input against the 18 um2 load, for about 0.1 us
more delay at 3 mV of overdrive.} 380 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -300 0 0 {name=MDM
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -330 0 1 {name=l37 sig_type=std_logic lab=DM}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l38 sig_type=std_logic lab=DM}
C {devices/lab_pin.sym} 960 -270 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 -300 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {Matches MDP.} 880 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -300 0 0 {name=MNP
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -330 0 1 {name=l41 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l42 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 1460 -270 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 -300 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {1:1 copy of the DP current into MPY.} 1380 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 -300 0 0 {name=MNM
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 -330 0 1 {name=l45 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1920 -300 0 0 {name=l46 sig_type=std_logic lab=DM}
C {devices/lab_pin.sym} 1960 -270 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1960 -300 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {1:1 copy of the DM current, sinks from X.} 1880 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -560 100 0 0 {name=MPY
W=3
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -540 70 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -580 100 0 0 {name=l50 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -540 130 0 1 {name=l51 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -540 100 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {PMOS mirror, 36 um2 for matching.} -620 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 100 0 0 {name=MPX
W=3
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -40 70 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 100 0 0 {name=l54 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -40 130 0 1 {name=l55 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -40 100 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {Sources the DP copy into X.} -120 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 100 0 0 {name=MPK
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 70 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 100 0 0 {name=l58 sig_type=std_logic lab=HOLDB}
C {devices/lab_pin.sym} 460 130 0 1 {name=l59 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 460 100 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {Holds X high until RDY rises.} 380 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 100 0 0 {name=MPN
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 70 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 100 0 0 {name=l62 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 960 130 0 1 {name=l63 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 960 100 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {NB branch, 0.125 uA.} 880 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 100 0 0 {name=MNB
W=1.5
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 70 0 1 {name=l65 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l66 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1460 130 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 100 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {NB diode, 0.125 uA.} 1380 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 100 0 0 {name=MNO
W=1.5
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 70 0 1 {name=l69 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1920 100 0 0 {name=l70 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1960 130 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1960 100 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {Output sink, 0.125 uA from NB.} 1880 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -560 500 0 0 {name=MPO
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -540 470 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -580 500 0 0 {name=l74 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -540 530 0 1 {name=l75 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -540 500 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {Output PMOS. It switches with X near Y,
where X sits when the input is balanced,
so the finite gain at X adds little
offset. Small, so it adds 2 fF to X.} -620 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 500 0 0 {name=MNH
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -40 470 0 1 {name=l77 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -80 500 0 0 {name=l78 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} -40 530 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 500 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {Holds OUT low until RDY rises.} -120 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 500 0 0 {name=MPR
W=0.42
L=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 470 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 500 0 0 {name=l82 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 460 530 0 1 {name=l83 sig_type=std_logic lab=RDY}
C {devices/lab_pin.sym} 460 500 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {Start-up timer into CRDY. OUT is released
about 5 us after EN rises, once TAIL has
charged at every corner. No current once
RDY reaches VDD.} 380 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 500 0 0 {name=MNR
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 470 0 1 {name=l85 sig_type=std_logic lab=RDY}
C {devices/lab_pin.sym} 920 500 0 0 {name=l86 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 960 530 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 500 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {Clears RDY while EN is low.} 880 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 500 0 0 {name=MHP
W=0.42
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 470 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l90 sig_type=std_logic lab=RDY}
C {devices/lab_pin.sym} 1460 530 0 1 {name=l91 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1460 500 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {HOLD inverter. L of 2 keeps the current
low while RDY ramps through it.} 1380 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 500 0 0 {name=MHN
W=0.42
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 470 0 1 {name=l93 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1920 500 0 0 {name=l94 sig_type=std_logic lab=RDY}
C {devices/lab_pin.sym} 1960 530 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1960 500 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -560 900 0 0 {name=MBP
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -540 870 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -580 900 0 0 {name=l98 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} -540 930 0 1 {name=l99 sig_type=std_logic lab=HOLDB}
C {devices/lab_pin.sym} -540 900 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {HOLDB drives MPK, so X and OUT are
released together at every supply.} -620 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 900 0 0 {name=MBN
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -40 870 0 1 {name=l101 sig_type=std_logic lab=HOLDB}
C {devices/lab_pin.sym} -80 900 0 0 {name=l102 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} -40 930 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 900 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {L of 0.5 cuts the leakage with EN low.} -120 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -560 1300 0 0 {name=RTH
W=0.35
L=270
model=res_high_po
spiceprefix=X
mult=1}
N -560 1270 -560 1240 {lab=ITH}
C {devices/lab_pin.sym} -560 1240 0 1 {name=l105 sig_type=std_logic lab=ITH}
C {devices/lab_pin.sym} -560 1330 0 1 {name=l106 sig_type=std_logic lab=INM}
C {devices/lab_pin.sym} -580 1300 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {270 um, drawn as 10 segments whose contact
heads add about 9 kOhm, so 279 kOhm in all.
ITH puts 69.7 mV on it, which sets the trip
near 204 mV of swing, 8 mV below 212 mV, so
that both crossings keep equal room.} -620 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -60 1300 0 0 {name=CTH model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
N -60 1270 -60 1240 {lab=ITH}
C {devices/lab_pin.sym} -60 1240 0 1 {name=l108 sig_type=std_logic lab=ITH}
C {devices/lab_pin.sym} -60 1330 0 1 {name=l109 sig_type=std_logic lab=VSS}
T {Matches CF, so the REF droop ripple is
filtered like DET.} -120 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 900 0 0 {name=CRDY model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
N 440 870 440 840 {lab=RDY}
C {devices/lab_pin.sym} 440 840 0 1 {name=l110 sig_type=std_logic lab=RDY}
C {devices/lab_pin.sym} 440 930 0 1 {name=l111 sig_type=std_logic lab=VSS}
T {Sets the start-up hold with MPR.} 380 960 0 0 0.2 0.2 {}
