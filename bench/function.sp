pohsi two-tone function test
* include
.include ip/pohsi.sp

* parameters
.param i0=0.5n

* sources
vdd vdd 0 {vdd}
ibias 0 ibias dc {i0}
ribias ibias 0 1T
cibias ibias 0 1p
ilow 0 in dc 0 sin(0 {5*i0} 10 0 0 0)
ihigh 0 in dc 0 sin(0 {5*i0} 1.5k 0 0 0)
rin in 0 1T
cin in 0 1p

* mode inputs: EN high (on) and BW low (150 Hz) unless a row sets them, each from a source behind 1 kOhm
.param en=1
.param bw=0
ven en_src 0 {en*vdd}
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
save v(read) v(xdut.vref)
* should Newton miss, the transient fallback runs 100 ms so that it ends in the powered state
optran 1 1 1 100u 100m 0
tran 10u 120m 0 20u
let out = v(read)
let vref = v(xdut.vref)
wrdata function.txt out vref
meas tran vref_min min v(xdut.vref) from=20m to=120m
meas tran vref_max max v(xdut.vref) from=20m to=120m
let vref_swing_mv = (vref_max - vref_min) * 1e3
echo "vref_swing_mv = $&vref_swing_mv"
.endc
.end
