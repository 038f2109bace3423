pohsi source and drain junctions at rest and at the m = 30 peaks
* include
.include ip/pohsi.sp

* parameters
.param i0=0.5n
.param idc=0

* sources
vdd vdd 0 {vdd}
ibias 0 ibias dc {i0}
ribias ibias 0 1T
cibias ibias 0 1p
iin 0 in dc 0 pwl(0 0 10m 0 12m {idc})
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

* load
cload out 0 1p
rload out sense 100k
vsense sense load 0
vload load 0 {vload}

* Every case starts from zero with the supply on (uic) and settles in a transient, because Newton's
* operating point can fail on the drawn integrator, and the measurement refuses a transient fallback.
* The filter settles within 6 ms of power-up; the input ramps at 10 ms and show reads 40 ms.
* Only that last point is read, so steps of up to 200 us are allowed. At that step the trapezoidal
* rule leaves the 100 ns output pole ringing from point to point by about 0.03 pA, so the output
* current is read as the mean of the last two points.
* BSIM4 prints vbs and vds with the PMOS signs turned, so a positive vbs, or vbs - vds, is a
* forward-biased source or drain junction in either polarity. tools/junctions.py reads them.
.control
set num_threads=1
save vsense#branch
tran 10u 40m 0 200u uic
echo "case rest" > junctions.txt
show m : vbs vds >> junctions.txt
let last = length(i(vsense)) - 1
let out_rest_na = mean(i(vsense)[last - 1, last]) / 1n
echo "junction_out_rest_na = $&out_rest_na"

alterparam idc = 15n
reset
tran 10u 40m 0 200u uic
echo "case plus" >> junctions.txt
show m : vbs vds >> junctions.txt
let last = length(i(vsense)) - 1
let out_plus_na = mean(i(vsense)[last - 1, last]) / 1n
echo "junction_out_plus_na = $&out_plus_na"

alterparam idc = -15n
reset
tran 10u 40m 0 200u uic
echo "case minus" >> junctions.txt
show m : vbs vds >> junctions.txt
let last = length(i(vsense)) - 1
let out_minus_na = mean(i(vsense)[last - 1, last]) / 1n
echo "junction_out_minus_na = $&out_minus_na"
.endc
.end
