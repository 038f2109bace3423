pohsi distortion of a 10 Hz tone
* include
.include ip/pohsi.sp

* parameters
.param mi=10
.param i0=0.5n

* sources
vdd vdd 0 {vdd}
ibias 0 ibias dc {i0}
ribias ibias 0 1T
cibias ibias 0 1p
iin 0 in dc 0 sin(0 {mi*i0} 10 0 0 0)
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
* The tone starts at the operating point and settles within 10 ms, so the window of 10 periods
* starts at 20 ms. A start at 50 ms read the same THD and residue to five digits.
tran 20u 120m 0 50u
let out = v(read)
let vref = v(xdut.vref)
wrdata thd.txt out vref
meas tran vref_min min v(xdut.vref) from=20m to=120m
meas tran vref_max max v(xdut.vref) from=20m to=120m
let vref_swing_mv = (vref_max - vref_min) * 1e3
echo "vref_swing_mv = $&vref_swing_mv"
.endc
.end
