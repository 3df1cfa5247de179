* phetank analog core

* The leaves (gm_array, bias_tree, peak_detector, comparator, clock_squarer)
* come from their xschem netlists, and the sky130_fd_sc_hd cells from the kit.
.subckt phetank_core VDD VSS COILP COILN IREF EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 COMP CLKOUT

* bias
xbias VDD VSS IREF EN NBIAS_ARRAY IDET ICMP ITH ISQ bias_tree

* negative-gm array behind its code buffers
xcodebuf0 CODE0 VSS VSS VDD VDD CODE0_B sky130_fd_sc_hd__buf_1
xcodebuf1 CODE1 VSS VSS VDD VDD CODE1_B sky130_fd_sc_hd__buf_1
xcodebuf2 CODE2 VSS VSS VDD VDD CODE2_B sky130_fd_sc_hd__buf_1
xcodebuf3 CODE3 VSS VSS VDD VDD CODE3_B sky130_fd_sc_hd__buf_1
xcodebuf4 CODE4 VSS VSS VDD VDD CODE4_B sky130_fd_sc_hd__buf_1
xcodebuf5 CODE5 VSS VSS VDD VDD CODE5_B sky130_fd_sc_hd__buf_1
xarray VDD VSS COILP COILN NBIAS_ARRAY CODE0_B CODE1_B CODE2_B CODE3_B CODE4_B CODE5_B gm_array

* amplitude sense
xdet VDD VSS EN COILP COILN IDET DET REF peak_detector
xcmp VDD VSS EN DET REF ICMP ITH COMP_RAW comparator
xcompbuf COMP_RAW VSS VSS VDD VDD COMP sky130_fd_sc_hd__buf_1

* output clock
xsq VDD VSS EN COILP COILN ISQ CLKOUT clock_squarer

* estimated wire loads
* Pads to the array and the taps of detector and squarer run about 300 um.
cw_coilp COILP VSS 60f
cw_coiln COILN VSS 60f
cw_det DET VSS 10f
cw_ref REF VSS 10f
cw_nbias NBIAS_ARRAY VSS 40f
cw_comp COMP_RAW VSS 5f
cw_code0 CODE0_B VSS 20f
cw_code1 CODE1_B VSS 20f
cw_code2 CODE2_B VSS 20f
cw_code3 CODE3_B VSS 20f
cw_code4 CODE4_B VSS 20f
cw_code5 CODE5_B VSS 20f
.ends phetank_core
