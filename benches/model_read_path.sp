* read path of 12 columns for the sensing model
* benches/model.py puts the kit header with mismatch, the cells, the fuse values, the
* control sources of its read schedule (blpre_s rwl_en_s strong_s weak_s saen_s) and the
* wordline load rwl_share in front.

* supplies through 1 ohm
VDDS vdd_s 0 {vdd}
RDDS vdd_s vdd 1
VPGS vpgm_s 0 {vpgm}
RPGS vpgm_s vpgm 1
VLOW low_s 0 0
VHIGH high_s 0 {vdd}
* DOUT cleared before the first read
VCLR dclr_s 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)

* array line drivers as in the top level
XBPRE blpre_s 0 0 vdd vdd blpre sky130_fd_sc_hd__buf_8
XBSTR strong_s 0 0 vdd vdd strong_n sky130_fd_sc_hd__buf_16
XBWEAK weak_s 0 0 vdd vdd weak_n sky130_fd_sc_hd__buf_16
XBRWL rwl_en_s 0 0 vdd vdd rwl_en sky130_fd_sc_hd__buf_4
XBSAEN saen_s 0 0 vdd vdd saen sky130_fd_sc_hd__buf_8
XBCMP low_s 0 0 vdd vdd comp_en sky130_fd_sc_hd__buf_4
XBCLR dclr_s 0 0 vdd vdd dclr sky130_fd_sc_hd__buf_4
XBPD high_s 0 0 vdd vdd sl_pd sky130_fd_sc_hd__buf_2
XBPG low_s 0 0 vdd vdd sl_pgm sky130_fd_sc_hd__buf_2
XBCOL low_s 0 0 vdd vdd pgm_col sky130_fd_sc_hd__buf_2
XBDAT low_s 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

* periphery
XSLD sl vdd vpgm 0 sl_pd sl_pgm clr_hv sl_driver
XRWL rwl vdd 0 rwl_en rwl_boost
XREF vref vdd 0 sense_ref
XMK match pfb vdd 0 comp_en match_keeper
CPFB pfb 0 0.5p

* columns: fuse, slice, DOUT load
RF0 sl x0 {rfuse0}
XS0 x0 vdd vpgm 0 rwl blpre strong_n weak_n saen dclr pgm_col clr_hv pd comp_en match vref dout0 slice
XL0 dout0 0 0 vdd vdd q0 sky130_fd_sc_hd__inv_1
CL0 dout0 0 20f
RF1 sl x1 {rfuse1}
XS1 x1 vdd vpgm 0 rwl blpre strong_n weak_n saen dclr pgm_col clr_hv pd comp_en match vref dout1 slice
XL1 dout1 0 0 vdd vdd q1 sky130_fd_sc_hd__inv_1
CL1 dout1 0 20f
RF2 sl x2 {rfuse2}
XS2 x2 vdd vpgm 0 rwl blpre strong_n weak_n saen dclr pgm_col clr_hv pd comp_en match vref dout2 slice
XL2 dout2 0 0 vdd vdd q2 sky130_fd_sc_hd__inv_1
CL2 dout2 0 20f
RF3 sl x3 {rfuse3}
XS3 x3 vdd vpgm 0 rwl blpre strong_n weak_n saen dclr pgm_col clr_hv pd comp_en match vref dout3 slice
XL3 dout3 0 0 vdd vdd q3 sky130_fd_sc_hd__inv_1
CL3 dout3 0 20f
RF4 sl x4 {rfuse4}
XS4 x4 vdd vpgm 0 rwl blpre strong_n weak_n saen dclr pgm_col clr_hv pd comp_en match vref dout4 slice
XL4 dout4 0 0 vdd vdd q4 sky130_fd_sc_hd__inv_1
CL4 dout4 0 20f
RF5 sl x5 {rfuse5}
XS5 x5 vdd vpgm 0 rwl blpre strong_n weak_n saen dclr pgm_col clr_hv pd comp_en match vref dout5 slice
XL5 dout5 0 0 vdd vdd q5 sky130_fd_sc_hd__inv_1
CL5 dout5 0 20f
RF6 sl x6 {rfuse6}
XS6 x6 vdd vpgm 0 rwl blpre strong_n weak_n saen dclr pgm_col clr_hv pd comp_en match vref dout6 slice
XL6 dout6 0 0 vdd vdd q6 sky130_fd_sc_hd__inv_1
CL6 dout6 0 20f
RF7 sl x7 {rfuse7}
XS7 x7 vdd vpgm 0 rwl blpre strong_n weak_n saen dclr pgm_col clr_hv pd comp_en match vref dout7 slice
XL7 dout7 0 0 vdd vdd q7 sky130_fd_sc_hd__inv_1
CL7 dout7 0 20f
RF8 sl x8 {rfuse8}
XS8 x8 vdd vpgm 0 rwl blpre strong_n weak_n saen dclr pgm_col clr_hv pd comp_en match vref dout8 slice
XL8 dout8 0 0 vdd vdd q8 sky130_fd_sc_hd__inv_1
CL8 dout8 0 20f
RF9 sl x9 {rfuse9}
XS9 x9 vdd vpgm 0 rwl blpre strong_n weak_n saen dclr pgm_col clr_hv pd comp_en match vref dout9 slice
XL9 dout9 0 0 vdd vdd q9 sky130_fd_sc_hd__inv_1
CL9 dout9 0 20f
RF10 sl x10 {rfuse10}
XS10 x10 vdd vpgm 0 rwl blpre strong_n weak_n saen dclr pgm_col clr_hv pd comp_en match vref dout10 slice
XL10 dout10 0 0 vdd vdd q10 sky130_fd_sc_hd__inv_1
CL10 dout10 0 20f
RF11 sl x11 {rfuse11}
XS11 x11 vdd vpgm 0 rwl blpre strong_n weak_n saen dclr pgm_col clr_hv pd comp_en match vref dout11 slice
XL11 dout11 0 0 vdd vdd q11 sky130_fd_sc_hd__inv_1
CL11 dout11 0 20f

* Load RWL with the wordline devices and wiring of the 12 columns that are not simulated
* here, because the booster drives 24 in the array and its level sets MN2's resistance.
* benches/model.py writes rwl_share from the slice in the netlist that runs: its devices
* gated by RWL, channels at mid-rail as in a read, and its capacitance on RWL.
VMID mid 0 {vdd / 2}
XSH0 rwl mid 0 rwl_share
XSH1 rwl mid 0 rwl_share
XSH2 rwl mid 0 rwl_share
XSH3 rwl mid 0 rwl_share
XSH4 rwl mid 0 rwl_share
XSH5 rwl mid 0 rwl_share
XSH6 rwl mid 0 rwl_share
XSH7 rwl mid 0 rwl_share
XSH8 rwl mid 0 rwl_share
XSH9 rwl mid 0 rwl_share
XSH10 rwl mid 0 rwl_share
XSH11 rwl mid 0 rwl_share
.end
