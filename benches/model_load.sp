* load branch of 12 columns for the sensing model
* benches/model.py puts the kit header with mismatch, the cells and the parameters rwl,
* rnoise, strap_w and strap_l in front. Each column's X is ramped from one source, with
* a 0 V source of its own to take its current. The ramps are slow transients rather than
* DC sweeps, because the DC sweep needs gmin stepping at every point with these latches.

* supplies through 1 ohm
VDDS vdd_s 0 {vdd} ac 1
RDDS vdd_s vdd 1
VPGS vpgm_s 0 {vpgm}
RPGS vpgm_s vpgm 1

* read state: precharge off, strong load on, wordline at its boosted level
VRWL rwl 0 {rwl}
VSTR strong_n 0 0
VWEAK weak_n 0 {vdd}
VPRE blpre 0 0
VSAEN saen 0 0
VCLR dclr 0 {vdd}
VLOW low 0 0
VHIGH sl_pd 0 {vdd}

* periphery: reference, and the SL pull-down with a current ramp in place of the array
XREF vref vdd 0 sense_ref
XMK match pfb vdd 0 low match_keeper
XSLD sl vdd vpgm 0 sl_pd low clr_hv sl_driver
ISL 0 sl pwl(0 0 {ramp} 12m)

* one pitch of the met5 strap
ISTRAP 0 strap dc 1m
RSTRAP strap 0 sky130_fd_pr__res_generic_m5 w={strap_w} l={strap_l}

* columns on the swept X
VXS xs 0 pwl(0 0 {ramp} {0.7*vdd})
VX0 xs x0 0
XS0 x0 vdd vpgm 0 rwl blpre strong_n weak_n saen dclr low clr_hv low low match vref dout0 slice
XL0 dout0 0 0 vdd vdd q0 sky130_fd_sc_hd__inv_1
VX1 xs x1 0
XS1 x1 vdd vpgm 0 rwl blpre strong_n weak_n saen dclr low clr_hv low low match vref dout1 slice
XL1 dout1 0 0 vdd vdd q1 sky130_fd_sc_hd__inv_1
VX2 xs x2 0
XS2 x2 vdd vpgm 0 rwl blpre strong_n weak_n saen dclr low clr_hv low low match vref dout2 slice
XL2 dout2 0 0 vdd vdd q2 sky130_fd_sc_hd__inv_1
VX3 xs x3 0
XS3 x3 vdd vpgm 0 rwl blpre strong_n weak_n saen dclr low clr_hv low low match vref dout3 slice
XL3 dout3 0 0 vdd vdd q3 sky130_fd_sc_hd__inv_1
VX4 xs x4 0
XS4 x4 vdd vpgm 0 rwl blpre strong_n weak_n saen dclr low clr_hv low low match vref dout4 slice
XL4 dout4 0 0 vdd vdd q4 sky130_fd_sc_hd__inv_1
VX5 xs x5 0
XS5 x5 vdd vpgm 0 rwl blpre strong_n weak_n saen dclr low clr_hv low low match vref dout5 slice
XL5 dout5 0 0 vdd vdd q5 sky130_fd_sc_hd__inv_1
VX6 xs x6 0
XS6 x6 vdd vpgm 0 rwl blpre strong_n weak_n saen dclr low clr_hv low low match vref dout6 slice
XL6 dout6 0 0 vdd vdd q6 sky130_fd_sc_hd__inv_1
VX7 xs x7 0
XS7 x7 vdd vpgm 0 rwl blpre strong_n weak_n saen dclr low clr_hv low low match vref dout7 slice
XL7 dout7 0 0 vdd vdd q7 sky130_fd_sc_hd__inv_1
VX8 xs x8 0
XS8 x8 vdd vpgm 0 rwl blpre strong_n weak_n saen dclr low clr_hv low low match vref dout8 slice
XL8 dout8 0 0 vdd vdd q8 sky130_fd_sc_hd__inv_1
VX9 xs x9 0
XS9 x9 vdd vpgm 0 rwl blpre strong_n weak_n saen dclr low clr_hv low low match vref dout9 slice
XL9 dout9 0 0 vdd vdd q9 sky130_fd_sc_hd__inv_1
VX10 xs x10 0
XS10 x10 vdd vpgm 0 rwl blpre strong_n weak_n saen dclr low clr_hv low low match vref dout10 slice
XL10 dout10 0 0 vdd vdd q10 sky130_fd_sc_hd__inv_1
VX11 xs x11 0
XS11 x11 vdd vpgm 0 rwl blpre strong_n weak_n saen dclr low clr_hv low low match vref dout11 slice
XL11 dout11 0 0 vdd vdd q11 sky130_fd_sc_hd__inv_1

* a column on its fuse at the threshold, sampling, for the noise run
RFN xn 0 {rnoise}
XSN xn vdd vpgm 0 rwl blpre strong_n weak_n saen dclr low clr_hv low low match vref doutn slice
XLN doutn 0 0 vdd vdd qn sky130_fd_sc_hd__inv_1
.end
