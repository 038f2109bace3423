* output_dc: output stage transfer from a geometric-mean phase pair

* parameters
.param i0 = 500p
.csparam i0 = 500p

* sources
VDD vdd 0 {vdd}
I0 0 nb {i0}
RNB nb 0 1T
CNB nb 0 1p

* phase pair, u_U - u_L = v(diff) nA and u_U u_L = (0.5 nA)^2, plus a step on one phase
VDIFF diff 0 0
VSTEPU step_u 0 0
VSTEPL step_l 0 0
VPHASE phase_supply 0 {vdd}
BU phase_supply diode_u I = 1n * (v(diff) / 2 + sqrt(v(diff) * v(diff) / 4 + 0.25) + v(step_u))
BL phase_supply diode_l I = 1n * (-v(diff) / 2 + sqrt(v(diff) * v(diff) / 4 + 0.25) + v(step_l))
IACU 0 diode_u dc 0 ac 0
IACL 0 diode_l dc 0 ac 0

* integrator 3's phase copies, sinking from IU and IL
XMU0 diode_u diode_u 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMU3 copy_u diode_u 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58
XML0 diode_l diode_l 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58
XML3 copy_l diode_l 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58
* Gains are taken against the current each copy really sinks, because a copy at the IU level runs
* 2 to 7% off its diode, as it does in the filter, where the loop copies share that error.
VIU iu copy_u 0
VIL il copy_l 0
CU iu 0 10f
CL il 0 10f

* bias block on its own supply, so VDD carries the output stage alone
VDDB vdd_bias 0 {vdd}
* mode inputs: EN high (on) and BW low (150 Hz) unless a row sets them, each from a source behind 1 kOhm
.param en=1
.param bw=0
ven en_src 0 {en*vdd}
ren en_src en 1k
vbw bw_src 0 {bw*vdd}
rbw bw_src bw 1k

XBIAS vdd_bias 0 nb vref pb io1 io2 io3 en bw pohsi_bias
VIO1 io1 0 {vdd-1}
VIO2 io2 0 {vdd-1}
VIO3 io3 0 {vdd-1}

* device under test
XDUT vdd 0 pb nb iu il out pohsi_output

* load
ROUT out out_load 100k
COUT out out_load 1p
VSENSE out_load load 0
VLOAD load 0 {vload}

* control
.control
set num_threads=1
save vdd diff vsense#branch vdd#branch viu#branch vil#branch iu il out xdut.upper_out xdut.lower_out xdut.turn_out xdut.upper_gate xdut.lower_gate
* should Newton miss, the transient fallback runs 100 ms so that it ends in the powered state
optran 1 1 1 100u 100m 0
op
let op_rest_na = -i(vdd) / 1n
let iu_v = v(iu)
let il_v = v(il)
print iu_v il_v

* idle current from a short transient, checked against the operating point
tran 10u 2m
meas tran supply_avg avg vdd#branch from=1.5m to=2m
let output_rest_na = -supply_avg / 1n
let op_tran_rest_pct = 100 * abs(output_rest_na / op1.op_rest_na - 1)
print output_rest_na op_tran_rest_pct

dc vdiff -15 15 0.25
let iout = i(vsense)
let ideal = i(viu) - i(vil)
let err = abs(iout - ideal)
meas dc offset_a find iout at=0
meas dc ip find iout at=0.5
meas dc im find iout at=-0.5
meas dc ideal_p find ideal at=0.5
meas dc ideal_m find ideal at=-0.5
let output_offset_pa = offset_a / 1p
let output_gain = (ip - im) / (ideal_p - ideal_m)
let output_error_pct_i0 = 100 * vecmax(err) / i0
let fit_err = abs(iout - offset_a - output_gain * ideal)
let output_linearity_pct_i0 = 100 * vecmax(fit_err) / i0
print output_gain output_offset_pa output_error_pct_i0 output_linearity_pct_i0

* smallest drain-source voltage of the output-side devices over the sweep
* The minimum falls on the phase that is nearly off, so it costs almost no accuracy.
let vsd_upper = v(vdd) - v(xdut.upper_out)
let vsd_upper_cascode = v(xdut.upper_out) - v(out)
let vsd_lower = v(vdd) - v(xdut.lower_out)
let vds_turn = v(xdut.turn_out)
let vds_turn_cascode = v(out) - v(xdut.turn_out)
let vds_shift_upper = v(xdut.upper_gate) - v(iu)
let vds_shift_lower = v(xdut.lower_gate) - v(il)
let output_headroom_mv = 1000 * min(min(min(vecmin(vsd_upper), vecmin(vsd_upper_cascode)), min(vecmin(vsd_lower), vecmin(vds_turn))), vecmin(vds_turn_cascode))
let output_headroom_mv = min(output_headroom_mv, 1000 * min(vecmin(vds_shift_upper), vecmin(vds_shift_lower)))
print output_headroom_mv

* gain of each phase path, one phase stepped from rest to 15 nA
dc vstepu 0 14.5 0.5
let iout_u = i(vsense)
let sunk_u = i(viu)
let last = length(iout_u) - 1
let output_gain_u = (iout_u[last] - iout_u[0]) / (sunk_u[last] - sunk_u[0])
print output_gain_u
dc vstepl 0 14.5 0.5
let iout_l = i(vsense)
let sunk_l = i(vil)
let last = length(iout_l) - 1
let output_gain_l = (iout_l[0] - iout_l[last]) / (sunk_l[last] - sunk_l[0])
let output_balance_pct = 100 * (dc2.output_gain_u - output_gain_l)
let output_gain_error_pct = 100 * max(abs(dc2.output_gain_u - 1), abs(output_gain_l - 1))
print output_gain_l output_balance_pct output_gain_error_pct

* pole and delay of each phase path at rest
alter vdiff dc = 0
alter iacu acmag = 1
ac dec 20 10 1meg
let gain_u = mag(i(vsense)) / mag(i(viu))
let phase_u = cph(i(vsense) / i(viu))
meas ac output_gain_u_small find gain_u at=10
meas ac pole_u_hz when gain_u = 0.7071
meas ac phase_u_150 find phase_u at=150
let output_delay_u_us = -1e6 * phase_u_150 / (2 * pi * 150)
print pole_u_hz output_delay_u_us
alter iacu acmag = 0
alter iacl acmag = 1
ac dec 20 10 1meg
let gain_l = mag(i(vsense)) / mag(i(vil))
let phase_l = cph(-1 * i(vsense) / i(vil))
meas ac output_gain_l_small find gain_l at=10
meas ac pole_l_hz when gain_l = 0.7071
meas ac phase_l_150 find phase_l at=150
let output_delay_l_us = -1e6 * phase_l_150 / (2 * pi * 150)
print pole_l_hz output_delay_l_us
.endc
.end
