v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Negative-gm array} -560 -700 0 0 0.6 0.6 {}
T {Six binary segments of unit tails, about 2.0 uA a unit at tt. Each segment has its own NMOS pair,
tail and gate switch.
The PMOS pair has no tail and is drawn as one device, because its segments are in parallel.} -560 -640 0 0 0.3 0.3 {}
C {devices/iopin.sym} -560 -420 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -560 -390 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -560 -360 0 0 {name=p3 lab=COILP}
C {devices/iopin.sym} -560 -330 0 0 {name=p4 lab=COILN}
C {devices/ipin.sym} -560 -300 0 0 {name=p5 lab=NBIAS_ARRAY}
C {devices/ipin.sym} -560 -270 0 0 {name=p6 lab=CODE0}
C {devices/ipin.sym} -560 -240 0 0 {name=p7 lab=CODE1}
C {devices/ipin.sym} -560 -210 0 0 {name=p8 lab=CODE2}
C {devices/ipin.sym} -560 -180 0 0 {name=p9 lab=CODE3}
C {devices/ipin.sym} -560 -150 0 0 {name=p10 lab=CODE4}
C {devices/ipin.sym} -560 -120 0 0 {name=p11 lab=CODE5}
C {sky130_fd_pr/pfet_01v8.sym} -400 -560 0 0 {name=MPA
W=378
L=0.15
nf=15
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
C {devices/lab_pin.sym} -380 -590 0 1 {name=lpaa lab=VDD}
C {devices/lab_pin.sym} -420 -560 0 0 {name=lpab lab=COILN}
C {devices/lab_pin.sym} -380 -530 0 1 {name=lpac lab=COILP}
C {devices/lab_pin.sym} -380 -560 0 1 {name=lpad lab=VDD}
T {15 fingers of 25.2/0.15, the fewest that keep every point of the diffusion within 15 um of a well tap.
Minimum L holds VSG near 0.84 V at 55 uA, ss, -40 C.} -360 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -440 0 0 {name=MPB
W=378
L=0.15
nf=15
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
C {devices/lab_pin.sym} -380 -470 0 1 {name=lpba lab=VDD}
C {devices/lab_pin.sym} -420 -440 0 0 {name=lpbb lab=COILP}
C {devices/lab_pin.sym} -380 -410 0 1 {name=lpbc lab=COILN}
C {devices/lab_pin.sym} -380 -440 0 1 {name=lpbd lab=VDD}
T {Matches MPA.} -360 -420 0 0 0.2 0.2 {}
T {Segment 0, 1 unit} 0 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -560 0 0 {name=MNA0
W=12
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -590 0 1 {name=lna0a lab=COILP}
C {devices/lab_pin.sym} -20 -560 0 0 {name=lna0b lab=COILN}
C {devices/lab_pin.sym} 20 -530 0 1 {name=lna0c lab=TAIL0}
C {devices/lab_pin.sym} 20 -560 0 1 {name=lna0d lab=VSS}
T {1 x 12/0.15 lvt, one finger of the pair's 12 um pitch: twice the unit's share of W, which
moves nothing in weak inversion. VGS stays near 0.53 V at ss, -40 C, full code.} 40 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -420 0 0 {name=MNB0
W=12
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -450 0 1 {name=lnb0a lab=COILN}
C {devices/lab_pin.sym} 180 -420 0 0 {name=lnb0b lab=COILP}
C {devices/lab_pin.sym} 220 -390 0 1 {name=lnb0c lab=TAIL0}
C {devices/lab_pin.sym} 220 -420 0 1 {name=lnb0d lab=VSS}
T {Matches MNA0.} 240 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=MT0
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
C {devices/lab_pin.sym} 20 -310 0 1 {name=lt0a lab=TAIL0}
C {devices/lab_pin.sym} -20 -280 0 0 {name=lt0b lab=GATE0}
C {devices/lab_pin.sym} 20 -250 0 1 {name=lt0c lab=VSS}
C {devices/lab_pin.sym} 20 -280 0 1 {name=lt0d lab=VSS}
T {1 x 2/2 tail. About 2.0 uA a unit at tt, near weak inversion, so it holds at VDS of 0.15 V.} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -140 0 0 {name=MS0
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -170 0 1 {name=ls0a lab=NBIAS_ARRAY}
C {devices/lab_pin.sym} -20 -140 0 0 {name=ls0b lab=CODE0}
C {devices/lab_pin.sym} 20 -110 0 1 {name=ls0c lab=GATE0}
C {devices/lab_pin.sym} 20 -140 0 1 {name=ls0d lab=VSS}
T {lvt 2/0.5, about 0.2 V over its threshold at ss, 1.62 V, -40 C with the gate's
0.74 V of body bias, so it holds the tail gate to NBIAS_ARRAY in every mismatch sample.} 40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -140 0 0 {name=MD0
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
C {devices/lab_pin.sym} 220 -170 0 1 {name=ld0a lab=GATE0}
C {devices/lab_pin.sym} 180 -140 0 0 {name=ld0b lab=CODEB0}
C {devices/lab_pin.sym} 220 -110 0 1 {name=ld0c lab=VSS}
C {devices/lab_pin.sym} 220 -140 0 1 {name=ld0d lab=VSS}
T {Minimum size. Holds the tail off.} 240 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIP0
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=lip0a lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=lip0b lab=CODE0}
C {devices/lab_pin.sym} 20 30 0 1 {name=lip0c lab=CODEB0}
C {devices/lab_pin.sym} 20 0 0 1 {name=lip0d lab=VDD}
T {Minimum inverter for CODEB0.} 40 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MIN0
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=lin0a lab=CODEB0}
C {devices/lab_pin.sym} 180 0 0 0 {name=lin0b lab=CODE0}
C {devices/lab_pin.sym} 220 30 0 1 {name=lin0c lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=lin0d lab=VSS}
T {Segment 1, 2 units} 400 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -560 0 0 {name=MNA1
W=12
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -590 0 1 {name=lna1a lab=COILP}
C {devices/lab_pin.sym} 380 -560 0 0 {name=lna1b lab=COILN}
C {devices/lab_pin.sym} 420 -530 0 1 {name=lna1c lab=TAIL1}
C {devices/lab_pin.sym} 420 -560 0 1 {name=lna1d lab=VSS}
T {1 x 12/0.15 lvt, 6 um of W a unit in fingers of 12 um, so the extracted array holds half
the devices. VGS stays near 0.53 V at ss, -40 C, full code.} 440 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -420 0 0 {name=MNB1
W=12
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -450 0 1 {name=lnb1a lab=COILN}
C {devices/lab_pin.sym} 580 -420 0 0 {name=lnb1b lab=COILP}
C {devices/lab_pin.sym} 620 -390 0 1 {name=lnb1c lab=TAIL1}
C {devices/lab_pin.sym} 620 -420 0 1 {name=lnb1d lab=VSS}
T {Matches MNA1.} 640 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -280 0 0 {name=MT1
W=4
L=2
nf=2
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
C {devices/lab_pin.sym} 420 -310 0 1 {name=lt1a lab=TAIL1}
C {devices/lab_pin.sym} 380 -280 0 0 {name=lt1b lab=GATE1}
C {devices/lab_pin.sym} 420 -250 0 1 {name=lt1c lab=VSS}
C {devices/lab_pin.sym} 420 -280 0 1 {name=lt1d lab=VSS}
T {2 x 2/2 tail. About 2.0 uA a unit at tt, near weak inversion, so it holds at VDS of 0.15 V.} 440 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -140 0 0 {name=MS1
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -170 0 1 {name=ls1a lab=NBIAS_ARRAY}
C {devices/lab_pin.sym} 380 -140 0 0 {name=ls1b lab=CODE1}
C {devices/lab_pin.sym} 420 -110 0 1 {name=ls1c lab=GATE1}
C {devices/lab_pin.sym} 420 -140 0 1 {name=ls1d lab=VSS}
T {lvt 2/0.5, about 0.2 V over its threshold at ss, 1.62 V, -40 C with the gate's
0.74 V of body bias, so it holds the tail gate to NBIAS_ARRAY in every mismatch sample.} 440 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -140 0 0 {name=MD1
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
C {devices/lab_pin.sym} 620 -170 0 1 {name=ld1a lab=GATE1}
C {devices/lab_pin.sym} 580 -140 0 0 {name=ld1b lab=CODEB1}
C {devices/lab_pin.sym} 620 -110 0 1 {name=ld1c lab=VSS}
C {devices/lab_pin.sym} 620 -140 0 1 {name=ld1d lab=VSS}
T {Minimum size. Holds the tail off.} 640 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MIP1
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
C {devices/lab_pin.sym} 420 -30 0 1 {name=lip1a lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=lip1b lab=CODE1}
C {devices/lab_pin.sym} 420 30 0 1 {name=lip1c lab=CODEB1}
C {devices/lab_pin.sym} 420 0 0 1 {name=lip1d lab=VDD}
T {Minimum inverter for CODEB1.} 440 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MIN1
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=lin1a lab=CODEB1}
C {devices/lab_pin.sym} 580 0 0 0 {name=lin1b lab=CODE1}
C {devices/lab_pin.sym} 620 30 0 1 {name=lin1c lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=lin1d lab=VSS}
T {Segment 2, 4 units} 800 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -560 0 0 {name=MNA2
W=24
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -590 0 1 {name=lna2a lab=COILP}
C {devices/lab_pin.sym} 780 -560 0 0 {name=lna2b lab=COILN}
C {devices/lab_pin.sym} 820 -530 0 1 {name=lna2c lab=TAIL2}
C {devices/lab_pin.sym} 820 -560 0 1 {name=lna2d lab=VSS}
T {2 x 12/0.15 lvt, 6 um of W a unit in fingers of 12 um, so the extracted array holds half
the devices. VGS stays near 0.53 V at ss, -40 C, full code.} 840 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -420 0 0 {name=MNB2
W=24
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=lnb2a lab=COILN}
C {devices/lab_pin.sym} 980 -420 0 0 {name=lnb2b lab=COILP}
C {devices/lab_pin.sym} 1020 -390 0 1 {name=lnb2c lab=TAIL2}
C {devices/lab_pin.sym} 1020 -420 0 1 {name=lnb2d lab=VSS}
T {Matches MNA2.} 1040 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -280 0 0 {name=MT2
W=8
L=2
nf=4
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
C {devices/lab_pin.sym} 820 -310 0 1 {name=lt2a lab=TAIL2}
C {devices/lab_pin.sym} 780 -280 0 0 {name=lt2b lab=GATE2}
C {devices/lab_pin.sym} 820 -250 0 1 {name=lt2c lab=VSS}
C {devices/lab_pin.sym} 820 -280 0 1 {name=lt2d lab=VSS}
T {4 x 2/2 tail. About 2.0 uA a unit at tt, near weak inversion, so it holds at VDS of 0.15 V.} 840 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -140 0 0 {name=MS2
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -170 0 1 {name=ls2a lab=NBIAS_ARRAY}
C {devices/lab_pin.sym} 780 -140 0 0 {name=ls2b lab=CODE2}
C {devices/lab_pin.sym} 820 -110 0 1 {name=ls2c lab=GATE2}
C {devices/lab_pin.sym} 820 -140 0 1 {name=ls2d lab=VSS}
T {lvt 2/0.5, about 0.2 V over its threshold at ss, 1.62 V, -40 C with the gate's
0.74 V of body bias, so it holds the tail gate to NBIAS_ARRAY in every mismatch sample.} 840 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -140 0 0 {name=MD2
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
C {devices/lab_pin.sym} 1020 -170 0 1 {name=ld2a lab=GATE2}
C {devices/lab_pin.sym} 980 -140 0 0 {name=ld2b lab=CODEB2}
C {devices/lab_pin.sym} 1020 -110 0 1 {name=ld2c lab=VSS}
C {devices/lab_pin.sym} 1020 -140 0 1 {name=ld2d lab=VSS}
T {Minimum size. Holds the tail off.} 1040 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MIP2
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
C {devices/lab_pin.sym} 820 -30 0 1 {name=lip2a lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=lip2b lab=CODE2}
C {devices/lab_pin.sym} 820 30 0 1 {name=lip2c lab=CODEB2}
C {devices/lab_pin.sym} 820 0 0 1 {name=lip2d lab=VDD}
T {Minimum inverter for CODEB2.} 840 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MIN2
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
C {devices/lab_pin.sym} 1020 -30 0 1 {name=lin2a lab=CODEB2}
C {devices/lab_pin.sym} 980 0 0 0 {name=lin2b lab=CODE2}
C {devices/lab_pin.sym} 1020 30 0 1 {name=lin2c lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 1 {name=lin2d lab=VSS}
T {Segment 3, 8 units} 1200 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -560 0 0 {name=MNA3
W=48
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -590 0 1 {name=lna3a lab=COILP}
C {devices/lab_pin.sym} 1180 -560 0 0 {name=lna3b lab=COILN}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=lna3c lab=TAIL3}
C {devices/lab_pin.sym} 1220 -560 0 1 {name=lna3d lab=VSS}
T {4 x 12/0.15 lvt, 6 um of W a unit in fingers of 12 um, so the extracted array holds half
the devices. VGS stays near 0.53 V at ss, -40 C, full code.} 1240 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -420 0 0 {name=MNB3
W=48
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -450 0 1 {name=lnb3a lab=COILN}
C {devices/lab_pin.sym} 1380 -420 0 0 {name=lnb3b lab=COILP}
C {devices/lab_pin.sym} 1420 -390 0 1 {name=lnb3c lab=TAIL3}
C {devices/lab_pin.sym} 1420 -420 0 1 {name=lnb3d lab=VSS}
T {Matches MNA3.} 1440 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -280 0 0 {name=MT3
W=16
L=2
nf=8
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
C {devices/lab_pin.sym} 1220 -310 0 1 {name=lt3a lab=TAIL3}
C {devices/lab_pin.sym} 1180 -280 0 0 {name=lt3b lab=GATE3}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=lt3c lab=VSS}
C {devices/lab_pin.sym} 1220 -280 0 1 {name=lt3d lab=VSS}
T {8 x 2/2 tail. About 2.0 uA a unit at tt, near weak inversion, so it holds at VDS of 0.15 V.} 1240 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -140 0 0 {name=MS3
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=ls3a lab=NBIAS_ARRAY}
C {devices/lab_pin.sym} 1180 -140 0 0 {name=ls3b lab=CODE3}
C {devices/lab_pin.sym} 1220 -110 0 1 {name=ls3c lab=GATE3}
C {devices/lab_pin.sym} 1220 -140 0 1 {name=ls3d lab=VSS}
T {lvt 2/0.5, about 0.2 V over its threshold at ss, 1.62 V, -40 C with the gate's
0.74 V of body bias, so it holds the tail gate to NBIAS_ARRAY in every mismatch sample.} 1240 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -140 0 0 {name=MD3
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
C {devices/lab_pin.sym} 1420 -170 0 1 {name=ld3a lab=GATE3}
C {devices/lab_pin.sym} 1380 -140 0 0 {name=ld3b lab=CODEB3}
C {devices/lab_pin.sym} 1420 -110 0 1 {name=ld3c lab=VSS}
C {devices/lab_pin.sym} 1420 -140 0 1 {name=ld3d lab=VSS}
T {Minimum size. Holds the tail off.} 1440 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MIP3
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
C {devices/lab_pin.sym} 1220 -30 0 1 {name=lip3a lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=lip3b lab=CODE3}
C {devices/lab_pin.sym} 1220 30 0 1 {name=lip3c lab=CODEB3}
C {devices/lab_pin.sym} 1220 0 0 1 {name=lip3d lab=VDD}
T {Minimum inverter for CODEB3.} 1240 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MIN3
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
C {devices/lab_pin.sym} 1420 -30 0 1 {name=lin3a lab=CODEB3}
C {devices/lab_pin.sym} 1380 0 0 0 {name=lin3b lab=CODE3}
C {devices/lab_pin.sym} 1420 30 0 1 {name=lin3c lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 1 {name=lin3d lab=VSS}
T {Segment 4, 16 units} 1600 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -560 0 0 {name=MNA4
W=96
L=0.15
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -590 0 1 {name=lna4a lab=COILP}
C {devices/lab_pin.sym} 1580 -560 0 0 {name=lna4b lab=COILN}
C {devices/lab_pin.sym} 1620 -530 0 1 {name=lna4c lab=TAIL4}
C {devices/lab_pin.sym} 1620 -560 0 1 {name=lna4d lab=VSS}
T {8 x 12/0.15 lvt, 6 um of W a unit in fingers of 12 um, so the extracted array holds half
the devices. VGS stays near 0.53 V at ss, -40 C, full code.} 1640 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -420 0 0 {name=MNB4
W=96
L=0.15
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -450 0 1 {name=lnb4a lab=COILN}
C {devices/lab_pin.sym} 1780 -420 0 0 {name=lnb4b lab=COILP}
C {devices/lab_pin.sym} 1820 -390 0 1 {name=lnb4c lab=TAIL4}
C {devices/lab_pin.sym} 1820 -420 0 1 {name=lnb4d lab=VSS}
T {Matches MNA4.} 1840 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -280 0 0 {name=MT4
W=32
L=2
nf=16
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
C {devices/lab_pin.sym} 1620 -310 0 1 {name=lt4a lab=TAIL4}
C {devices/lab_pin.sym} 1580 -280 0 0 {name=lt4b lab=GATE4}
C {devices/lab_pin.sym} 1620 -250 0 1 {name=lt4c lab=VSS}
C {devices/lab_pin.sym} 1620 -280 0 1 {name=lt4d lab=VSS}
T {16 x 2/2 tail. About 2.0 uA a unit at tt, near weak inversion, so it holds at VDS of 0.15 V.} 1640 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -140 0 0 {name=MS4
W=4
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=ls4a lab=NBIAS_ARRAY}
C {devices/lab_pin.sym} 1580 -140 0 0 {name=ls4b lab=CODE4}
C {devices/lab_pin.sym} 1620 -110 0 1 {name=ls4c lab=GATE4}
C {devices/lab_pin.sym} 1620 -140 0 1 {name=ls4d lab=VSS}
T {2 x lvt 2/0.5. From segment 3 up the switch grows with the tail gates that it holds,
so the tails' ripple on each gate stays that of segment 3.} 1640 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -140 0 0 {name=MD4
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
C {devices/lab_pin.sym} 1820 -170 0 1 {name=ld4a lab=GATE4}
C {devices/lab_pin.sym} 1780 -140 0 0 {name=ld4b lab=CODEB4}
C {devices/lab_pin.sym} 1820 -110 0 1 {name=ld4c lab=VSS}
C {devices/lab_pin.sym} 1820 -140 0 1 {name=ld4d lab=VSS}
T {Minimum size. Holds the tail off.} 1840 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MIP4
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
C {devices/lab_pin.sym} 1620 -30 0 1 {name=lip4a lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=lip4b lab=CODE4}
C {devices/lab_pin.sym} 1620 30 0 1 {name=lip4c lab=CODEB4}
C {devices/lab_pin.sym} 1620 0 0 1 {name=lip4d lab=VDD}
T {Minimum inverter for CODEB4.} 1640 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MIN4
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
C {devices/lab_pin.sym} 1820 -30 0 1 {name=lin4a lab=CODEB4}
C {devices/lab_pin.sym} 1780 0 0 0 {name=lin4b lab=CODE4}
C {devices/lab_pin.sym} 1820 30 0 1 {name=lin4c lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 1 {name=lin4d lab=VSS}
T {Segment 5, 32 units} 2000 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -560 0 0 {name=MNA5
W=192
L=0.15
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -590 0 1 {name=lna5a lab=COILP}
C {devices/lab_pin.sym} 1980 -560 0 0 {name=lna5b lab=COILN}
C {devices/lab_pin.sym} 2020 -530 0 1 {name=lna5c lab=TAIL5}
C {devices/lab_pin.sym} 2020 -560 0 1 {name=lna5d lab=VSS}
T {16 x 12/0.15 lvt, 6 um of W a unit in fingers of 12 um, so the extracted array holds half
the devices. VGS stays near 0.53 V at ss, -40 C, full code.} 2040 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -420 0 0 {name=MNB5
W=192
L=0.15
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -450 0 1 {name=lnb5a lab=COILN}
C {devices/lab_pin.sym} 2180 -420 0 0 {name=lnb5b lab=COILP}
C {devices/lab_pin.sym} 2220 -390 0 1 {name=lnb5c lab=TAIL5}
C {devices/lab_pin.sym} 2220 -420 0 1 {name=lnb5d lab=VSS}
T {Matches MNA5.} 2240 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -280 0 0 {name=MT5
W=64
L=2
nf=32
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
C {devices/lab_pin.sym} 2020 -310 0 1 {name=lt5a lab=TAIL5}
C {devices/lab_pin.sym} 1980 -280 0 0 {name=lt5b lab=GATE5}
C {devices/lab_pin.sym} 2020 -250 0 1 {name=lt5c lab=VSS}
C {devices/lab_pin.sym} 2020 -280 0 1 {name=lt5d lab=VSS}
T {32 x 2/2 tail. About 2.0 uA a unit at tt, near weak inversion, so it holds at VDS of 0.15 V.} 2040 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -140 0 0 {name=MS5
W=8
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=ls5a lab=NBIAS_ARRAY}
C {devices/lab_pin.sym} 1980 -140 0 0 {name=ls5b lab=CODE5}
C {devices/lab_pin.sym} 2020 -110 0 1 {name=ls5c lab=GATE5}
C {devices/lab_pin.sym} 2020 -140 0 1 {name=ls5d lab=VSS}
T {4 x lvt 2/0.5, scaled as MS4.} 2040 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -140 0 0 {name=MD5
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
C {devices/lab_pin.sym} 2220 -170 0 1 {name=ld5a lab=GATE5}
C {devices/lab_pin.sym} 2180 -140 0 0 {name=ld5b lab=CODEB5}
C {devices/lab_pin.sym} 2220 -110 0 1 {name=ld5c lab=VSS}
C {devices/lab_pin.sym} 2220 -140 0 1 {name=ld5d lab=VSS}
T {Minimum size. Holds the tail off.} 2240 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MIP5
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
C {devices/lab_pin.sym} 2020 -30 0 1 {name=lip5a lab=VDD}
C {devices/lab_pin.sym} 1980 0 0 0 {name=lip5b lab=CODE5}
C {devices/lab_pin.sym} 2020 30 0 1 {name=lip5c lab=CODEB5}
C {devices/lab_pin.sym} 2020 0 0 1 {name=lip5d lab=VDD}
T {Minimum inverter for CODEB5.} 2040 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MIN5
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
C {devices/lab_pin.sym} 2220 -30 0 1 {name=lin5a lab=CODEB5}
C {devices/lab_pin.sym} 2180 0 0 0 {name=lin5b lab=CODE5}
C {devices/lab_pin.sym} 2220 30 0 1 {name=lin5c lab=VSS}
C {devices/lab_pin.sym} 2220 0 0 1 {name=lin5d lab=VSS}
