* pohsi input splitter: geometric-mean phases on two alternating PMOS loops
.subckt pohsi_splitter VDD VSS VREF PB NB IN OU OL

* lower loop, u_L
xtail1 s1 g1 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ up to 31 nA at low VSG, short to keep its gate small
xp2 d2 VREF s1 s1 sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ sized with p3 to centre the phases at I_INDC, small to keep s1 light
xp1 IN IN s1 s1 sky130_fd_pr__pfet_01v8 w=30 l=4 as=8.7 ad=8.7 ps=60.58 pd=60.58 $ gain-path copy pair with p1c, 120 um2
xp1c nl2 IN s1 s1 sky130_fd_pr__pfet_01v8 w=30 l=4 as=8.7 ad=8.7 ps=60.58 pd=60.58 $ gain-path copy pair with p1, 120 um2
xforce2 d2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=10 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ I_INDC, sets the lower loop's speed at the positive peak
xshift1 VSS d2 g1 g1 sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ low VSG for sink headroom
xbias1 g1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ about 0.2 nA shifter bias

* lower phase mirror
* Self-cascodes: each copy is a 40 um2 device under a wide cascode on the same gate. The pair acts
* as one long device whose middle node sits 0.06 to 0.07 V above VSS, so the copies hold at the X
* level of slow (0.19 V at the m = 30 peaks) and stay flat against their drain voltage.
xcasl nl2 nl2 nl VSS sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ top of the diode, 32 times the bottom's W/L
xdiodel nl nl2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um2 for matching
xsinkl kl nl2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um2 for matching
xsinkcl OL nl2 kl VSS sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ as casl

* upper loop, u_U
xtail2 s2 g2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ up to 16 nA at low VSG, small gate for the loop speed
xp3 d3 IN s2 s2 sky130_fd_pr__pfet_01v8 w=9 l=1 as=2.61 ad=2.61 ps=18.58 pd=18.58 $ runs at 3.5 I_INDC, small because its gate on s2 sets the upper tail loop's damping
xp4 tu VREF s2 s2 sky130_fd_pr__pfet_01v8 w=3.8 l=1.4 as=1.1 ad=1.1 ps=8.18 pd=8.18 $ u_U up to 15 nA, small for the s2 pole, L set with p3 to centre the phases and keep IN's level
xforce3 d3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=74 l=10 as=21.46 ad=21.46 ps=148.58 pd=148.58 $ 3.5 I_INDC, keeps u_U a small share of the upper tail's steps
xshift2 VSS d3 g2 g2 sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ low VSG for sink headroom
xbias2 g2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ about 0.2 nA shifter bias

* upper phase mirror, self-cascodes as the lower one
xcasu tu tu nu VSS sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ as casl
xdiodeu nu tu VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um2 for matching
xsinkcu OU tu ku VSS sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ as casl
xsinku ku tu VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um2 for matching
xfeedbackc IN tu kf VSS sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ as casl
xfeedback kf tu VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um2 for matching

* loop compensation
* At each peak one tail carries the signal inside the IN loop, so the IN loop must cross over well
* below that tail loop. xcin sets the IN pole on chip. The lower tail loop is kept fast by its forced
* current against the 0.5 pF of the p1 pair on s1, and the upper one by a small tail gate.
xcin IN VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ dominant pole of the IN loop at the positive peak
xcd2 d2 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ dominant pole of the lower tail loop, set at the positive peak
xcg1 d2 g1 sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ bypasses the lower shifter's pole
xcf1 IN g1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ lets IN steer the lower tail directly at the negative peak
xcg2 d3 g2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ bypasses the upper shifter's pole

* estimated wire loads
cws1 s1 VSS 10f
cwg1 g1 VSS 5f
cwd2 d2 VSS 5f
cwnl nl VSS 10f
cwnl2 nl2 VSS 5f
cwkl kl VSS 5f
cws2 s2 VSS 10f
cwg2 g2 VSS 5f
cwd3 d3 VSS 5f
cwtu tu VSS 10f
cwnu nu VSS 10f
cwku ku VSS 5f
cwkf kf VSS 5f
.ends pohsi_splitter
