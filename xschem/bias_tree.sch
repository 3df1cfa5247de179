v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias tree} -1400 -1500 0 0 0.6 0.6 {}
T {IREF (2 uA) feeds low-voltage cascode mirrors, one branch a block. A resistor between the two gates
of each input branch sets the VDS of its mirror. NBIAS_ARRAY feeds the array's tails alone.
EN low pulls every gate and output to the rail that turns its load off, and IREF then flows to VSS through MEN0.} -1400 -1440 0 0 0.3 0.3 {}
C {devices/iopin.sym} -1400 -1200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -1400 -1170 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -1400 -1140 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} -1400 -1110 0 0 {name=p4 lab=EN}
C {devices/opin.sym} -1400 -1080 0 0 {name=p5 lab=NBIAS_ARRAY}
C {devices/opin.sym} -1400 -1050 0 0 {name=p6 lab=IDET}
C {devices/opin.sym} -1400 -1020 0 0 {name=p7 lab=ICMP}
C {devices/opin.sym} -1400 -990 0 0 {name=p8 lab=ITH}
C {devices/opin.sym} -1400 -960 0 0 {name=p9 lab=ISQ}
C {sky130_fd_pr/pfet_01v8.sym} -1400 -800 0 0 {name=MIP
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
C {devices/lab_pin.sym} -1380 -830 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -1420 -800 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} -1380 -770 0 1 {name=l3 lab=ENB}
C {devices/lab_pin.sym} -1380 -800 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1400 -660 0 0 {name=MIN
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
C {devices/lab_pin.sym} -1380 -690 0 1 {name=l5 lab=ENB}
C {devices/lab_pin.sym} -1420 -660 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} -1380 -630 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -1380 -660 0 1 {name=l8 lab=VSS}
T {Minimum inverter for ENB.} -1380 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1150 -380 0 0 {name=RN
W=0.35
L=75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -1150 -410 0 1 {name=l9 lab=IREF}
C {devices/lab_pin.sym} -1150 -350 0 1 {name=l10 lab=NG}
C {devices/lab_pin.sym} -1170 -380 0 0 {name=l11 lab=VSS}
T {75 kOhm. IREF puts 0.15 V on it,
which sets the NMOS mirror VDS near 0.16 V.} -1130 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -220 0 0 {name=MNIC0
W=1
L=1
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
C {devices/lab_pin.sym} -980 -250 0 1 {name=l12 lab=NG}
C {devices/lab_pin.sym} -1020 -220 0 0 {name=l13 lab=IREF}
C {devices/lab_pin.sym} -980 -190 0 1 {name=l14 lab=N0}
C {devices/lab_pin.sym} -980 -220 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -80 0 0 {name=MNI0
W=2
L=20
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
C {devices/lab_pin.sym} -980 -110 0 1 {name=l16 lab=N0}
C {devices/lab_pin.sym} -1020 -80 0 0 {name=l17 lab=NG}
C {devices/lab_pin.sym} -980 -50 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} -980 -80 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -860 -220 0 0 {name=MNIC1
W=1
L=1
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
C {devices/lab_pin.sym} -840 -250 0 1 {name=l20 lab=NG}
C {devices/lab_pin.sym} -880 -220 0 0 {name=l21 lab=IREF}
C {devices/lab_pin.sym} -840 -190 0 1 {name=l22 lab=N0}
C {devices/lab_pin.sym} -840 -220 0 1 {name=l23 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -860 -80 0 0 {name=MNI1
W=2
L=20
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
C {devices/lab_pin.sym} -840 -110 0 1 {name=l24 lab=N0}
C {devices/lab_pin.sym} -880 -80 0 0 {name=l25 lab=NG}
C {devices/lab_pin.sym} -840 -50 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} -840 -80 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -720 -220 0 0 {name=MNIC2
W=1
L=1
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
C {devices/lab_pin.sym} -700 -250 0 1 {name=l28 lab=NG}
C {devices/lab_pin.sym} -740 -220 0 0 {name=l29 lab=IREF}
C {devices/lab_pin.sym} -700 -190 0 1 {name=l30 lab=N0}
C {devices/lab_pin.sym} -700 -220 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -720 -80 0 0 {name=MNI2
W=2
L=20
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
C {devices/lab_pin.sym} -700 -110 0 1 {name=l32 lab=N0}
C {devices/lab_pin.sym} -740 -80 0 0 {name=l33 lab=NG}
C {devices/lab_pin.sym} -700 -50 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} -700 -80 0 1 {name=l35 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -580 -220 0 0 {name=MNIC3
W=1
L=1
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
C {devices/lab_pin.sym} -560 -250 0 1 {name=l36 lab=NG}
C {devices/lab_pin.sym} -600 -220 0 0 {name=l37 lab=IREF}
C {devices/lab_pin.sym} -560 -190 0 1 {name=l38 lab=N0}
C {devices/lab_pin.sym} -560 -220 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -580 -80 0 0 {name=MNI3
W=2
L=20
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
C {devices/lab_pin.sym} -560 -110 0 1 {name=l40 lab=N0}
C {devices/lab_pin.sym} -600 -80 0 0 {name=l41 lab=NG}
C {devices/lab_pin.sym} -560 -50 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} -560 -80 0 1 {name=l43 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -440 -220 0 0 {name=MNIC4
W=1
L=1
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
C {devices/lab_pin.sym} -420 -250 0 1 {name=l44 lab=NG}
C {devices/lab_pin.sym} -460 -220 0 0 {name=l45 lab=IREF}
C {devices/lab_pin.sym} -420 -190 0 1 {name=l46 lab=N0}
C {devices/lab_pin.sym} -420 -220 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -440 -80 0 0 {name=MNI4
W=2
L=20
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
C {devices/lab_pin.sym} -420 -110 0 1 {name=l48 lab=N0}
C {devices/lab_pin.sym} -460 -80 0 0 {name=l49 lab=NG}
C {devices/lab_pin.sym} -420 -50 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} -420 -80 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 -220 0 0 {name=MNIC5
W=1
L=1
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
C {devices/lab_pin.sym} -280 -250 0 1 {name=l52 lab=NG}
C {devices/lab_pin.sym} -320 -220 0 0 {name=l53 lab=IREF}
C {devices/lab_pin.sym} -280 -190 0 1 {name=l54 lab=N0}
C {devices/lab_pin.sym} -280 -220 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 -80 0 0 {name=MNI5
W=2
L=20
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
C {devices/lab_pin.sym} -280 -110 0 1 {name=l56 lab=N0}
C {devices/lab_pin.sym} -320 -80 0 0 {name=l57 lab=NG}
C {devices/lab_pin.sym} -280 -50 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} -280 -80 0 1 {name=l59 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -160 -220 0 0 {name=MNIC6
W=1
L=1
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
C {devices/lab_pin.sym} -140 -250 0 1 {name=l60 lab=NG}
C {devices/lab_pin.sym} -180 -220 0 0 {name=l61 lab=IREF}
C {devices/lab_pin.sym} -140 -190 0 1 {name=l62 lab=N0}
C {devices/lab_pin.sym} -140 -220 0 1 {name=l63 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -160 -80 0 0 {name=MNI6
W=2
L=20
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
C {devices/lab_pin.sym} -140 -110 0 1 {name=l64 lab=N0}
C {devices/lab_pin.sym} -180 -80 0 0 {name=l65 lab=NG}
C {devices/lab_pin.sym} -140 -50 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} -140 -80 0 1 {name=l67 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -20 -220 0 0 {name=MNIC7
W=1
L=1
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
C {devices/lab_pin.sym} 0 -250 0 1 {name=l68 lab=NG}
C {devices/lab_pin.sym} -40 -220 0 0 {name=l69 lab=IREF}
C {devices/lab_pin.sym} 0 -190 0 1 {name=l70 lab=N0}
C {devices/lab_pin.sym} 0 -220 0 1 {name=l71 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -20 -80 0 0 {name=MNI7
W=2
L=20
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
C {devices/lab_pin.sym} 0 -110 0 1 {name=l72 lab=N0}
C {devices/lab_pin.sym} -40 -80 0 0 {name=l73 lab=NG}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 0 -80 0 1 {name=l75 lab=VSS}
T {Input, 8 units of 2/20 at 0.25 uA, with a 1/1 cascode on each. Their 40 um2 of gate
near strong inversion holds each branch within about 1% over mismatch.
Every mirror is built from separate single-finger units, because the kit's ss and ff
models move a multi-finger device by up to 10% against the same number of units.} -1000 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1150 -80 0 0 {name=MEN0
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
C {devices/lab_pin.sym} -1130 -110 0 1 {name=l76 lab=IREF}
C {devices/lab_pin.sym} -1170 -80 0 0 {name=l77 lab=ENB}
C {devices/lab_pin.sym} -1130 -50 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} -1130 -80 0 1 {name=l79 lab=VSS}
T {Minimum size. Sinks IREF when disabled.} -1130 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -220 0 0 {name=MNMC0
W=1
L=1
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
C {devices/lab_pin.sym} 220 -250 0 1 {name=l80 lab=PC}
C {devices/lab_pin.sym} 180 -220 0 0 {name=l81 lab=IREF}
C {devices/lab_pin.sym} 220 -190 0 1 {name=l82 lab=N1}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l83 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -80 0 0 {name=MNM0
W=2
L=20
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
C {devices/lab_pin.sym} 220 -110 0 1 {name=l84 lab=N1}
C {devices/lab_pin.sym} 180 -80 0 0 {name=l85 lab=NG}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 220 -80 0 1 {name=l87 lab=VSS}
T {One unit, 0.25 uA
into the PMOS master.} 220 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -220 0 0 {name=MNCC0
W=1
L=1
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
C {devices/lab_pin.sym} 440 -250 0 1 {name=l88 lab=ICMP}
C {devices/lab_pin.sym} 400 -220 0 0 {name=l89 lab=IREF}
C {devices/lab_pin.sym} 440 -190 0 1 {name=l90 lab=N2}
C {devices/lab_pin.sym} 440 -220 0 1 {name=l91 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 -80 0 0 {name=MNC0
W=2
L=20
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
C {devices/lab_pin.sym} 440 -110 0 1 {name=l92 lab=N2}
C {devices/lab_pin.sym} 400 -80 0 0 {name=l93 lab=NG}
C {devices/lab_pin.sym} 440 -50 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 440 -80 0 1 {name=l95 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 -220 0 0 {name=MNCC1
W=1
L=1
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
C {devices/lab_pin.sym} 580 -250 0 1 {name=l96 lab=ICMP}
C {devices/lab_pin.sym} 540 -220 0 0 {name=l97 lab=IREF}
C {devices/lab_pin.sym} 580 -190 0 1 {name=l98 lab=N2}
C {devices/lab_pin.sym} 580 -220 0 1 {name=l99 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 -80 0 0 {name=MNC1
W=2
L=20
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
C {devices/lab_pin.sym} 580 -110 0 1 {name=l100 lab=N2}
C {devices/lab_pin.sym} 540 -80 0 0 {name=l101 lab=NG}
C {devices/lab_pin.sym} 580 -50 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 580 -80 0 1 {name=l103 lab=VSS}
T {Two units, 0.5 uA sunk
from the comparator.} 440 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -220 0 0 {name=MEN4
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
C {devices/lab_pin.sym} 780 -250 0 1 {name=l104 lab=VDD}
C {devices/lab_pin.sym} 740 -220 0 0 {name=l105 lab=EN}
C {devices/lab_pin.sym} 780 -190 0 1 {name=l106 lab=ICMP}
C {devices/lab_pin.sym} 780 -220 0 1 {name=l107 lab=VDD}
T {Minimum size. Holds ICMP
at VDD when disabled.} 780 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -1000 0 0 {name=MPM0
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
C {devices/lab_pin.sym} -980 -1030 0 1 {name=l108 lab=VDD}
C {devices/lab_pin.sym} -1020 -1000 0 0 {name=l109 lab=PB}
C {devices/lab_pin.sym} -980 -970 0 1 {name=l110 lab=P0}
C {devices/lab_pin.sym} -980 -1000 0 1 {name=l111 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -860 -1000 0 0 {name=MPM1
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
C {devices/lab_pin.sym} -840 -1030 0 1 {name=l112 lab=VDD}
C {devices/lab_pin.sym} -880 -1000 0 0 {name=l113 lab=PB}
C {devices/lab_pin.sym} -840 -970 0 1 {name=l114 lab=P0}
C {devices/lab_pin.sym} -840 -1000 0 1 {name=l115 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -860 0 0 {name=MPMC0
W=1
L=1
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
C {devices/lab_pin.sym} -980 -890 0 1 {name=l116 lab=P0}
C {devices/lab_pin.sym} -1020 -860 0 0 {name=l117 lab=PC}
C {devices/lab_pin.sym} -980 -830 0 1 {name=l118 lab=PB}
C {devices/lab_pin.sym} -980 -860 0 1 {name=l119 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -860 -860 0 0 {name=MPMC1
W=1
L=1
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
C {devices/lab_pin.sym} -840 -890 0 1 {name=l120 lab=P0}
C {devices/lab_pin.sym} -880 -860 0 0 {name=l121 lab=PC}
C {devices/lab_pin.sym} -840 -830 0 1 {name=l122 lab=PB}
C {devices/lab_pin.sym} -840 -860 0 1 {name=l123 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} -1150 -860 0 0 {name=RP
W=0.35
L=600
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -1150 -890 0 1 {name=l124 lab=PB}
C {devices/lab_pin.sym} -1150 -830 0 1 {name=l125 lab=PC}
C {devices/lab_pin.sym} -1170 -860 0 0 {name=l126 lab=VSS}
T {Master, 2 units of 1/2 at 0.125 uA, with a 1/1 cascode
on each. RP (600 kOhm) sets the PMOS mirror VSD near 0.17 V.} -1000 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1150 -1000 0 0 {name=MEN1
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
C {devices/lab_pin.sym} -1130 -1030 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} -1170 -1000 0 0 {name=l128 lab=EN}
C {devices/lab_pin.sym} -1130 -970 0 1 {name=l129 lab=PB}
C {devices/lab_pin.sym} -1130 -1000 0 1 {name=l130 lab=VDD}
T {Minimum size. Holds PB, and PC through RP,
at VDD when disabled.} -1330 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -1000 0 0 {name=MPD0
W=2
L=20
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
C {devices/lab_pin.sym} -580 -1030 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} -620 -1000 0 0 {name=l132 lab=PBT}
C {devices/lab_pin.sym} -580 -970 0 1 {name=l133 lab=P1}
C {devices/lab_pin.sym} -580 -1000 0 1 {name=l134 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -600 -860 0 0 {name=MPDC0
W=1
L=1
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
C {devices/lab_pin.sym} -580 -890 0 1 {name=l135 lab=P1}
C {devices/lab_pin.sym} -620 -860 0 0 {name=l136 lab=PCT}
C {devices/lab_pin.sym} -580 -830 0 1 {name=l137 lab=IDET}
C {devices/lab_pin.sym} -580 -860 0 1 {name=l138 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -460 -1000 0 0 {name=MPD1
W=2
L=20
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
C {devices/lab_pin.sym} -440 -1030 0 1 {name=l139 lab=VDD}
C {devices/lab_pin.sym} -480 -1000 0 0 {name=l140 lab=PBT}
C {devices/lab_pin.sym} -440 -970 0 1 {name=l141 lab=P1}
C {devices/lab_pin.sym} -440 -1000 0 1 {name=l142 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -460 -860 0 0 {name=MPDC1
W=1
L=1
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
C {devices/lab_pin.sym} -440 -890 0 1 {name=l143 lab=P1}
C {devices/lab_pin.sym} -480 -860 0 0 {name=l144 lab=PCT}
C {devices/lab_pin.sym} -440 -830 0 1 {name=l145 lab=IDET}
C {devices/lab_pin.sym} -440 -860 0 1 {name=l146 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -530 -700 0 0 {name=MEN5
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
C {devices/lab_pin.sym} -510 -730 0 1 {name=l147 lab=IDET}
C {devices/lab_pin.sym} -550 -700 0 0 {name=l148 lab=ENB}
C {devices/lab_pin.sym} -510 -670 0 1 {name=l149 lab=VSS}
C {devices/lab_pin.sym} -510 -700 0 1 {name=l150 lab=VSS}
T {0.25 uA to the detector bleeds.
Minimum switch to VSS.} -600 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -240 -1000 0 0 {name=MPT0
W=2
L=20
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
C {devices/lab_pin.sym} -220 -1030 0 1 {name=l151 lab=VDD}
C {devices/lab_pin.sym} -260 -1000 0 0 {name=l152 lab=PBT}
C {devices/lab_pin.sym} -220 -970 0 1 {name=l153 lab=P2}
C {devices/lab_pin.sym} -220 -1000 0 1 {name=l154 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -240 -860 0 0 {name=MPTC0
W=1
L=1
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
C {devices/lab_pin.sym} -220 -890 0 1 {name=l155 lab=P2}
C {devices/lab_pin.sym} -260 -860 0 0 {name=l156 lab=PCT}
C {devices/lab_pin.sym} -220 -830 0 1 {name=l157 lab=ITH}
C {devices/lab_pin.sym} -220 -860 0 1 {name=l158 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -100 -1000 0 0 {name=MPT1
W=2
L=20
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
C {devices/lab_pin.sym} -80 -1030 0 1 {name=l159 lab=VDD}
C {devices/lab_pin.sym} -120 -1000 0 0 {name=l160 lab=PBT}
C {devices/lab_pin.sym} -80 -970 0 1 {name=l161 lab=P2}
C {devices/lab_pin.sym} -80 -1000 0 1 {name=l162 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -100 -860 0 0 {name=MPTC1
W=1
L=1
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
C {devices/lab_pin.sym} -80 -890 0 1 {name=l163 lab=P2}
C {devices/lab_pin.sym} -120 -860 0 0 {name=l164 lab=PCT}
C {devices/lab_pin.sym} -80 -830 0 1 {name=l165 lab=ITH}
C {devices/lab_pin.sym} -80 -860 0 1 {name=l166 lab=VDD}
T {0.25 uA threshold current. Works
up to VDD - 0.45 V at ss, -40 C.
No switch on ITH. REF drives it through
RTH, and a pull-down would draw REF's follower.} -240 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 -1000 0 0 {name=MPS0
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
C {devices/lab_pin.sym} 140 -1030 0 1 {name=l171 lab=VDD}
C {devices/lab_pin.sym} 100 -1000 0 0 {name=l172 lab=PB}
C {devices/lab_pin.sym} 140 -970 0 1 {name=l173 lab=P3}
C {devices/lab_pin.sym} 140 -1000 0 1 {name=l174 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 120 -860 0 0 {name=MPSC0
W=1
L=1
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
C {devices/lab_pin.sym} 140 -890 0 1 {name=l175 lab=P3}
C {devices/lab_pin.sym} 100 -860 0 0 {name=l176 lab=PC}
C {devices/lab_pin.sym} 140 -830 0 1 {name=l177 lab=ISQ}
C {devices/lab_pin.sym} 140 -860 0 1 {name=l178 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 -1000 0 0 {name=MPS1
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
C {devices/lab_pin.sym} 280 -1030 0 1 {name=l179 lab=VDD}
C {devices/lab_pin.sym} 240 -1000 0 0 {name=l180 lab=PB}
C {devices/lab_pin.sym} 280 -970 0 1 {name=l181 lab=P3}
C {devices/lab_pin.sym} 280 -1000 0 1 {name=l182 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 -860 0 0 {name=MPSC1
W=1
L=1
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
C {devices/lab_pin.sym} 280 -890 0 1 {name=l183 lab=P3}
C {devices/lab_pin.sym} 240 -860 0 0 {name=l184 lab=PC}
C {devices/lab_pin.sym} 280 -830 0 1 {name=l185 lab=ISQ}
C {devices/lab_pin.sym} 280 -860 0 1 {name=l186 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 190 -700 0 0 {name=MEN7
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
C {devices/lab_pin.sym} 210 -730 0 1 {name=l187 lab=ISQ}
C {devices/lab_pin.sym} 170 -700 0 0 {name=l188 lab=ENB}
C {devices/lab_pin.sym} 210 -670 0 1 {name=l189 lab=VSS}
C {devices/lab_pin.sym} 210 -700 0 1 {name=l190 lab=VSS}
T {0.25 uA to the squarer tail.
Minimum switch to VSS.} 120 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -1000 0 0 {name=MPA0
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
C {devices/lab_pin.sym} 580 -1030 0 1 {name=l191 lab=VDD}
C {devices/lab_pin.sym} 540 -1000 0 0 {name=l192 lab=PB}
C {devices/lab_pin.sym} 580 -970 0 1 {name=l193 lab=P4}
C {devices/lab_pin.sym} 580 -1000 0 1 {name=l194 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 560 -860 0 0 {name=MPAC0
W=1
L=1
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
C {devices/lab_pin.sym} 580 -890 0 1 {name=l195 lab=P4}
C {devices/lab_pin.sym} 540 -860 0 0 {name=l196 lab=PC}
C {devices/lab_pin.sym} 580 -830 0 1 {name=l197 lab=NA}
C {devices/lab_pin.sym} 580 -860 0 1 {name=l198 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -1000 0 0 {name=MPA1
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
C {devices/lab_pin.sym} 720 -1030 0 1 {name=l199 lab=VDD}
C {devices/lab_pin.sym} 680 -1000 0 0 {name=l200 lab=PB}
C {devices/lab_pin.sym} 720 -970 0 1 {name=l201 lab=P4}
C {devices/lab_pin.sym} 720 -1000 0 1 {name=l202 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -860 0 0 {name=MPAC1
W=1
L=1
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
C {devices/lab_pin.sym} 720 -890 0 1 {name=l203 lab=P4}
C {devices/lab_pin.sym} 680 -860 0 0 {name=l204 lab=PC}
C {devices/lab_pin.sym} 720 -830 0 1 {name=l205 lab=NA}
C {devices/lab_pin.sym} 720 -860 0 1 {name=l206 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 -1000 0 0 {name=MPA2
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
C {devices/lab_pin.sym} 860 -1030 0 1 {name=l207 lab=VDD}
C {devices/lab_pin.sym} 820 -1000 0 0 {name=l208 lab=PB}
C {devices/lab_pin.sym} 860 -970 0 1 {name=l209 lab=P4}
C {devices/lab_pin.sym} 860 -1000 0 1 {name=l210 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 -860 0 0 {name=MPAC2
W=1
L=1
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
C {devices/lab_pin.sym} 860 -890 0 1 {name=l211 lab=P4}
C {devices/lab_pin.sym} 820 -860 0 0 {name=l212 lab=PC}
C {devices/lab_pin.sym} 860 -830 0 1 {name=l213 lab=NA}
C {devices/lab_pin.sym} 860 -860 0 1 {name=l214 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 -1000 0 0 {name=MPA3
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
C {devices/lab_pin.sym} 1000 -1030 0 1 {name=l215 lab=VDD}
C {devices/lab_pin.sym} 960 -1000 0 0 {name=l216 lab=PB}
C {devices/lab_pin.sym} 1000 -970 0 1 {name=l217 lab=P4}
C {devices/lab_pin.sym} 1000 -1000 0 1 {name=l218 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 -860 0 0 {name=MPAC3
W=1
L=1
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
C {devices/lab_pin.sym} 1000 -890 0 1 {name=l219 lab=P4}
C {devices/lab_pin.sym} 960 -860 0 0 {name=l220 lab=PC}
C {devices/lab_pin.sym} 1000 -830 0 1 {name=l221 lab=NA}
C {devices/lab_pin.sym} 1000 -860 0 1 {name=l222 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -1000 0 0 {name=MPA4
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
C {devices/lab_pin.sym} 1140 -1030 0 1 {name=l223 lab=VDD}
C {devices/lab_pin.sym} 1100 -1000 0 0 {name=l224 lab=PB}
C {devices/lab_pin.sym} 1140 -970 0 1 {name=l225 lab=P4}
C {devices/lab_pin.sym} 1140 -1000 0 1 {name=l226 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -860 0 0 {name=MPAC4
W=1
L=1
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
C {devices/lab_pin.sym} 1140 -890 0 1 {name=l227 lab=P4}
C {devices/lab_pin.sym} 1100 -860 0 0 {name=l228 lab=PC}
C {devices/lab_pin.sym} 1140 -830 0 1 {name=l229 lab=NA}
C {devices/lab_pin.sym} 1140 -860 0 1 {name=l230 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -1000 0 0 {name=MPA5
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
C {devices/lab_pin.sym} 1280 -1030 0 1 {name=l231 lab=VDD}
C {devices/lab_pin.sym} 1240 -1000 0 0 {name=l232 lab=PB}
C {devices/lab_pin.sym} 1280 -970 0 1 {name=l233 lab=P4}
C {devices/lab_pin.sym} 1280 -1000 0 1 {name=l234 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -860 0 0 {name=MPAC5
W=1
L=1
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
C {devices/lab_pin.sym} 1280 -890 0 1 {name=l235 lab=P4}
C {devices/lab_pin.sym} 1240 -860 0 0 {name=l236 lab=PC}
C {devices/lab_pin.sym} 1280 -830 0 1 {name=l237 lab=NA}
C {devices/lab_pin.sym} 1280 -860 0 1 {name=l238 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1000 0 0 {name=MPA6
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
C {devices/lab_pin.sym} 1420 -1030 0 1 {name=l239 lab=VDD}
C {devices/lab_pin.sym} 1380 -1000 0 0 {name=l240 lab=PB}
C {devices/lab_pin.sym} 1420 -970 0 1 {name=l241 lab=P4}
C {devices/lab_pin.sym} 1420 -1000 0 1 {name=l242 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -860 0 0 {name=MPAC6
W=1
L=1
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
C {devices/lab_pin.sym} 1420 -890 0 1 {name=l243 lab=P4}
C {devices/lab_pin.sym} 1380 -860 0 0 {name=l244 lab=PC}
C {devices/lab_pin.sym} 1420 -830 0 1 {name=l245 lab=NA}
C {devices/lab_pin.sym} 1420 -860 0 1 {name=l246 lab=VDD}
T {7 units, 0.875 uA into the array reference.} 560 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -700 0 0 {name=RA
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -730 0 1 {name=l247 lab=NA}
C {devices/lab_pin.sym} 1100 -670 0 1 {name=l248 lab=NBIAS_ARRAY}
C {devices/lab_pin.sym} 1080 -700 0 0 {name=l249 lab=VSS}
T {200 kOhm. It holds the stack's VDS near 0.18 V, just above
the array tail's 0.17 V at ss, -40 C, 1.62 V and full code.} 1120 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -560 0 0 {name=MAC
W=2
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
C {devices/lab_pin.sym} 1320 -590 0 1 {name=l250 lab=NBIAS_ARRAY}
C {devices/lab_pin.sym} 1280 -560 0 0 {name=l251 lab=NA}
C {devices/lab_pin.sym} 1320 -530 0 1 {name=l252 lab=A1}
C {devices/lab_pin.sym} 1320 -560 0 1 {name=l253 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -420 0 0 {name=MA0
W=2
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
C {devices/lab_pin.sym} 1320 -450 0 1 {name=l254 lab=A1}
C {devices/lab_pin.sym} 1280 -420 0 0 {name=l255 lab=NBIAS_ARRAY}
C {devices/lab_pin.sym} 1320 -390 0 1 {name=l256 lab=A2}
C {devices/lab_pin.sym} 1320 -420 0 1 {name=l257 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -280 0 0 {name=MA1
W=2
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
C {devices/lab_pin.sym} 1320 -310 0 1 {name=l258 lab=A2}
C {devices/lab_pin.sym} 1280 -280 0 0 {name=l259 lab=NBIAS_ARRAY}
C {devices/lab_pin.sym} 1320 -250 0 1 {name=l260 lab=VSS}
C {devices/lab_pin.sym} 1320 -280 0 1 {name=l261 lab=VSS}
T {Two array tail units (2/2) in series at half the unit current,
so the reference costs 0.875 uA. The stack conducts 4 to 5% less than
two separate units, so a tail runs that much above 1.75 uA.
MAC is a 2/2 cascode.} 1340 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -140 0 0 {name=CA
W=70
L=70
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 1300 -170 0 1 {name=l262 lab=NBIAS_ARRAY}
C {devices/lab_pin.sym} 1300 -110 0 1 {name=l263 lab=VSS}
T {9.8 pF. Holds NBIAS_ARRAY within about 40 mV
when the largest segment's tail gates switch on.} 1340 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -140 0 0 {name=MEN2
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
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l264 lab=NBIAS_ARRAY}
C {devices/lab_pin.sym} 1080 -140 0 0 {name=l265 lab=ENB}
C {devices/lab_pin.sym} 1120 -110 0 1 {name=l266 lab=VSS}
C {devices/lab_pin.sym} 1120 -140 0 1 {name=l267 lab=VSS}
T {Minimum size. Holds the
array off when disabled.} 1000 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -1000 0 0 {name=MPK0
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
C {devices/lab_pin.sym} 2620 -1030 0 1 {name=l268 lab=VDD}
C {devices/lab_pin.sym} 2580 -1000 0 0 {name=l269 lab=PB}
C {devices/lab_pin.sym} 2620 -970 0 1 {name=l270 lab=KICK}
C {devices/lab_pin.sym} 2620 -1000 0 1 {name=l271 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -860 0 0 {name=MKS0
W=2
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
C {devices/lab_pin.sym} 2620 -890 0 1 {name=l272 lab=KICK}
C {devices/lab_pin.sym} 2580 -860 0 0 {name=l273 lab=NBIAS_ARRAY}
C {devices/lab_pin.sym} 2620 -830 0 1 {name=l274 lab=K1}
C {devices/lab_pin.sym} 2620 -860 0 1 {name=l275 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -720 0 0 {name=MKS1
W=2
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
C {devices/lab_pin.sym} 2620 -750 0 1 {name=l276 lab=K1}
C {devices/lab_pin.sym} 2580 -720 0 0 {name=l277 lab=NBIAS_ARRAY}
C {devices/lab_pin.sym} 2620 -690 0 1 {name=l278 lab=K2}
C {devices/lab_pin.sym} 2620 -720 0 1 {name=l279 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -580 0 0 {name=MKS2
W=2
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
C {devices/lab_pin.sym} 2620 -610 0 1 {name=l280 lab=K2}
C {devices/lab_pin.sym} 2580 -580 0 0 {name=l281 lab=NBIAS_ARRAY}
C {devices/lab_pin.sym} 2620 -550 0 1 {name=l282 lab=K3}
C {devices/lab_pin.sym} 2620 -580 0 1 {name=l283 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -440 0 0 {name=MKS3
W=2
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
C {devices/lab_pin.sym} 2620 -470 0 1 {name=l284 lab=K3}
C {devices/lab_pin.sym} 2580 -440 0 0 {name=l285 lab=NBIAS_ARRAY}
C {devices/lab_pin.sym} 2620 -410 0 1 {name=l286 lab=VSS}
C {devices/lab_pin.sym} 2620 -440 0 1 {name=l287 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -860 0 0 {name=MKF
W=0.42
L=1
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
C {devices/lab_pin.sym} 2920 -890 0 1 {name=l288 lab=VDD}
C {devices/lab_pin.sym} 2880 -860 0 0 {name=l289 lab=KICK}
C {devices/lab_pin.sym} 2920 -830 0 1 {name=l290 lab=NBIAS_ARRAY}
C {devices/lab_pin.sym} 2920 -860 0 1 {name=l291 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -600 0 0 {name=MEN3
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
C {devices/lab_pin.sym} 2920 -630 0 1 {name=l292 lab=KICK}
C {devices/lab_pin.sym} 2880 -600 0 0 {name=l293 lab=ENB}
C {devices/lab_pin.sym} 2920 -570 0 1 {name=l294 lab=VSS}
C {devices/lab_pin.sym} 2920 -600 0 1 {name=l295 lab=VSS}
T {Minimum size. Holds KICK
at VSS when disabled.} 2920 -560 0 0 0.2 0.2 {}
T {Start-up kick. MPK0 (one unit, 0.125 uA) against four tail units
in series keeps KICK high until NBIAS_ARRAY is within about 40 mV of
its final level. The 0.42/1 follower MKF charges CA in about 0.3 us
meanwhile, and stays off with KICK near VSS once the line has settled.} 2640 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -220 0 0 {name=MNMC1
W=1
L=1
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
C {devices/lab_pin.sym} 3420 -250 0 1 {name=l401 lab=PCT}
C {devices/lab_pin.sym} 3380 -220 0 0 {name=l402 lab=IREF}
C {devices/lab_pin.sym} 3420 -190 0 1 {name=l403 lab=N3}
C {devices/lab_pin.sym} 3420 -220 0 1 {name=l404 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -80 0 0 {name=MNM1
W=2
L=20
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
C {devices/lab_pin.sym} 3420 -110 0 1 {name=l405 lab=N3}
C {devices/lab_pin.sym} 3380 -80 0 0 {name=l406 lab=NG}
C {devices/lab_pin.sym} 3420 -50 0 1 {name=l407 lab=VSS}
C {devices/lab_pin.sym} 3420 -80 0 1 {name=l408 lab=VSS}
T {One unit, 0.25 uA into the
threshold master.} 3320 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -1000 0 0 {name=MPR0
W=2
L=20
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
C {devices/lab_pin.sym} 3420 -1030 0 1 {name=l409 lab=VDD}
C {devices/lab_pin.sym} 3380 -1000 0 0 {name=l410 lab=PBT}
C {devices/lab_pin.sym} 3420 -970 0 1 {name=l411 lab=P5}
C {devices/lab_pin.sym} 3420 -1000 0 1 {name=l412 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3540 -1000 0 0 {name=MPR1
W=2
L=20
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
C {devices/lab_pin.sym} 3560 -1030 0 1 {name=l413 lab=VDD}
C {devices/lab_pin.sym} 3520 -1000 0 0 {name=l414 lab=PBT}
C {devices/lab_pin.sym} 3560 -970 0 1 {name=l415 lab=P5}
C {devices/lab_pin.sym} 3560 -1000 0 1 {name=l416 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -860 0 0 {name=MPRC0
W=1
L=1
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
C {devices/lab_pin.sym} 3420 -890 0 1 {name=l417 lab=P5}
C {devices/lab_pin.sym} 3380 -860 0 0 {name=l418 lab=PCT}
C {devices/lab_pin.sym} 3420 -830 0 1 {name=l419 lab=PBT}
C {devices/lab_pin.sym} 3420 -860 0 1 {name=l420 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3540 -860 0 0 {name=MPRC1
W=1
L=1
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
C {devices/lab_pin.sym} 3560 -890 0 1 {name=l421 lab=P5}
C {devices/lab_pin.sym} 3520 -860 0 0 {name=l422 lab=PCT}
C {devices/lab_pin.sym} 3560 -830 0 1 {name=l423 lab=PBT}
C {devices/lab_pin.sym} 3560 -860 0 1 {name=l424 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 3700 -860 0 0 {name=RPT
W=0.35
L=600
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3700 -890 0 1 {name=l425 lab=PBT}
C {devices/lab_pin.sym} 3700 -830 0 1 {name=l426 lab=PCT}
C {devices/lab_pin.sym} 3680 -860 0 0 {name=l427 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3860 -1000 0 0 {name=MEN6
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
C {devices/lab_pin.sym} 3880 -1030 0 1 {name=l428 lab=VDD}
C {devices/lab_pin.sym} 3840 -1000 0 0 {name=l429 lab=EN}
C {devices/lab_pin.sym} 3880 -970 0 1 {name=l430 lab=PBT}
C {devices/lab_pin.sym} 3880 -1000 0 1 {name=l431 lab=VDD}
T {Threshold master, 2 units of 2/20 at 0.125 uA, fed by
MNM1 and shared with the detector and threshold outputs alone.
Its units and MNM1 run near strong inversion with 40 um2 of gate
each, because ITH x RTH sets the trip: 1.1% sigma of ITH
over 30 seeds, against 6.3% with the small units. It is kept
off PB, since its 2 pF of gate would slow the array's bias.} 3320 -1200 0 0 0.2 0.2 {}
