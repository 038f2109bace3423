pohsi wake-up after 100 ms of EN low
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
.param rise=101m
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
set wr_singlescale
set wr_vecnames
* should Newton miss, the transient fallback runs 100 ms so that it ends in the powered state
optran 1 1 1 100u 100m 0

* on, 100 ms low from 1 ms, then on again; settling judged against the last 5 ms
let band_gate = 1.49e-3
echo "nb $&band_gate" > bands.txt
echo "pb $&band_gate" >> bands.txt
echo "vref 0.005" >> bands.txt
echo "out 0.025" >> bands.txt
* 100 us steps lost the settling at tt, 1.62 V, 0 C (1000 ms against 15.5 ms), so the steps stay at 50 us
tran 50u 131m 0 50u
let nb = v(ibias)
let pb = v(xdut.pb)
let vref = v(xdut.vref)
let out = v(read)
let supply = i(vdd)
wrdata wake.txt nb pb vref out supply
.endc
.end
