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

* input level shift, NMOS cascodes
* IU and IL sit one cascode VGS under shift_gate, which puts integrator 3's output copies at the
* X-node level of its loop copies, because the nfet copies gain about 1% per 0.1 V of drain voltage.
XNSU upper_gate shift_gate IU VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ wide for a low VGS, not in the gain path
XNSL lower_gate shift_gate IL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ as XNSU

* turnaround, sinks x3_L from OUT
XNC1 turn_top turn_top turn_mid VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ cascode diode, wide for a low VGS
XN1 turn_mid turn_mid VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ gain path, 40 um2 for matching
XN2 turn_out turn_mid VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ gain path, 40 um2 for matching
XNC2 OUT turn_top turn_out VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ cascode, as XNC1

* PMOS cascode bias, VDD less one cascode VSG and one dense VGS
XPB1 cas_top cas_top VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ half of a cascode at half its current
XNB1 cas_top cas_top cas_gate VSS sky130_fd_pr__nfet_01v8 w=2 l=10 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ its VGS sets the mirror VSD, 2 wide so the cascodes keep 0.09 V over OUT at fs, 1.62 V, 0 C
XSB1 cas_gate NB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=10 as=3.48 ad=3.48 ps=24.58 pd=24.58  $ width of three units, 0.25 nA, not matched

* shift_gate bias, a replica of the X node (tail VSG and shifter VSG under VDD) plus one cascode VGS
XRT replica_tail replica_tail VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58  $ tail density, a 20/0.5 tail at about 2 nA
XRS replica_x replica_x replica_tail replica_tail sky130_fd_pr__pfet_01v8 w=24 l=1 as=6.96 ad=6.96 ps=48.58 pd=48.58  $ shifter density, a 40/1 at 0.48 nA
XRN shift_gate shift_gate replica_x VSS sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ cascode density at rest, half of XNSU at about half its current
XRP shift_gate PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ about 0.22 nA, narrow-width effects
XRK replica_x NB VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=10 as=6.96 ad=6.96 ps=48.58 pd=48.58  $ 6 units of I0/6 for both replica branches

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
C_shift_gate shift_gate VSS 10f
C_replica_tail replica_tail VSS 5f
C_replica_x replica_x VSS 5f

.ends pohsi_output
