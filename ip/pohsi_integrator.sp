* Sinh lossy integrator cell: two dividers, sinh/cosh transconductor, MIM capacitor
.subckt pohsi_integrator VDD VSS VREF PB NB IO XU XL OU1 OU2 OU3 OL1 OL2 OL3

* E-cell L, Q2 forced at I_DC/2
xq1 phl vcap sl sl sky130_fd_pr__pfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ x_L out, W/L 10 stays exponential to 16 nA, small gate for the pole budget
xq2 dl VREF sl sl sky130_fd_pr__pfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ pairs with q1, mismatch is an offset
xt1 sl gl VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ short for low VSG at 16 nA, narrow to keep its source and gate poles out, no matching
xls1 VSS dl gl gl sky130_fd_pr__pfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ low VSG for sink headroom, its gate cap bootstraps the tail gate
xp1 gl PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ shifter bias, about 0.48 nA because narrow-width effects make W = 2 nearly a full PB unit
xn1 dl NB VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=10 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ I_DC/2 = 6 units of I0/6

* E-cell U, Q3 forced at I_DC/2
xq3 du vcap su su sky130_fd_pr__pfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ as q1
xq4 phu VREF su su sky130_fd_pr__pfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ x_U out, as q1
xt2 su gu VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ as t1
xls2 VSS du gu gu sky130_fd_pr__pfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ as ls1
xp2 gu PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ shifter bias, about 0.48 nA because narrow-width effects make W = 2 nearly a full PB unit
xn2 du NB VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=10 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ I_DC/2 = 6 units of I0/6

* x_U copies
xmu0 phu phu VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 40 um2 per copy for gain mismatch
xmu1 OU1 phu VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xmu0
xmu2 OU2 phu VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xmu0
xmu3 OU3 phu VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xmu0
xmuc db phu VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ Icosh half, as xmu0

* x_L copies
xml0 phl phl VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 40 um2 per copy for gain mismatch
xml1 OL1 phl VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xml0
xml2 OL2 phl VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xml0
xml3 OL3 phl VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xml0
xmlc db phl VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ Icosh half, as xml0

* divider reference pair B, B2 forced at Icosh
xb1 IO IO sb sb sky130_fd_pr__pfet_01v8 w=30 l=3 as=8.7 ad=8.7 ps=60.58 pd=60.58 $ Io diode, same 30/3 as a1u and a1l so their ratio holds at every corner, mismatch scales Icap
xb2 db VREF sb sb sky130_fd_pr__pfet_01v8 w=37.5 l=3 as=10.875 ad=10.875 ps=75.58 pd=75.58 $ forced at Icosh, same 37.5/3 as a2u and a2l, pair B is shared by U and L so its mismatch is not averaged
xtb sb gb VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ as t1
xlsb VSS db gb gb sky130_fd_pr__pfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ as ls1
xpb gb PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ shifter bias, about 0.48 nA because narrow-width effects make W = 2 nearly a full PB unit

* divider U, A2U forced at XU
xa1u aud IO sau sau sky130_fd_pr__pfet_01v8 w=30 l=3 as=8.7 ad=8.7 ps=60.58 pd=60.58 $ sources Icap_U through xcu, 2.25 times the area of 20/2 at the same W/L, so VSG and the X levels stay
xa2u XU VREF sau sau sky130_fd_pr__pfet_01v8 w=37.5 l=3 as=10.875 ad=10.875 ps=75.58 pd=75.58 $ forced at XU, 2.25 times the area of 25/2 at the same W/L, against the coefficient's mismatch
xtau sau gau VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ as t1
xlsau VSS XU gau gau sky130_fd_pr__pfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ as ls1
xpau gau PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ shifter bias, about 0.48 nA because narrow-width effects make W = 2 nearly a full PB unit

* divider L, A2L forced at XL
xa1l ald IO sal sal sky130_fd_pr__pfet_01v8 w=30 l=3 as=8.7 ad=8.7 ps=60.58 pd=60.58 $ Icap_L through xcl into its mirror, as xa1u
xa2l XL VREF sal sal sky130_fd_pr__pfet_01v8 w=37.5 l=3 as=10.875 ad=10.875 ps=75.58 pd=75.58 $ as xa2u
xtal sal gal VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ as t1
xlsal VSS XL gal gal sky130_fd_pr__pfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ as ls1
xpal gal PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ shifter bias, about 0.48 nA because narrow-width effects make W = 2 nearly a full PB unit

* divider drain cascodes
* a1u would drain into Vcap and a1l into the Icap_L mirror, up to 0.7 V lower at fast, which ran the
* L divider 1.5% hot and gave 1.2% of second harmonic. Matched cascodes on one gate line hold both
* drains at the same voltage, gcl plus one VSG, 0.28 to 0.55 V above VREF over the corners.
xcu vcap gcl aud aud sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ own well, keeps 0.12 V over Vcap at the m = 30 peak
xcl icl gcl ald ald sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matched to xcu, so a1u and a1l see one drain voltage
xfn VDD VREF gcl VSS sky130_fd_pr__nfet_01v8 w=64 l=1 as=18.56 ad=18.56 ps=128.58 pd=128.58 $ follower, gcl one VGS under VREF, wide for xfs at slow and for xcu at fs, 1.98 V, 70 C
xfs gcl NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ unit, I0/6

* Icap_L mirror, low-voltage cascode
* Both mirror drains sit at the cascodes' sources, about 0.12 V. A plain copy on Vcap ran 5.5% hot
* against its diode, which unbalanced the dividers and gave 2.9% THD at m = 10.
xmc0 icb0 icl VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 40 um2, its ratio is the L-phase gain
xmcc0 icl vcas icb0 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ cascode, wide for a low VGS, no matching needed
xmc1 icb1 icl VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xmc0
xmcc1 vcap vcas icb1 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ as xmcc0
xpcas vcas PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ I0 cascode bias
xncas vcas vcas VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ dense diode, one cascode VGS plus about 0.14 V

* tail loop compensation
* The drawn cell puts each divider's wells and gate capacitance on its source node, which brings that
* pole close to the tail loops' crossover (41% overshoot at the 30/3 and 37.5/3 sizes with MIMs of 11
* and 7 um). A MIM on each forced node makes it dominant again.
xcxu XU VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF, the X-step loops read 18% at tt with it, and it adds to the line delay
xcxl XL VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ as xcxu
xcdb db VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ about 250 fF, db is on no state line

* integrating capacitor, 10 units of 29.52 um square
xc1 vcap VREF sky130_fd_pr__cap_mim_m3_1 w=29.52 l=29.52 $ unit count sets the corner, bottom plate on VREF
xc2 vcap VREF sky130_fd_pr__cap_mim_m3_1 w=29.52 l=29.52
xc3 vcap VREF sky130_fd_pr__cap_mim_m3_1 w=29.52 l=29.52
xc4 vcap VREF sky130_fd_pr__cap_mim_m3_1 w=29.52 l=29.52
xc5 vcap VREF sky130_fd_pr__cap_mim_m3_1 w=29.52 l=29.52
xc6 vcap VREF sky130_fd_pr__cap_mim_m3_1 w=29.52 l=29.52
xc7 vcap VREF sky130_fd_pr__cap_mim_m3_1 w=29.52 l=29.52
xc8 vcap VREF sky130_fd_pr__cap_mim_m3_1 w=29.52 l=29.52
xc9 vcap VREF sky130_fd_pr__cap_mim_m3_1 w=29.52 l=29.52
xc10 vcap VREF sky130_fd_pr__cap_mim_m3_1 w=29.52 l=29.52

.ends pohsi_integrator
