* pohsi: third-order Sinh Bessel low-pass, 150 Hz
.subckt pohsi VDD VSS IBIAS IN OUT EN BW

* bias and reference, NB is the I0 diode node
xbias VDD VSS IBIAS vref pb io1 io2 io3 EN BW pohsi_bias

* input splitter into integrator 1
xsplit VDD VSS vref pb IBIAS IN n1u n1l pohsi_splitter

* integrator 1 (a): u - x1
*                                              XU  XL  OU1 OU2 OU3 OL1 OL2 OL3
xint1 VDD VSS vref pb IBIAS io1 n1u n1l n1l n2u VSS n1u n2l VSS pohsi_integrator

* integrator 2 (k): x1 - x3
xint2 VDD VSS vref pb IBIAS io2 n2u n2l n3u VSS VSS n3l VSS VSS pohsi_integrator

* integrator 3 (d): x2 - x3
xint3 VDD VSS vref pb IBIAS io3 n3u n3l n2l n3l yu n2u n3u yl pohsi_integrator

* output mirrors
xout VDD VSS pb IBIAS yu yl OUT pohsi_output

* estimated wire loads between blocks
cw_vref vref VSS 20f
cw_pb pb VSS 20f
cw_nb IBIAS VSS 20f
cw_io1 io1 VSS 10f
cw_io2 io2 VSS 10f
cw_io3 io3 VSS 10f
cw_n1u n1u VSS 10f
cw_n1l n1l VSS 10f
cw_n2u n2u VSS 10f
cw_n2l n2l VSS 10f
cw_n3u n3u VSS 10f
cw_n3l n3l VSS 10f
cw_yu yu VSS 10f
cw_yl yl VSS 10f
cw_in IN VSS 10f
cw_out OUT VSS 10f
cw_en EN VSS 10f
cw_bw BW VSS 10f
.ends pohsi
