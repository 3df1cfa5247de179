* bias tree branch currents and enable timing

* feed the supplies, the reference and EN
vdd vdd 0 {vdd}
vtree tree 0 {vdd}
iref vdd iref 2u
ven en 0 dc {vdd} pulse(0 {vdd} 5u 10n 10n 40u 100u)

* run the tree on a supply of its own to read its current
xbias tree 0 iref en nbias idet icmp ith isq bias_tree

* load NBIAS_ARRAY with the 63 tails of full code, drains at the least tail VDS at ss
vtail tail 0 0.17
XMT tail nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vrest rest 0 0.17
XMTR rest nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=124 nf=62 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* load IDET with the detector's bleed diode and its two mirrors
vdet idet idetd 0
vbleed bleed 0 0.3
XMB idetd idetd 0 0 sky130_fd_pr__nfet_01v8 L=20 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
XMBD bleed idetd 0 0 sky130_fd_pr__nfet_01v8 L=20 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
XMBR bleed idetd 0 0 sky130_fd_pr__nfet_01v8 L=20 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0

* load ITH with the comparator's threshold resistor into REF
vth ith ithd 0
vref ref 0 0.3
XRTH ref ithd 0 sky130_fd_pr__res_high_po W=0.35 L=286 mult=1
XCTH ithd 0 sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1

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

* hold the pins of a second tree for the output resistance
vhold hold 0 {vdd}
irefh vdd irefh 2u
xhold hold 0 irefh vdd nbiash hdet hcmp hth hsq bias_tree
vhdet hdet 0 0.5
vhcmp hcmp 0 {vdd - 1.0}
vhth hth 0 {vdd - 0.75}
vhsq hsq 0 0.5

.control
set num_threads=1

* read the branch currents into the leaf loads
echo "bias_tree: operating point"
op
let nbias_v = v(nbias)
let tail_ua = -1e6 * i(vtail)
let idet_ua = 1e6 * i(vdet)
let ith_ua = 1e6 * i(vth)
let isq_ua = 1e6 * i(vsq)
let icmp_ua = 1e6 * i(vcmp)
let supply_ua = -1e6 * i(vtree)
print nbias_v tail_ua idet_ua ith_ua isq_ua icmp_ua supply_ua
let hdet0 = i(vhdet)
let hcmp0 = i(vhcmp)
let hth0 = i(vhth)
let hsq0 = i(vhsq)

* step every held pin by 0.3 V
echo "bias_tree: output resistance"
alter vhdet dc = 0.8
alter vhcmp dc = {vdd - 0.7}
alter vhth dc = {vdd - 0.45}
alter vhsq dc = 0.8
op
let idet_step_pct = 100 * (i(vhdet) / op1.hdet0 - 1)
let icmp_step_pct = 100 * (i(vhcmp) / op1.hcmp0 - 1)
let ith_step_pct = 100 * (i(vhth) / op1.hth0 - 1)
let isq_step_pct = 100 * (i(vhsq) / op1.hsq0 - 1)
print idet_step_pct icmp_step_pct ith_step_pct isq_step_pct

* raise EN at 5 us and drop it at 45 us
echo "bias_tree: enable transient"
tran 10n 66u
let tail_now = -i(vtail)
meas tran tail_on_s when tail_now = $&op1.tail_ua*0.9e-6 rise = 1
meas tran tail_settle_s when tail_now = $&op1.tail_ua*0.98e-6 rise = 1
meas tran nbias_peak_v max v(nbias) from = 5u to = 45u
let tail_on_us = 1e6 * tail_on_s - 5
let tail_settle_us = 1e6 * tail_settle_s - 5
let nbias_overshoot_mv = 1e3 * (nbias_peak_v - op1.nbias_v)
meas tran supply_off_a find i(vtree) at = 65u
meas tran iref_off_v find v(iref) at = 65u
let supply_off_na = -1e9 * supply_off_a
print tail_on_us tail_settle_us nbias_overshoot_mv supply_off_na iref_off_v
.endc
.end
