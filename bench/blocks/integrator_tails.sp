pohsi integrator, step response of the level-shifted tail loops

* parameters
* The dc input sets the operating point: dphase is the phase difference in nA (0 at rest, 5 and 15 at
* the m = 10 and m = 30 peaks), and the phases keep their geometric mean at 0.5 nA.
.param dphase=0
.param phaseu={(dphase+sqrt(dphase*dphase+1))/2}
.param phasel={(-dphase+sqrt(dphase*dphase+1))/2}
.param xstep={0.05*sqrt(dphase*dphase+1)}
.param settle=0

* supplies
vdd vdd 0 {vdd}

* bias
* The cell's VREF is a buffered copy of the bias block's, so that it can step by 2 mV, close to 5% of
* every forced current at the gate.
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

xbias vdd 0 nb vrefbias pb io2 io1 io3 en bw pohsi_bias
vio3 vdd io3 0
vrefstep refstep 0 pwl(0 0 {settle+100u} 0 {settle+110u} 2m)
bref vref 0 v=v(vrefbias)+v(refstep)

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

* 5% steps on both X nodes together, so the capacitor current stays at zero
ixustep xu1 0 pwl(0 0 {settle+300u} 0 {settle+310u} {xstep*1n})
ixlstep xl1 0 pwl(0 0 {settle+300u} 0 {settle+310u} {xstep*1n})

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
save i(vxu) i(vxl) v(xi1.sl) v(xi1.su) v(xi1.sb) v(xi1.sau) v(xi1.sal) v(xi1.gau) v(xi1.gal)
let worst = 0
let worst_phase = 0
let worst_node = 0
let failed = 0

* should Newton miss, the transient fallback runs 100 ms, not ngspice's 10 us, so that it ends in
* the powered state and the 10 ms rerun below is rarely needed
optran 1 1 1 100u 100m 0

foreach dval 0 5 -5 15 -15
  alterparam dphase = $dval
  alterparam settle = 0
  reset
  tran 0.1u 450u 0 0.5u

  * the state must sit at the dc input, or the operating point failed
  * At fast the extracted cell's operating point can land on a wrong state that drifts for
  * milliseconds. We then rerun once with the steps 10 ms later and keep only the last 450 us.
  * A right state can still be drifting, which reads as tens of mV of step. A drift of the AL
  * source before the first step counts as a miss too.
  let state0 = 1e9*(i(vxu)[0]-i(vxl)[0])
  set state_na = "$&state0"
  set missed = 0
  if abs(state0-$dval) > 0.2*abs($dval)+0.3
    set missed = 1
  end
  linearize
  let source_trace = v(xi1.sal)
  let drift_uv = 1e6*abs(source_trace[950]-source_trace[50])
  if drift_uv > 500
    set missed = 1
  end
  if $missed > 0
    echo operating point missed at dphase $dval, state $state_na nA, drift $&drift_uv uV, settling for 10 ms
    alterparam settle = 10m
    reset
    tran 0.1u 10.45m 10m 0.5u
    let state0 = 1e9*(i(vxu)[0]-i(vxl)[0])
    if abs(state0-$dval) > 0.2*abs($dval)+0.3
      let failed = failed+1
      echo operating point missed at dphase $dval after settling, state $&state0 nA
    end
    linearize
  end

  * windows on a uniform 0.1 us grid, as sample indices
  let index = 0
  foreach node sl su sb sau sal gau gal
    let index = index+1
    let start = 800
    let finish = 2500
    if index > 5
      let start = 2800
      let finish = 4500
    end
    let trace = v(xi1.$node)
    let before = mean(trace[start,start+180])
    let after = mean(trace[finish-200,finish])
    let top = vecmax(trace[start+200,finish])
    let bottom = vecmin(trace[start+200,finish])
    let over = 100*(top-after)/(after-before)
    if after < before
      let over = 100*(after-bottom)/(before-after)
    end
    let step_uv = 1e6*abs(after-before)
    echo loop $&index dphase $dval step $&step_uv uV overshoot $&over %
    if step_uv < 500
      let failed = failed+1
    end
    if over > worst
      let worst = over
      let worst_phase = $dval
      let worst_node = index
    end
  end
  echo dphase $dval done, worst so far $&worst %
end

* loops by number: 1 E-cell L, 2 E-cell U, 3 pair B, 4 pair AU, 5 pair AL (VREF step),
* 6 pair AU, 7 pair AL (X step)
* a point still missed after settling, or a step too small to read, must fail the row
if failed > 0
  let worst = 999
end
echo tail_overshoot_pct = $&worst
echo tail_worst_loop = $&worst_node
echo tail_worst_dphase_na = $&worst_phase
echo tail_failed_checks = $&failed
.endc

.end
