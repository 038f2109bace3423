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
iin 0 in dc 0 pwl(0 0 1m 0 3m {idc})
rin in 0 1T
cin in 0 1p

* device under test
xdut vdd 0 ibias in out pohsi

* load
cload out 0 1p
rload out sense 100k
vsense sense load 0
vload load 0 {vload}

* The peaks are reached from rest in a transient, because Newton's operating point at +15 nA can
* fail at the hot corners on the drawn integrator. show then reads the last time point.
* BSIM4 prints vbs and vds with the PMOS signs turned, so a positive vbs, or vbs - vds, is a
* forward-biased source or drain junction in either polarity. tools/junctions.py reads them.
.control
set num_threads=1
save vsense#branch
op
echo "case rest" > junctions.txt
show m : vbs vds >> junctions.txt
let out_rest_na = i(vsense) / 1n
echo "junction_out_rest_na = $&out_rest_na"

alterparam idc = 15n
reset
tran 10u 25m 0 50u
echo "case plus" >> junctions.txt
show m : vbs vds >> junctions.txt
let out_plus_na = i(vsense)[length(i(vsense)) - 1] / 1n
echo "junction_out_plus_na = $&out_plus_na"

alterparam idc = -15n
reset
tran 10u 25m 0 50u
echo "case minus" >> junctions.txt
show m : vbs vds >> junctions.txt
let out_minus_na = i(vsense)[length(i(vsense)) - 1] / 1n
echo "junction_out_minus_na = $&out_minus_na"
.endc
.end
