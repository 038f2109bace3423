* small cell, extracted by Magic
.subckt cell VDD VSS IN OUT
X0 OUT IN sa sa sky130_fd_pr__pfet_01v8 ad=0.75 pd=5.3 as=1.5 ps=10.6 w=5 l=1
X1 sa bias VDD VDD sky130_fd_pr__pfet_01v8 ad=0.75 pd=5.3 as=0.75 ps=5.3 w=5 l=0.5
C0 sa VSS 1.2e-14
.ends
