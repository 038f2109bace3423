pohsi source and drain junctions at rest and at the m = 30 peaks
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

* device under test
xdut vdd 0 ibias in out pohsi

* load
cload out 0 1p
rload out sense 100k
vsense sense load 0
vload load 0 {vload}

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

alter iin dc = 15n
op
echo "case plus" >> junctions.txt
show m : vbs vds >> junctions.txt
let out_plus_na = i(vsense) / 1n
echo "junction_out_plus_na = $&out_plus_na"

alter iin dc = -15n
op
echo "case minus" >> junctions.txt
show m : vbs vds >> junctions.txt
let out_minus_na = i(vsense) / 1n
echo "junction_out_minus_na = $&out_minus_na"
.endc
.end
