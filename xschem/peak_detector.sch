v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Peak detector} -560 -1000 0 0 0.6 0.6 {}
C {devices/iopin.sym} -560 -900 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -560 -870 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -560 -855 0 0 {name=p10 lab=EN}
C {devices/ipin.sym} -560 -840 0 0 {name=p3 lab=COILP}
C {devices/ipin.sym} -560 -810 0 0 {name=p4 lab=COILN}
C {devices/ipin.sym} -560 -780 0 0 {name=p5 lab=IBIAS}
C {devices/opin.sym} -560 -750 0 0 {name=p6 lab=DET}
C {devices/opin.sym} -560 -720 0 0 {name=p7 lab=REF}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -700 0 0 {name=MFP
W=8
L=20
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
C {devices/lab_pin.sym} -180 -730 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -220 -700 0 0 {name=l2 sig_type=std_logic lab=COILP}
C {devices/lab_pin.sym} -180 -670 0 1 {name=l3 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} -180 -700 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {160 um2 for 0.43 mV VT mismatch, so that
the trip's sigma holds its budget. Low W/L
drops DET, which keeps it inside the
comparator input range.} -260 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -700 0 0 {name=MFN
W=8
L=20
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
C {devices/lab_pin.sym} 220 -730 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l6 sig_type=std_logic lab=COILN}
C {devices/lab_pin.sym} 220 -670 0 1 {name=l7 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 220 -700 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {Matches MFP.} 140 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -700 0 0 {name=MFR
W=8
L=20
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
C {devices/lab_pin.sym} 920 -730 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l10 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 920 -670 0 1 {name=l11 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 920 -700 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {Same size as MFP, so its VGS tracks
the DET followers.} 840 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -1000 0 0 {name=RDP
W=0.35
L=500
model=res_high_po
spiceprefix=X
mult=1}
N 600 -1030 600 -1060 {lab=COILP}
C {devices/lab_pin.sym} 600 -1060 0 1 {name=l13 sig_type=std_logic lab=COILP}
C {devices/lab_pin.sym} 600 -970 0 1 {name=l14 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {0.5 MOhm. Adds 0.75% loss at a Q of
12, and with the MFR gate it still
passes the 2 MHz common mode.} 540 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -1000 0 0 {name=RDN
W=0.35
L=500
model=res_high_po
spiceprefix=X
mult=1}
N 1000 -1030 1000 -1060 {lab=MID}
C {devices/lab_pin.sym} 1000 -1060 0 1 {name=l16 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 1000 -970 0 1 {name=l17 sig_type=std_logic lab=COILN}
C {devices/lab_pin.sym} 980 -1000 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {Matches RDP.} 940 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -420 0 0 {name=CHD model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
N 0 -450 0 -480 {lab=HOLD}
C {devices/lab_pin.sym} 0 -480 0 1 {name=l19 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 0 -390 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {2 pF. About 10 mV ripple at the trip,
and 33 mV/us fall with CF.} -60 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -420 0 0 {name=CHR model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
N 900 -450 900 -480 {lab=REF}
C {devices/lab_pin.sym} 900 -480 0 1 {name=l21 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 900 -390 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {Matches CHD, so REF droops like HOLD.} 840 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -420 0 0 {name=RF
W=0.35
L=1075
model=res_high_po
spiceprefix=X
mult=1}
N 300 -450 300 -480 {lab=HOLD}
C {devices/lab_pin.sym} 300 -480 0 1 {name=l23 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 300 -390 0 1 {name=l24 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 280 -420 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {1.07 MOhm. No DC current flows here,
so a high value keeps CF small.} 240 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -420 0 0 {name=CF model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
N 600 -450 600 -480 {lab=DET}
C {devices/lab_pin.sym} 600 -480 0 1 {name=l26 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 600 -390 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {1.5 pF. With RF and the comparator
gate about 1.8 us, which leaves 0.5 mV
ripple.} 540 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -120 0 0 {name=MB
W=4
L=10
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -150 0 1 {name=l28 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -220 -120 0 0 {name=l29 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -180 -90 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 -120 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {IBIAS diode, two units of 4/10.
Moderate inversion keeps the bleeds
working at 0.15 V.} -260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -120 0 0 {name=MBD
W=4
L=10
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l32 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 180 -120 0 0 {name=l33 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {Four units, 0.5 uA bleed. HOLD and DET
slew 0.14 V/us, so they settle within a
few us after the tank's common mode falls.} 140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -120 0 0 {name=MBR
W=4
L=10
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l36 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 580 -120 0 0 {name=l37 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {Six units, 0.75 uA. ITH takes 0.25
uA, so MFR runs at the MFP current.
Its error counts three times, hence
the large units.} 540 -60 0 0 0.2 0.2 {}
T {Bias kick} 1100 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=MPE1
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
C {devices/lab_pin.sym} 1120 -230 0 1 {name=lmpe1a lab=VDD}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=lmpe1b lab=EN}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=lmpe1c lab=ENB}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=lmpe1d lab=VDD}
T {Delays EN past the bias tree's} 1140 -180 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1100 -60 0 0 {name=MNE1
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
C {devices/lab_pin.sym} 1120 -90 0 1 {name=lmne1a lab=ENB}
C {devices/lab_pin.sym} 1080 -60 0 0 {name=lmne1b lab=EN}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=lmne1c lab=VSS}
C {devices/lab_pin.sym} 1120 -60 0 1 {name=lmne1d lab=VSS}
T {release of IBIAS.} 1140 -40 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MPE2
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
C {devices/lab_pin.sym} 1420 -230 0 1 {name=lmpe2a lab=VDD}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=lmpe2b lab=ENB}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=lmpe2c lab=END}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=lmpe2d lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 1400 -60 0 0 {name=MNE2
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
C {devices/lab_pin.sym} 1420 -90 0 1 {name=lmne2a lab=END}
C {devices/lab_pin.sym} 1380 -60 0 0 {name=lmne2b lab=ENB}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=lmne2c lab=VSS}
C {devices/lab_pin.sym} 1420 -60 0 1 {name=lmne2d lab=VSS}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -120 0 0 {name=CK model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
N 1700 -150 1700 -180 {lab=IBIAS}
C {devices/lab_pin.sym} 1700 -180 0 1 {name=lcka sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1700 -90 0 1 {name=lckb sig_type=std_logic lab=END}
T {3.2 pF. The rise of END lifts IBIAS to about the bleeds' VGS,
which 0.25 uA alone would take 10 us to charge. A step
above it relaxes through the diode in a few us.} 1740 -100 0 0 0.2 0.2 {}
