pohsi model: large-signal law of an integrator's copies, lossy and driving a lossy next stage

* supplies
vdd vdd 0 {vdd}

* bias of the integrators under test, and of the next stages
ibias 0 nb dc 0.5n
rbias nb 0 1T
cbias nb 0 1p
* mode inputs: EN high (on) and BW low (150 Hz) unless a row sets them, each from a source behind 1 kOhm
.param en=1
.param bw=0
ven en_src 0 {en*vdd}
ren en_src en 1k
vbw bw_src 0 {bw*vdd}
rbw bw_src bw 1k

xbias vdd 0 nb vref pb io1 io2 io3 en bw pohsi_bias
ibiasn 0 nbn dc 0.5n
rbiasn nbn 0 1T
cbiasn nbn 0 1p
xbiasn vdd 0 nbn vrefn pbn ion1 ion2 ion3 en bw pohsi_bias


* integrator under test on Io2
* Input phases keep their geometric mean at 0.5 nA, u_U = 0.5 nA exp(p) and u_L = 0.5 nA exp(-p).
* a staircase of 0.5 neper steps from -7.5 to 7.5, each held 10 ms (eight time constants)
vp2 p2 0 pwl(
+ 0m 0 2m 0 22m -7.5 32m -7.5 32.05m -7 42.05m -7 42.1m -6.5 52.1m -6.5
+ 52.15m -6 62.15m -6 62.2m -5.5 72.2m -5.5 72.25m -5 82.25m -5 82.3m -4.5 92.3m -4.5
+ 92.35m -4 102.35m -4 102.4m -3.5 112.4m -3.5 112.45m -3 122.45m -3 122.5m -2.5 132.5m -2.5
+ 132.55m -2 142.55m -2 142.6m -1.5 152.6m -1.5 152.65m -1 162.65m -1 162.7m -0.5 172.7m -0.5
+ 172.75m 0 182.75m 0 182.8m 0.5 192.8m 0.5 192.85m 1 202.85m 1 202.9m 1.5 212.9m 1.5
+ 212.95m 2 222.95m 2 223m 2.5 233m 2.5 233.05m 3 243.05m 3 243.1m 3.5 253.1m 3.5
+ 253.15m 4 263.15m 4 263.2m 4.5 273.2m 4.5 273.25m 5 283.25m 5 283.3m 5.5 293.3m 5.5
+ 293.35m 6 303.35m 6 303.4m 6.5 313.4m 6.5 313.45m 7 323.45m 7 323.5m 7.5 333.5m 7.5)
vinu2 xu2 nu2 0
binu2 nu2 0 i=0.5n*exp(v(p2))
iacu2 nu2 0 dc 0 ac 0.5
vinl2 xl2 nl2 0
binl2 nl2 0 i=0.5n*exp(-v(p2))
iacl2 nl2 0 dc 0 ac 0.5 180
vio2 iod2 io2 0
vcr2 vref vref2 0
*                                            OU1  OU2  OU3 OL1  OL2  OL3
xd2 vdd 0 vref2 pb nb iod2 xu2 xl2 cu2 ou2 0 cl2 ol2 0 pohsi_integrator
vful2 xl2 cu2 0
vflu2 xu2 cl2 0
vou2 yu2 ou2 0
vol2 yl2 ol2 0
xn2 vdd 0 vrefn pbn nbn ion2 yu2 yl2 yl2 0 0 yu2 0 0 pohsi_integrator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The model bench starts this deck from a 10 ms power-up's state (.nodeset) and fails it if Newton
* then misses: the transient fallback below can end in another operating point (at slow it gave
* integrator 1 a negative Icosh). The fallback is for a run by hand.
optran 1 1 1 100u 100m 0

* copies against the input phases, at the end of every step
* The lossy loop holds the state at the input, so each copy is read against its input phase. A
* transient walks the staircase because Newton's DC sweep fails at some corners, and its transient
* fallback leaves wrong states.
save v(p2) i(vinu2) i(vinl2) i(vou2) i(vol2)
tran 50u 333.5m 0 200u
let p = v(p2)
let u_u = i(vinu2)
let u_l = i(vinl2)
let x_u = i(vou2)
let x_l = i(vol2)
wrdata law.txt p u_u u_l x_u x_l
.endc
.end
