* bias tree output currents

* feed the supplies, the reference and EN
vdd vdd 0 {vdd}
vtree tree 0 {vdd}
iref vdd iref 2u
ven en 0 {vdd}

* run the tree on its own supply to read its current
xbias tree 0 iref en nbias idet icmp ith isq bias_tree

* load NBIAS_ARRAY with one tail unit and the other 62 of full code
vtail tail 0 0.17
XMT tail nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vrest rest 0 0.17
XMTR rest nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=124 nf=62 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* load IDET with the detector's bleed diode and its mirrors
vdet idet idetd 0
vbleed bleed 0 0.3
XMB idetd idetd 0 0 sky130_fd_pr__nfet_01v8 L=20 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
XMBD bleed idetd 0 0 sky130_fd_pr__nfet_01v8 L=20 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
XMBR bleed idetd 0 0 sky130_fd_pr__nfet_01v8 L=20 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0

* load ITH with the comparator's threshold resistor into REF
vth ith ithd 0
vref ref 0 0.3
XRTH ref ithd 0 sky130_fd_pr__res_high_po W=0.35 L=286 mult=1

* load ISQ with the squarer's tail diode and its mirrors
vsq isq isqd 0
vsqtail sqtail 0 0.5
XMSB isqd isqd 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMST sqtail isqd 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSN sqtail isqd 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSZ sqtail isqd 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* load ICMP with the comparator's bias diode and its mirrors
vcmp icmpd icmp 0
vcmptail cmptail 0 0.9
XMPB icmpd icmpd vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XMPT cmptail icmpd vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XMPO cmptail icmpd vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

.control
set num_threads=1

* read the branch currents
echo "tree_currents: operating point"
op
let tail_ua = -1e6 * i(vtail)
let idet_ua = 1e6 * i(vdet)
let ith_ua = 1e6 * i(vth)
let isq_ua = 1e6 * i(vsq)
let icmp_ua = 1e6 * i(vcmp)
let supply_ua = -1e6 * i(vtree)
print ith_ua idet_ua icmp_ua isq_ua tail_ua supply_ua
.endc
.end
