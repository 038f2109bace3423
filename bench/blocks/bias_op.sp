* bias_op: bias currents, VREF and rest current

* sources
VDD vdd 0 {vdd}
VLOADSUP vdd_load 0 {vdd}
I0 0 nb 500p
RNB nb 0 1T
CNB nb 0 1p

* mode inputs: EN high (on) and BW low (150 Hz) unless a row sets them, each from a source behind 1 kOhm
.param en=1
.param bw=0
ven en_src 0 {en*vdd}
ren en_src en 1k
vbw bw_src 0 {bw*vdd}
rbw bw_src bw 1k

* device under test
XDUT vdd 0 nb vref pb io1 io2 io3 en bw pohsi_bias

* loads
* integrator IO nodes sit 0 to 0.2 V above VREF
EIO io_ref 0 vref 0 1
VIO1 io1 io_ref 0.1
VIO2 io2 io_ref 0.1
VIO3 io3 io_ref 0.1
XPL pb_load pb vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
VPL pb_load 0 0.9

* control
.control
set num_threads=1
save vdd vref nb xdut.io2_low vdd#branch vio1#branch vio2#branch vio3#branch vpl#branch
* should Newton miss, the transient fallback runs 100 ms so that it ends in the powered state
optran 1 1 1 100u 100m 0
op

* NB diode current over I0
let inb = 0
let k = 1
while k <= 6
  let inb = inb + @m.xdut.xnb{$&k}.msky130_fd_pr__nfet_01v8[id]
  let k = k + 1
end
let bias_iref_error_pct = 100 * (inb / 500p - 1)

* branch currents
let io1_na = -i(vio1) / 1n
let io2_na = -i(vio2) / 1n
let io3_na = -i(vio3) / 1n
let io1_io2_ratio = io1_na / io2_na
let io3_io2_ratio = io3_na / io2_na
let pb_load_na = i(vpl) / 1n
let vref_v = v(vref)
let vx_v = v(vdd) - v(vref)
let op_nb_v = v(nb)
let io_sink_vds_mv = 1000 * v(xdut.io2_low)
print bias_iref_error_pct io1_na io2_na io3_na io1_io2_ratio io3_io2_ratio pb_load_na vref_v vx_v io_sink_vds_mv

* Io2 across the IO window
alter vio2 dc = 0
op
let io2_low_na = -i(vio2) / 1n
alter vio2 dc = 0.2
op
let io2_high_na = -i(vio2) / 1n
let io2_span_pct = 100 * abs(io2_high_na - op2.io2_low_na) / op1.io2_na
print io2_span_pct

* idle from a short transient
tran 10u 4m
meas tran supply_avg avg vdd#branch from=3m to=4m
meas tran vref_avg avg v(vref) from=3m to=4m
meas tran nb_avg avg v(nb) from=3m to=4m
let bias_rest_na = -supply_avg / 1n
let op_tran_vref_mv = 1000 * abs(vref_avg - op1.vref_v)
let op_tran_nb_mv = 1000 * abs(nb_avg - op1.op_nb_v)
print bias_rest_na op_tran_vref_mv op_tran_nb_mv
.endc
.end
