v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock squarer} -560 -1000 0 0 0.6 0.6 {}
T {The pair follows the tank's common mode from 0.87 to 1.70 V. Its output is AC coupled into an
inverter that RF biases at its own threshold, and a replica of that inverter and a small
inverter square the result.} -560 -940 0 0 0.3 0.3 {}
C {devices/iopin.sym} -560 -720 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -560 -690 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -560 -675 0 0 {name=p7 lab=EN}
C {devices/ipin.sym} -560 -660 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -560 -630 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -560 -600 0 0 {name=p5 lab=IBIAS}
C {devices/opin.sym} -560 -570 0 0 {name=p6 lab=OUT}
T {Input pair} -300 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -200 0 0 {name=MB
W=1
L=4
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
C {devices/lab_pin.sym} -280 -230 0 1 {name=lmba lab=IBIAS}
C {devices/lab_pin.sym} -320 -200 0 0 {name=lmbb lab=IBIAS}
C {devices/lab_pin.sym} -280 -170 0 1 {name=lmbc lab=VSS}
C {devices/lab_pin.sym} -280 -200 0 1 {name=lmbd lab=VSS}
T {0.25 uA from the bias tree. Unit for MT and the footers.} -260 -180 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MT
W=4
L=4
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
C {devices/lab_pin.sym} 20 -230 0 1 {name=lmta lab=TAIL}
C {devices/lab_pin.sym} -20 -200 0 0 {name=lmtb lab=IBIAS}
C {devices/lab_pin.sym} 20 -170 0 1 {name=lmtc lab=VSS}
C {devices/lab_pin.sym} 20 -200 0 1 {name=lmtd lab=VSS}
T {4 units, 1 uA tail.} 40 -180 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} -300 -500 0 0 {name=MNA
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -530 0 1 {name=lmnaa lab=X1}
C {devices/lab_pin.sym} -320 -500 0 0 {name=lmnab lab=INP}
C {devices/lab_pin.sym} -280 -470 0 1 {name=lmnac lab=TAIL}
C {devices/lab_pin.sym} -280 -500 0 1 {name=lmnad lab=VSS}
T {Standard VT and body effect keep 0.2 V across MT at the ss common
mode and across the pair at the ff common mode.} -260 -480 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=MNB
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -530 0 1 {name=lmnba lab=X2}
C {devices/lab_pin.sym} -20 -500 0 0 {name=lmnbb lab=INN}
C {devices/lab_pin.sym} 20 -470 0 1 {name=lmnbc lab=TAIL}
C {devices/lab_pin.sym} 20 -500 0 1 {name=lmnbd lab=VSS}
T {Matches MNA.} 40 -480 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -300 -700 0 0 {name=MPA
W=4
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
C {devices/lab_pin.sym} -280 -730 0 1 {name=lmpaa lab=VDD}
C {devices/lab_pin.sym} -320 -700 0 0 {name=lmpab lab=X1}
C {devices/lab_pin.sym} -280 -670 0 1 {name=lmpac lab=X1}
C {devices/lab_pin.sym} -280 -700 0 1 {name=lmpad lab=VDD}
T {Wide for a low VSG, so X1 stays above the\npair's source at the ff common mode.} -260 -680 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MPB
W=4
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
C {devices/lab_pin.sym} 20 -730 0 1 {name=lmpba lab=VDD}
C {devices/lab_pin.sym} -20 -700 0 0 {name=lmpbb lab=X1}
C {devices/lab_pin.sym} 20 -670 0 1 {name=lmpbc lab=X2}
C {devices/lab_pin.sym} 20 -700 0 1 {name=lmpbd lab=VDD}
T {Matches MPA.} 40 -680 0 0 0.2 0.2 {}

T {Self-biased inverter} 400 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -600 0 0 {name=CC model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
N 400 -630 400 -660 {lab=X2}
C {devices/lab_pin.sym} 400 -660 0 1 {name=lcca sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 400 -570 0 1 {name=lccb sig_type=std_logic lab=N}
T {2 pF. Couples X2 into N and
blocks the pair's level and offset.} 440 -580 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -300 0 0 {name=CN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 400 -330 400 -360 {lab=N}
C {devices/lab_pin.sym} 400 -360 0 1 {name=lcna sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 400 -270 0 1 {name=lcnb sig_type=std_logic lab=VSS}
T {1 pF. Holds the loop crossover
near 2.7 MHz at ff, 67 deg.} 440 -280 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 700 -600 0 0 {name=RF
W=0.35
L=600
model=res_high_po
spiceprefix=X
mult=1}
N 700 -630 700 -660 {lab=Y}
C {devices/lab_pin.sym} 700 -660 0 1 {name=lrfa sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 700 -570 0 1 {name=lrfb sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 680 -600 0 0 {name=lrfc sig_type=std_logic lab=VSS}
T {0.6 MOhm. Biases N at the
threshold, and with CN sets the
loop crossover.} 740 -580 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1000 -700 0 0 {name=MPI
W=0.84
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
C {devices/lab_pin.sym} 1020 -730 0 1 {name=lmpia lab=VDD}
C {devices/lab_pin.sym} 980 -700 0 0 {name=lmpib lab=N}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=lmpic lab=Y}
C {devices/lab_pin.sym} 1020 -700 0 1 {name=lmpid lab=VDD}
T {Long and narrow for a low crossover current.} 1040 -680 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -500 0 0 {name=MNI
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=lmnia lab=Y}
C {devices/lab_pin.sym} 980 -500 0 0 {name=lmnib lab=N}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=lmnic lab=SN}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=lmnid lab=VSS}
T {lvt so the inverter still has gain at ss, -40 C, 1.62 V.} 1040 -480 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=MNS
W=16
L=4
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
C {devices/lab_pin.sym} 1020 -330 0 1 {name=lmnsa lab=SN}
C {devices/lab_pin.sym} 980 -300 0 0 {name=lmnsb lab=IBIAS}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=lmnsc lab=VSS}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=lmnsd lab=VSS}
T {16 units, 4 uA. Caps the crossover current at ff
and turns the inverter off with the bias.} 1040 -280 0 0 0.2 0.2 {}

T {Buffer} 1500 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -700 0 0 {name=MBP
W=0.84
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
C {devices/lab_pin.sym} 1520 -730 0 1 {name=lmbpa lab=VDD}
C {devices/lab_pin.sym} 1480 -700 0 0 {name=lmbpb lab=Y}
C {devices/lab_pin.sym} 1520 -670 0 1 {name=lmbpc lab=Z}
C {devices/lab_pin.sym} 1520 -700 0 1 {name=lmbpd lab=VDD}
T {Replica of MPI, MNI and MNS, so its} 1540 -680 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -500 0 0 {name=MBN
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -530 0 1 {name=lmbna lab=Z}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=lmbnb lab=Y}
C {devices/lab_pin.sym} 1520 -470 0 1 {name=lmbnc lab=SZ}
C {devices/lab_pin.sym} 1520 -500 0 1 {name=lmbnd lab=VSS}
T {threshold sits at the bias of Y.} 1540 -480 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=MBS
W=16
L=4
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
C {devices/lab_pin.sym} 1520 -330 0 1 {name=lmbsa lab=SZ}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=lmbsb lab=IBIAS}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=lmbsc lab=VSS}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=lmbsd lab=VSS}
T {Matches MNS.} 1540 -280 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1900 -700 0 0 {name=MOP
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
C {devices/lab_pin.sym} 1920 -730 0 1 {name=lmopa lab=VDD}
C {devices/lab_pin.sym} 1880 -700 0 0 {name=lmopb lab=Z}
C {devices/lab_pin.sym} 1920 -670 0 1 {name=lmopc lab=OUT}
C {devices/lab_pin.sym} 1920 -700 0 1 {name=lmopd lab=VDD}
T {Minimum inverter for one flip-flop clock pin.} 1940 -680 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1900 -500 0 0 {name=MON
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
C {devices/lab_pin.sym} 1920 -530 0 1 {name=lmona lab=OUT}
C {devices/lab_pin.sym} 1880 -500 0 0 {name=lmonb lab=Z}
C {devices/lab_pin.sym} 1920 -470 0 1 {name=lmonc lab=VSS}
C {devices/lab_pin.sym} 1920 -500 0 1 {name=lmond lab=VSS}
T {Matches MOP.} 1940 -480 0 0 0.2 0.2 {}
T {Disable} 2300 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -700 0 0 {name=MEX1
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
C {devices/lab_pin.sym} 2320 -730 0 1 {name=lmex1a lab=VDD}
C {devices/lab_pin.sym} 2280 -700 0 0 {name=lmex1b lab=EN}
C {devices/lab_pin.sym} 2320 -670 0 1 {name=lmex1c lab=X1}
C {devices/lab_pin.sym} 2320 -700 0 1 {name=lmex1d lab=VDD}
T {EN low pulls the nodes that the cut bias} 2340 -680 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2600 -700 0 0 {name=MEX2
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
C {devices/lab_pin.sym} 2620 -730 0 1 {name=lmex2a lab=VDD}
C {devices/lab_pin.sym} 2580 -700 0 0 {name=lmex2b lab=EN}
C {devices/lab_pin.sym} 2620 -670 0 1 {name=lmex2c lab=X2}
C {devices/lab_pin.sym} 2620 -700 0 1 {name=lmex2d lab=VDD}
T {leaves floating to VDD, where every} 2640 -680 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2300 -450 0 0 {name=MEY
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
C {devices/lab_pin.sym} 2320 -480 0 1 {name=lmeya lab=VDD}
C {devices/lab_pin.sym} 2280 -450 0 0 {name=lmeyb lab=EN}
C {devices/lab_pin.sym} 2320 -420 0 1 {name=lmeyc lab=Y}
C {devices/lab_pin.sym} 2320 -450 0 1 {name=lmeyd lab=VDD}
T {device they drive is off. RF then} 2340 -430 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2600 -450 0 0 {name=MEZ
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
C {devices/lab_pin.sym} 2620 -480 0 1 {name=lmeza lab=VDD}
C {devices/lab_pin.sym} 2580 -450 0 0 {name=lmezb lab=EN}
C {devices/lab_pin.sym} 2620 -420 0 1 {name=lmezc lab=Z}
C {devices/lab_pin.sym} 2620 -450 0 1 {name=lmezd lab=VDD}
T {takes N to VDD and OUT sits low.} 2640 -430 0 0 0.2 0.2 {}
