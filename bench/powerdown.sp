pohsi power-down: supply current after 500 ms of EN low
* include
.include ip/pohsi.sp

* parameters
.param i0=0.5n

* sources
vdd vdd 0 {vdd}
ibias 0 ibias dc {i0}
ribias ibias 0 1T
cibias ibias 0 1p
iin 0 in dc 0
rin in 0 1T
cin in 0 1p

* mode inputs from sources behind 1 kOhm with 100 ns edges
* EN falls at 1 ms and rises again at `rise`. BW sits at bw.
.param en=1
.param rise=1
.param bw=0
ven en_src 0 pwl(0 {en*vdd} 1m {en*vdd} 1.0001m 0 {rise} 0 {rise+100n} {en*vdd})
ren en_src en 1k
vbw bw_src 0 {bw*vdd}
rbw bw_src bw 1k

* device under test
xdut vdd 0 ibias in out en bw pohsi

* load, output current read as 1 V per nA
cload out 0 1p
rload out sense 100k
vsense sense load 0
vload load 0 {vload}
hread read 0 vsense 1e9

.control
set num_threads=1
* should Newton miss, the transient fallback runs 100 ms so that it ends in the powered state
optran 1 1 1 100u 100m 0

* EN low from 1 ms for 500 ms: the supply current settles as leakage takes the nodes that EN leaves
* floating, and the larger mean of the last two 10 ms windows is the figure
tran 1m 501m 0 1m
meas tran idd_late avg i(vdd) from=491m to=501m
meas tran idd_early avg i(vdd) from=481m to=491m
let idd_na = -1e9 * idd_late
let other = -1e9 * idd_early
if other > idd_na
  let idd_na = other
end
let drift_na = 1e9 * abs(idd_late - idd_early)
let vref_all = v(xdut.vref)
let vref_off = vref_all[length(vref_all) - 1]
echo "en_off_idd_na = $&idd_na"
echo "en_off_drift_na = $&drift_na"
echo "en_off_vref_v = $&vref_off"
.endc
.end
