* three fingers of one device (the middle one turned round), a dummy, a finger of another length
* and a capacitor, as Magic writes them
.subckt cell VDD VSS IN OUT
X0 OUT IN sa sa sky130_fd_pr__pfet_01v8 ad=0.75 pd=5.3 as=1.5 ps=10.6 w=5 l=1
X1 sa IN OUT sa sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.3 as=0.6 ps=4.6 w=5 l=1
X2 OUT IN sa sa sky130_fd_pr__pfet_01v8 ad=0.75 pd=5.3 as=0.75 ps=5.3 w=5 l=1
X3 sa sa sa sa sky130_fd_pr__pfet_01v8 ad=0.75 pd=5.3 as=0.75 ps=5.3 w=5 l=1
X4 OUT IN sa sa sky130_fd_pr__pfet_01v8 ad=0.75 pd=5.3 as=0.75 ps=5.3 w=5 l=2
X5 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 sa VSS 1.2e-14
.ends
