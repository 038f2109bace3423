splitter step response of the input loop and both level-shifted tails

* parameters
.param i0 = 0.5n
.param idc = 0
.param istep = {max(25p, 0.05*abs(idc))}

* supplies
vdd VDD 0 {vdd}
vaux aux 0 {vdd}

* bias stand-in
inb aux nb {i0}
xnb1 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnb2 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnb3 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnb4 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnb5 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnb6 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58
ipb pb 0 {i0}
xpb pb pb aux aux sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
iref vref 0 0.25n
xref1 mid mid aux aux sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xref2 vref vref mid mid sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ stands in for the push-pull driver at high frequency

* input source, 1 TOhm || 1 pF, 5% step with 10 us edges
iin 0 src pwl(0 {idc} 100u {idc} 110u {idc+istep})
rsrc src 0 1T
csrc src 0 1p
vsin src IN 0

* device under test
xdut VDD 0 vref pb nb IN OU OL pohsi_splitter

* integrator 1 forced devices as loads
vsu du OU 0
xldu du du aux aux sky130_fd_pr__pfet_01v8 w=40 l=4 as=11.6 ad=11.6 ps=80.58 pd=80.58
vsl dl OL 0
xldl dl dl aux aux sky130_fd_pr__pfet_01v8 w=40 l=4 as=11.6 ad=11.6 ps=80.58 pd=80.58

.control
set num_threads=1
save i(vsu) i(vsl) v(xdut.g1) v(xdut.g2)
set worst = 0

foreach idcval 0 5n -5n 15n -15n
  alterparam idc = $idcval
  reset
  tran 0.2u 3m 0 1u
  let out = i(vsu) - i(vsl)
  let tail1 = -v(xdut.g1)
  let tail2 = -v(xdut.g2)

  * case name, and which tails carry the step there
  let d = $idcval
  set point = _rest
  set waves = ( out tail1 tail2 )
  if d > 1n
    set point = _p5
    set waves = ( out tail2 )
  end
  if d > 10n
    set point = _p15
  end
  if d < -1n
    set point = _m5
    set waves = ( out tail1 )
  end
  if d < -10n
    set point = _m15
  end

  * windows, as sample masks (the step is at 100 us, maxstep 1 us)
  let before = (time ge 60u) * (time le 100u)
  let early = (time ge 10u) * (time le 30u)
  let after = time ge 110u
  let final = time ge 2.8m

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
end

echo "splitter_overshoot_pct = $worst"
.endc
.end
