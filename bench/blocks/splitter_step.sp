splitter step response of the input loop and both level-shifted tails

* parameters
.param i0 = 0.5n
.param idc = 0
.param istep = {max(25p, 0.05*abs(idc))}
.param step2 = 0
.param step3 = 0

* supplies
vdd VDD 0 {vdd}

* bias, I0 into NB through 1 TOhm || 1 pF
ibias 0 nb dc {i0}
rbias nb 0 1T
cbias nb 0 1p
* mode inputs: EN high (on) and BW low (150 Hz) unless a row sets them, each from a source behind 1 kOhm
.param en=1
.param bw=0
ven en_src 0 {en*vdd}
ren en_src en 1k
vbw bw_src 0 {bw*vdd}
rbw bw_src bw 1k

xbias VDD 0 nb vref pb io1 io2 io3 en bw pohsi_bias
vio3 VDD io3 0

* input source, 1 TOhm || 1 pF, at idc from the operating point on, then a 5% step with 10 us edges
* Newton misses the operating point away from rest at fast on the drawn integrator. The 100 ms
* fallback below settles it, where a ramp from rest still drifted after 2.5 ms. The run starts
* from that operating point with no lead-in, and the drift check below fails an unsettled one.
iin 0 src pwl(0 {idc} 100u {idc} 110u {idc+istep})
rsrc src 0 1T
csrc src 0 1p
vsin src IN 0

* device under test
xdut VDD 0 vref pb nb IN OU OL pohsi_splitter

* direct tail steps
* At a peak the input step hardly moves the tail that carries no signal, so that tail is stepped
* on its own at 1.1 ms: 5% of its forced current is sunk from the forced drain. At rest each tail
* is stepped this way too, in a run of its own.
istep2 xdut.d2 0 pwl(0 0 1100u 0 1110u {step2})
istep3 xdut.d3 0 pwl(0 0 1100u 0 1110u {step3})

* integrator 1 as wired at the top level
vsu xu1 OU 0
vsl xl1 OL 0
xi1 VDD 0 vref pb nb io1 xu1 xl1 xl1 xu2 0 xu1 xl2 0 pohsi_integrator

* integrator 2, lossy, so its X nodes sit at I_DC
xi2 VDD 0 vref pb nb io2 xu2 xl2 xl2 0 0 xu2 0 0 pohsi_integrator

.control
set num_threads=1
save i(vsu) i(vsl) v(xdut.g1) v(xdut.g2)
* should Newton miss, the transient fallback runs 100 ms so that it ends in the powered state
optran 1 1 1 100u 100m 0
set worst = 0

* rest runs twice, once with each tail stepped on its own at 1.1 ms
let restrun = 0
foreach idcval 0 0 5n -5n 15n -15n
  alterparam idc = $idcval
  alterparam step2 = 0
  alterparam step3 = 0

  * case name, the waves that carry the input step, and the idle tail
  let d = $idcval
  set point = _rest
  set waves = ( out tail1 tail2 )
  set idle = tail1
  let stepped = 0
  if abs(d) < 1n
    let restrun = restrun + 1
    let stepped = 1
    if restrun < 2
      alterparam step2 = 28p
    else
      set point = _rest2
      set idle = tail2
      alterparam step3 = 87p
    end
  end
  if d > 1n
    set point = _p5
    set waves = ( out tail2 )
    let stepped = 1
    alterparam step2 = 28p
  end
  if d > 10n
    set point = _p15
  end
  if d < -1n
    set point = _m5
    set waves = ( out tail1 )
    set idle = tail2
    let stepped = 1
    alterparam step3 = 87p
  end
  if d < -10n
    set point = _m15
  end

  reset
  tran 0.2u 2.1m 0 1u
  let out = i(vsu) - i(vsl)
  let tail1 = -v(xdut.g1)
  let tail2 = -v(xdut.g2)

  * windows, as sample masks (maxstep 1 us)
  let t = time
  let early = (t ge 10u) * (t le 30u)
  let before = (t ge 60u) * (t le 100u)
  let after = (t gt 100u) * (t le 1.1m)
  let final = (t ge 1.0m) * (t le 1.1m)
  let before2 = (t ge 1.06m) * (t le 1.1m)
  let after2 = t gt 1.1m
  let final2 = t ge 2.0m

  * the output must carry the input before the step, or the operating point landed in a wrong state
  let state = mean(out * before) / mean(before)
  if abs(state - d) > 0.05 * abs(d) + 0.3n
    echo "operating point at $point missed, output $&state A"
    set worst = 999
  end

  * an unsettled operating point shows as drift before the step
  let instep = mean(out * final) / mean(final) - mean(out * before) / mean(before)
  let drift = abs(mean(out * before) / mean(before) - mean(out * early) / mean(early)) / abs(instep)
  if drift > 0.02
    echo "operating point at $point drifts"
    set worst = 999
  end

  * overshoot against the settled step, tails read at their gates
  foreach wave $waves
    let y = $wave
    let y0 = mean(y * before) / mean(before)
    let y1 = mean(y * final) / mean(final)
    let ymax = vecmax(y * after + (1 - after) * y0)
    let ymin = vecmin(y * after + (1 - after) * y0)
    let dy = y1 - y0
    if dy > 0
      let os = 100 * (ymax - y1) / dy
    else
      let os = 100 * (ymin - y1) / dy
    end
    echo "splitter_os_$wave$point = $&os"
    if os > $worst
      set worst = "$&os"
    end
  end

  * the idle tail's own step
  if stepped > 0
    let y = $idle
    let y0 = mean(y * before2) / mean(before2)
    let y1 = mean(y * final2) / mean(final2)
    let ymax = vecmax(y * after2 + (1 - after2) * y0)
    let dy = y1 - y0
    let os = 100 * (ymax - y1) / dy
    if dy < 0
      let os = 999
      echo "idle $idle at $point stepped the wrong way"
    end
    echo "splitter_os_idle_$idle$point = $&os"
    if os > $worst
      set worst = "$&os"
    end
  end
end

echo "splitter_overshoot_pct = $worst"
.endc
.end
