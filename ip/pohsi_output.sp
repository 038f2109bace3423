* pohsi output stage
.subckt pohsi_output VDD VSS PB NB IU IL OUT

* upper phase mirror, sources x3_U into OUT
XPU1 upper_in upper_gate VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=10 as=3.48 ad=3.48 ps=24.58 pd=24.58  $ gain path, 120 um2 for matching
XPUC1 upper_gate cas_gate upper_in upper_in sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ cascode, wide for a low VSG
XPU2 upper_out upper_gate VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=10 as=3.48 ad=3.48 ps=24.58 pd=24.58  $ gain path, 120 um2 for matching
XPUC2 OUT cas_gate upper_out upper_out sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ cascode, as XPUC1

* lower phase mirror into the turnaround
XPL1 lower_in lower_gate VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=10 as=3.48 ad=3.48 ps=24.58 pd=24.58  $ gain path, 120 um2 for matching
XPLC1 lower_gate cas_gate lower_in lower_in sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ cascode, as XPUC1
XPL2 lower_out lower_gate VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=10 as=3.48 ad=3.48 ps=24.58 pd=24.58  $ gain path, 120 um2 for matching
XPLC2 turn_top cas_gate lower_out lower_out sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ cascode, as XPUC1

* input level shift
* Integrator 3's output copies then sit two PMOS VSG under VDD, like its loop copies on the X nodes,
* because the nfet copies gain about 1% per 0.1 V of drain voltage.
XPDU upper_gate IU IU IU sky130_fd_pr__pfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58  $ about one shifter VSG, not in the gain path
XPDL lower_gate IL IL IL sky130_fd_pr__pfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58  $ as XPDU

* turnaround, sinks x3_L from OUT
XNC1 turn_top turn_top turn_mid VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ cascode diode, wide for a low VGS
XN1 turn_mid turn_mid VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ gain path, 40 um2 for matching
XN2 turn_out turn_mid VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ gain path, 40 um2 for matching
XNC2 OUT turn_top turn_out VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ cascode, as XNC1

* PMOS cascode bias, VDD less one cascode VSG and one dense VGS
XPB1 cas_top cas_top VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ half of a cascode at half its current
XNB1 cas_top cas_top cas_gate VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ dense, its VGS sets the mirror VSD
XSB1 cas_gate NB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=10 as=3.48 ad=3.48 ps=24.58 pd=24.58  $ width of three units, 0.25 nA, not matched

* estimated wire loads
C_upper_in upper_in VSS 5f
C_upper_gate upper_gate VSS 5f
C_lower_gate lower_gate VSS 5f
C_upper_out upper_out VSS 5f
C_lower_in lower_in VSS 5f
C_lower_out lower_out VSS 5f
C_turn_top turn_top VSS 10f
C_turn_mid turn_mid VSS 5f
C_turn_out turn_out VSS 5f
C_cas_top cas_top VSS 5f
C_cas_gate cas_gate VSS 10f

.ends pohsi_output
