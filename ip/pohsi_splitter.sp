* pohsi input splitter: geometric-mean phases on two alternating PMOS loops
.subckt pohsi_splitter VDD VSS VREF PB NB IN OU OL

* lower loop, u_L
xtail1 s1 g1 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ up to 31 nA at low VSG, for sink headroom at slow
xp2 d2 VREF s1 s1 sky130_fd_pr__pfet_01v8 w=19 l=4 as=5.51 ad=5.51 ps=38.58 pd=38.58 $ runs at I_INDC/2, sized with p3 to centre the phases at I_INDC
xp1 IN IN s1 s1 sky130_fd_pr__pfet_01v8 w=30 l=4 as=8.7 ad=8.7 ps=60.58 pd=60.58 $ gain-path copy pair with p1c, 120 um2
xp1c nl IN s1 s1 sky130_fd_pr__pfet_01v8 w=30 l=4 as=8.7 ad=8.7 ps=60.58 pd=60.58 $ gain-path copy pair with p1, 120 um2
xp1r rl IN s1 s1 sky130_fd_pr__pfet_01v8 w=7.5 l=4 as=2.175 ad=2.175 ps=15.58 pd=15.58 $ quarter of p1, feeds the OL cascode gate
xforce2 d2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=10 as=3.19 ad=3.19 ps=22.58 pd=22.58 $ I_INDC/2, trimmed for the drain voltage
xshift1 VSS d2 g1 g1 sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ low VSG for sink headroom
xbias1 g1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ I0/2 shifter bias

* lower phase mirror
xdiodel nl nl VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ 40 um2 for matching
xsinkl kl nl VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ 40 um2 for matching
xsinkcl OL rl kl VSS sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ four times replical, so sinkl drain sits at nl
xreplical rl rl rm VSS sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ quarter of sinkcl at a quarter of u_L
xreplicad rm rm VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ quarter of diodel at a quarter of u_L

* upper loop, u_U
xtail2 s2 g2 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ up to 16 nA at low VSG
xp3 d3 IN s2 s2 sky130_fd_pr__pfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ runs at 2 I_INDC, sized with p2 to centre the phases at I_INDC
xp4 tu VREF s2 s2 sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ u_U up to 15 nA, small for the s2 pole
xforce3 d3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=44 l=10 as=12.76 ad=12.76 ps=88.58 pd=88.58 $ 2 I_INDC, trimmed for the drain voltage
xshift2 VSS d3 g2 g2 sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ low VSG for sink headroom
xbias2 g2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ I0/2 shifter bias

* upper phase mirror
xcasu tu tu nu VSS sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ wide, keeps tu low under s2
xdiodeu nu nu VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ 40 um2 for matching
xsinkcu OU tu ku VSS sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ same as casu, so the copy drains sit at nu
xsinku ku nu VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ 40 um2 for matching
xfeedbackc IN tu kf VSS sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ same as casu, so the copy drains sit at nu
xfeedback kf nu VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ 40 um2 for matching

* loop compensation
* Each tail must supply the signal current at its own peak, so both tail loops sit
* inside the IN loop there. The bypass caps remove the shifter poles and xcf1 lets
* IN steer tail1 directly, because the large p1 pair makes s1 slow at the positive peak.
xcd2 d2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ dominant pole of the lower tail loop
xcg2 d3 g2 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ bypasses the upper shifter's pole
xcg1 d2 g1 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ bypasses the lower shifter's pole
xcf1 IN g1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ lets IN steer the lower tail directly at high frequency

* estimated wire loads
cws1 s1 VSS 10f
cwg1 g1 VSS 5f
cwd2 d2 VSS 5f
cwnl nl VSS 10f
cwkl kl VSS 5f
cwrl rl VSS 5f
cwrm rm VSS 5f
cws2 s2 VSS 10f
cwg2 g2 VSS 5f
cwd3 d3 VSS 5f
cwtu tu VSS 10f
cwnu nu VSS 10f
cwku ku VSS 5f
cwkf kf VSS 5f
.ends pohsi_splitter
