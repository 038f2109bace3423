pohsi model: three integrators, each lossy and driving a lossy next stage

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

* temperature probe
btemp temp 0 v=temper

* Ideal sinks drive the X nodes, so each X node lacks the drain of one copy pair that the filter
* puts there; its 150 fF MIM dominates that node.
* integrator under test on Io1
* Input phases keep their geometric mean at 0.5 nA, u_U = 0.5 nA exp(p) and u_L = 0.5 nA exp(-p).
vp1 p1 0 0
vinu1 xu1 nu1 0
binu1 nu1 0 i=0.5n*exp(v(p1))
iacu1 nu1 0 dc 0 ac 0.5
vinl1 xl1 nl1 0
binl1 nl1 0 i=0.5n*exp(-v(p1))
iacl1 nl1 0 dc 0 ac 0.5 180
vio1 iod1 io1 0
vcr1 vref vref1 0
*                                            OU1  OU2  OU3 OL1  OL2  OL3
xd1 vdd 0 vref1 pb nb iod1 xu1 xl1 cu1 ou1 0 cl1 ol1 0 pohsi_integrator
vful1 xl1 cu1 0
vflu1 xu1 cl1 0
vou1 yu1 ou1 0
vol1 yl1 ol1 0
hou1 nou1 0 vou1 1e9
hol1 nol1 0 vol1 1e9
xn1 vdd 0 vrefn pbn nbn ion1 yu1 yl1 yl1 0 0 yu1 0 0 pohsi_integrator

* integrator under test on Io2
* Input phases keep their geometric mean at 0.5 nA, u_U = 0.5 nA exp(p) and u_L = 0.5 nA exp(-p).
vp2 p2 0 0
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
hou2 nou2 0 vou2 1e9
hol2 nol2 0 vol2 1e9
xn2 vdd 0 vrefn pbn nbn ion2 yu2 yl2 yl2 0 0 yu2 0 0 pohsi_integrator

* integrator under test on Io3
* Input phases keep their geometric mean at 0.5 nA, u_U = 0.5 nA exp(p) and u_L = 0.5 nA exp(-p).
vp3 p3 0 0
vinu3 xu3 nu3 0
binu3 nu3 0 i=0.5n*exp(v(p3))
iacu3 nu3 0 dc 0 ac 0.5
vinl3 xl3 nl3 0
binl3 nl3 0 i=0.5n*exp(-v(p3))
iacl3 nl3 0 dc 0 ac 0.5 180
vio3 iod3 io3 0
vcr3 vref vref3 0
*                                            OU1  OU2  OU3 OL1  OL2  OL3
xd3 vdd 0 vref3 pb nb iod3 xu3 xl3 cu3 ou3 0 cl3 ol3 0 pohsi_integrator
vful3 xl3 cu3 0
vflu3 xu3 cl3 0
vou3 yu3 ou3 0
vol3 yl3 ol3 0
hou3 nou3 0 vou3 1e9
hol3 nol3 0 vol3 1e9
xn3 vdd 0 vrefn pbn nbn ion3 yu3 yl3 yl3 0 0 yu3 0 0 pohsi_integrator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The model bench starts this deck from a 10 ms power-up's state (.nodeset) and fails it if Newton
* then misses: the transient fallback below can end in another operating point (at slow it gave
* integrator 1 a negative Icosh). The fallback is for a run by hand.
optran 1 1 1 100u 100m 0

* operating point
op
let temp_c = v(temp)
let io1_a = i(vio1)
let icosh1_a = i(vou1) + i(vol1)
let vcap1_v = v(xd1.vcap) - v(vref1)
let io2_a = i(vio2)
let icosh2_a = i(vou2) + i(vol2)
let vcap2_v = v(xd2.vcap) - v(vref2)
let io3_a = i(vio3)
let icosh3_a = i(vou3) + i(vol3)
let vcap3_v = v(xd3.vcap) - v(vref3)
wrdata op.txt temp_c io1_a icosh1_a vcap1_v io2_a icosh2_a vcap2_v io3_a icosh3_a vcap3_v

* response of each integrator: forcing difference, state line out, capacitor
ac dec 20 1 10k
let dx1 = i(vinu1) + i(vflu1) - i(vinl1) - i(vful1)
let x1 = i(vou1) - i(vol1)
let f1 = x1 / dx1
let vc1 = v(xd1.vcap) - v(vref1)
let gm1 = x1 / vc1
let y1 = i(vcr1) / vc1
let h1 = x1 / (i(vinu1) - i(vinl1))
let h1_re = real(h1)
let h1_im = imag(h1)
let f1_re = real(f1)
let f1_im = imag(f1)
let gm1_re = real(gm1)
let y1_im = imag(y1)
let dx2 = i(vinu2) + i(vflu2) - i(vinl2) - i(vful2)
let x2 = i(vou2) - i(vol2)
let f2 = x2 / dx2
let vc2 = v(xd2.vcap) - v(vref2)
let gm2 = x2 / vc2
let y2 = i(vcr2) / vc2
let h2 = x2 / (i(vinu2) - i(vinl2))
let h2_re = real(h2)
let h2_im = imag(h2)
let f2_re = real(f2)
let f2_im = imag(f2)
let gm2_re = real(gm2)
let y2_im = imag(y2)
let dx3 = i(vinu3) + i(vflu3) - i(vinl3) - i(vful3)
let x3 = i(vou3) - i(vol3)
let f3 = x3 / dx3
let vc3 = v(xd3.vcap) - v(vref3)
let gm3 = x3 / vc3
let y3 = i(vcr3) / vc3
let h3 = x3 / (i(vinu3) - i(vinl3))
let h3_re = real(h3)
let h3_im = imag(h3)
let f3_re = real(f3)
let f3_im = imag(f3)
let gm3_re = real(gm3)
let y3_im = imag(y3)
wrdata ac.txt f1_re f1_im h1_re h1_im gm1_re y1_im f2_re f2_im h2_re h2_im gm2_re y2_im f3_re f3_im h3_re h3_im gm3_re y3_im

* noise at each state line, inputs noiseless
noise v(nou1,nol1) iacu1 dec 10 1 150
setplot noise1
wrdata noise1.txt onoise_spectrum
noise v(nou2,nol2) iacu2 dec 10 1 150
setplot noise3
wrdata noise2.txt onoise_spectrum
noise v(nou3,nol3) iacu3 dec 10 1 150
setplot noise5
wrdata noise3.txt onoise_spectrum
.endc
.end
