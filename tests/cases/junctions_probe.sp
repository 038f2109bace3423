junction probe of four devices at known bias
* models are prepended by the test

* sources
vdd vdd 0 1.8

* pmos, source 0.36 V above its body
xpsource d1 d1 vdd b1 sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
i1 d1 0 1n
vb1 b1 0 1.44

* nmos, body 0.36 V above its source
xnbody d2 d2 s2 b2 sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
i2 vdd d2 1n
vs2 s2 0 0.2
vb2 b2 0 0.56

* nmos, source 0.36 V above its body
xnreverse d3 d3 s3 0 sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
i3 vdd d3 1n
vs3 s3 0 0.36

* pmos, off, drain 0.25 V above its body and source
xpdrain d4 vdd s4 s4 sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
vs4 s4 0 1.0
vd4 d4 0 1.25

.control
set num_threads=1
op
echo "case rest" > probe.txt
show m : vbs vds >> probe.txt
.endc
.end
