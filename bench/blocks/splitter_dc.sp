splitter dc transfer, geometric-mean law and saturation margins, IIN from -15 to 15 nA

* parameters
.param i0 = 0.5n

* supplies, the splitter on its own so that its rest current can be read
vdd VDD 0 {vdd}
vsplit VSPLIT 0 {vdd}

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

* input source, 1 TOhm || 1 pF: from rest down to -15 nA, then a staircase of 1 nA steps held 2 ms each
* Newton's operating point away from rest can fail at fast on the drawn integrator, and a dc sweep
* then returns garbage at some points, so the transfer is walked in a transient instead.
biin 0 src i = time < 4.1m ? -15n * min(1, max(0, (time - 0.5m) / 3m)) : -15n + 1n * min(30, floor((time - 4.1m) / 2m))
rsrc src 0 1T
csrc src 0 1p
vsin src IN 0

* device under test
xdut VSPLIT 0 vref pb nb IN OU OL pohsi_splitter

* integrator 1 as wired at the top level
vsu xu1 OU 0
vsl xl1 OL 0
xi1 VDD 0 vref pb nb io1 xu1 xl1 xl1 xu2 0 xu1 xl2 0 pohsi_integrator

* integrator 2, lossy, so its X nodes sit at I_DC
xi2 VDD 0 vref pb nb io2 xu2 xl2 xl2 0 0 xu2 0 0 pohsi_integrator

.control
set num_threads=1
save i(vsin) i(vsu) i(vsl) i(vsplit) v(IN) v(vref) v(OU) v(OL) v(VSPLIT) v(xu1) v(xl1) v(xu2) v(xl2)
+ v(xdut.s1) v(xdut.nl2) v(xdut.s2) v(xdut.d2) v(xdut.d3) v(xdut.tu) v(xdut.ku) v(xdut.kl) v(xdut.kf)
* should Newton miss, the transient fallback runs 100 ms so that it ends in the powered state
optran 1 1 1 100u 100m 0
tran 2m 66m 0 20u

* the end of each 2 ms level, -15 to 15 nA, as a sweep of 31 points
linearize
let iinto = i(vsin)[3,33]

* copy error and geometric mean
let uu = i(vsu)[3,33]
let ul = i(vsl)[3,33]
let err = abs(uu - ul - iinto) / 0.5n * 100
let gm = uu * ul / (0.5n * 0.5n) - 1
let near = abs(iinto) le 5.01n
let e5 = vecmax(err * near)
let e15 = vecmax(err)
let g5 = 100 * vecmax(abs(gm) * near)
let elo = err[0]
let ehi = err[30]
let g15 = 100 * vecmax(abs(gm))

* copy error at the m = 30 peaks, in % of the input, worst of the two signs
let copylo = abs(uu[0] - ul[0] - iinto[0]) / abs(iinto[0]) * 100
let copyhi = abs(uu[30] - ul[30] - iinto[30]) / abs(iinto[30]) * 100
let copy = copylo
if copyhi > copy
  let copy = copyhi
end

* rest point, sample 15 is IIN = 0
let rest = 15
let uurest = uu[rest] / 1n
let ulrest = ul[rest] / 1n
let vin = v(IN)[3,33]
let vinrest = vin[rest]
let vinlo = vin[0]
let vinhi = vin[30]
let idd = -i(vsplit)[3,33]
let iddrest = idd[rest] / 1n
let vrefrest = v(vref)[rest + 3]

* saturation margins over the sweep, 0.12 V (five VT) each
let top = v(VSPLIT)
let mtail1 = vecmin(top - v(xdut.s1)) - 0.12
let mtail2 = vecmin(top - v(xdut.s2)) - 0.12
let mp2 = vecmin(v(xdut.s1) - v(xdut.d2)) - 0.12
let mp1c = vecmin(v(xdut.s1) - v(xdut.nl2)) - 0.12
let mp3 = vecmin(v(xdut.s2) - v(xdut.d3)) - 0.12
let mp4 = vecmin(v(xdut.s2) - v(xdut.tu)) - 0.12
let mforce2 = vecmin(v(xdut.d2)) - 0.12
let mforce3 = vecmin(v(xdut.d3)) - 0.12
let msinku = vecmin(v(OU) - v(xdut.ku)) - 0.12
let msinkl = vecmin(v(OL) - v(xdut.kl)) - 0.12
let mfeed = vecmin(v(IN) - v(xdut.kf)) - 0.12

* X nodes, where integrator 1's own copies need 0.12 V over VSS and the splitter's self-cascoded
* sinks need 0.12 V over their middle node
let xcopy = vecmin(v(xu1)) - 0.12
foreach node v(xl1) v(xu2) v(xl2)
  let other = vecmin($node) - 0.12
  if other < xcopy
    let xcopy = other
  end
end
let xmargin = xcopy
if msinku < xmargin
  let xmargin = msinku
end
if msinkl < xmargin
  let xmargin = msinkl
end
let xrest = v(xu1)[rest + 3]
let xmin = vecmin(v(xu1))

let margin = mtail1
foreach m mtail2 mp1c mp2 mp3 mp4 mforce2 mforce3 msinku msinkl mfeed
  if $m < margin
    let margin = $m
  end
end

echo "splitter_err5_pct = $&e5"
echo "splitter_err15_pct = $&e15"
echo "splitter_err_m15_pct = $&elo"
echo "splitter_err_p15_pct = $&ehi"
echo "splitter_copy_err_m15_pct = $&copylo"
echo "splitter_copy_err_p15_pct = $&copyhi"
echo "splitter_copy_err_pct = $&copy"
echo "splitter_gm_err5_pct = $&g5"
echo "splitter_gm_err15_pct = $&g15"
echo "splitter_uu_rest_na = $&uurest"
echo "splitter_ul_rest_na = $&ulrest"
echo "splitter_in_rest_v = $&vinrest"
echo "splitter_in_min15_v = $&vinlo"
echo "splitter_in_max15_v = $&vinhi"
echo "splitter_vref_v = $&vrefrest"
echo "splitter_idd_rest_na = $&iddrest"
echo "splitter_margin_tail1_v = $&mtail1"
echo "splitter_margin_tail2_v = $&mtail2"
echo "splitter_margin_p1c_v = $&mp1c"
echo "splitter_margin_p2_v = $&mp2"
echo "splitter_margin_p3_v = $&mp3"
echo "splitter_margin_p4_v = $&mp4"
echo "splitter_margin_force2_v = $&mforce2"
echo "splitter_margin_force3_v = $&mforce3"
echo "splitter_margin_sinku_v = $&msinku"
echo "splitter_margin_sinkl_v = $&msinkl"
echo "splitter_margin_feedback_v = $&mfeed"
echo "splitter_margin_v = $&margin"
echo "x_rest_v = $&xrest"
echo "x_min_v = $&xmin"
echo "x_copy_margin_v = $&xcopy"
echo "x_node_margin_v = $&xmargin"
.endc
.end
