pohsi integrator, saturation margins at rest and at the m = 30 peaks

* parameters
* dphase is the phase difference in nA (15 at the m = 30 peak), at a geometric mean of 0.5 nA.
.param dphase=0
.param phaseu={(dphase+sqrt(dphase*dphase+1))/2}
.param phasel={(-dphase+sqrt(dphase*dphase+1))/2}

* supplies
vdd vdd 0 {vdd}

* bias
ibias vdd nb 0.5n
rbias vdd nb 1T
cbias vdd nb 1p
* mode inputs: EN high (on) and BW low (150 Hz) unless a row sets them, each from a source behind 1 kOhm
.param en=1
.param bw=0
ven en_src 0 {en*vdd}
ren en_src en 1k
vbw bw_src 0 {bw*vdd}
rbw bw_src bw 1k

xbias vdd 0 nb vref pb io2 io1 io3 en bw pohsi_bias
vio3 vdd io3 0

* input phases through kit mirrors
iinu vdd ginu {phaseu*1n}
rinu vdd ginu 1T
cinu vdd ginu 1p
xinu0 ginu ginu 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58
xinu1 xu1 ginu 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58
iinl vdd ginl {phasel*1n}
rinl vdd ginl 1T
cinl vdd ginl 1p
xinl0 ginl ginl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58
xinl1 xl1 ginl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58

* device under test, wired as integrator 1
xi1 vdd 0 vref pb nb io1 xu1 xl1 ou11 ou12 0 ol11 ol12 0 pohsi_integrator
vfbu xu1 ol11 0
vfbl xl1 ou11 0

* next stage
vxu xu2 ou12 0
vxl xl2 ol12 0
xi2 vdd 0 vref pb nb io2 xu2 xl2 ou21 0 0 ol21 0 0 pohsi_integrator
vfbu2 xu2 ol21 0
vfbl2 xl2 ou21 0

.control
set num_threads=1
* should Newton miss, the transient fallback runs 100 ms so that it ends in the powered state
optran 1 1 1 100u 100m 0
let worst = 10
let worst_phase = 0
let worst_device = 0
let failed = 0

foreach dval 0 15 -15
  alterparam dphase = $dval
  reset
  op

  * The operating point can land in a wrong state, so check that the state reached the input. A
  * missed point is read instead at the end of a 20 ms power-up from zero (uic), and a point that
  * still misses fails the row.
  set at = ""
  let state = 1e9*(i(vxu)-i(vxl))
  if abs(state-$dval) > 0.2*abs($dval)+0.3
    echo operating point missed at dphase $dval, state $&state nA, settling from power-up
    tran 10u 20m 0 20u uic
    let last = length(time)-1
    set at = "[$&last]"
    let state = 1e9*(i(vxu)$at -i(vxl)$at )
    if abs(state-$dval) > 0.2*abs($dval)+0.3
      let failed = failed+1
      echo operating point missed at dphase $dval after power-up, state $&state nA
    end
  end

  * saturation margins, 0.12 V each
  let vdd_v = v(vdd)$at
  let margin = vector(27)
  let margin[0] = vdd_v-v(xi1.sl)$at
  let margin[1] = vdd_v-v(xi1.su)$at
  let margin[2] = vdd_v-v(xi1.sb)$at
  let margin[3] = vdd_v-v(xi1.sau)$at
  let margin[4] = vdd_v-v(xi1.sal)$at
  let margin[5] = v(xi1.sl)$at -v(xi1.phl)$at
  let margin[6] = v(xi1.sl)$at -v(xi1.dl)$at
  let margin[7] = v(xi1.su)$at -v(xi1.du)$at
  let margin[8] = v(xi1.su)$at -v(xi1.phu)$at
  let margin[9] = v(xi1.sb)$at -v(xi1.db)$at
  let margin[10] = v(xi1.sau)$at -v(xi1.aud)$at
  let margin[11] = v(xi1.sau)$at -v(xu1)$at
  let margin[12] = v(xi1.sal)$at -v(xi1.ald)$at
  let margin[13] = v(xi1.sal)$at -v(xl1)$at
  let margin[14] = v(xi1.dl)$at
  let margin[15] = v(xi1.du)$at
  let margin[16] = v(xi1.db)$at
  let margin[17] = v(xi1.vcap)$at -v(xi1.icb1)$at
  let margin[18] = v(xu1)$at
  let margin[19] = v(xl1)$at
  let margin[20] = v(xu2)$at
  let margin[21] = v(xl2)$at
  let margin[22] = v(xi1.icb0)$at
  let margin[23] = v(xi1.icb1)$at
  let margin[24] = v(xi1.aud)$at -v(xi1.vcap)$at
  let margin[25] = v(xi1.ald)$at -v(xi1.icl)$at
  let margin[26] = v(xi1.gcl)$at
  let margin = margin-0.12
  let index = 0
  while index < 27
    if margin[index] < worst
      let worst = margin[index]
      let worst_phase = $dval
      let worst_device = index
    end
    let index = index+1
  end
  let smallest = vecmin(margin)
  let vx = v(vdd)$at -v(vref)$at
  echo dphase $dval vx $&vx V
  echo dphase $dval smallest margin $&smallest V
end

* devices by number: 0 to 4 tails (E-cell L, E-cell U, B, AU, AL), 5 to 13 loop devices
* (q1 q2 q3 q4 b2 a1u a2u a1l a2l), 14 to 16 sinks (E-cell L, E-cell U, Icosh), 17 the Icap_L
* cascode on Vcap, 18 to 21 the sinks at the X nodes of this stage and the next, 22 and 23 the
* Icap_L mirror devices under their cascodes, 24 and 25 the divider drain cascodes (xcu, xcl), 26
* the gcl sink
* a point whose state never reached its input fails the row
if failed > 0
  let worst = -0.999
end
echo integrator_margin_v = $&worst
echo margin_worst_device = $&worst_device
echo margin_worst_dphase_na = $&worst_phase
echo margin_failed_points = $&failed
.endc

.end
