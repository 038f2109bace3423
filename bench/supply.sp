pohsi corner frequency against supply
* include
.include ip/pohsi.sp

* sources
* the supply is a parameter, so that each level gets its own settled state (tools/settled.py --cases)
.param vsupply={vdd}
vdd vdd 0 {vsupply}
ibias 0 ibias dc 0.5n
ribias ibias 0 1T
cibias ibias 0 1p
iin 0 in dc 0 ac 1n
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
save v(read)
* should Newton miss, the transient fallback runs 100 ms so that it ends in the powered state
optran 1 1 1 100u 100m 0

* low supply
alterparam vsupply = 1.62
reset
ac dec 50 1 10k
meas ac gain_low find vdb(read) at=10
let edge = gain_low - 3
meas ac f3db_low when vdb(read)=edge fall=1
* a vector lives in its analysis' plot, so keep the figure as a variable
set low = $&f3db_low

* high supply
alterparam vsupply = 1.98
reset
ac dec 50 1 10k
meas ac gain_high find vdb(read) at=10
let edge = gain_high - 3
meas ac f3db_high when vdb(read)=edge fall=1

let shift = 100 * (f3db_high - $low) / $low
echo "f3db_low_hz = $low"
echo "f3db_high_hz = $&f3db_high"
echo "f3db_supply_shift_pct = $&shift"
.endc
.end
