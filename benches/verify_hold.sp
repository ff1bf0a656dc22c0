* verify of a matched word held
.include $ROOT/benches/efuse_static.spice
.include $ROOT/spice/array.spice
.include $ROOT/spice/ullage_top.spice

* fuse values
.param rfuse0=75 rfuse1=75 rfuse2=75 rfuse3=75 rfuse4=75 rfuse5=75
.param rfuse6=75 rfuse7=75 rfuse8=75 rfuse9=75 rfuse10=75 rfuse11=75
.param rfuse12=75 rfuse13=75 rfuse14=75 rfuse15=75 rfuse16=75 rfuse17=75
.param rfuse18=75 rfuse19=75 rfuse20=75 rfuse21=75 rfuse22=75 rfuse23=75

* supplies through 1 ohm; pin buffers on a supply of their own
VDDS vdd_s 0 {vdd}
RDDS vdd_s vdd 1
VPGS vpgm_s 0 {vpgm}
RPGS vpgm_s vpgm 1
VBUF vbuf 0 {vdd}

* pins from kit buffers
VCLK clk_s 0 pulse(0 {vdd} 2.45n 0.1n 0.1n 2.4n 5n)
XBCLK clk_s 0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_2
VRST_N rst_n_s 0 pwl(0 0 5n 0 5.1n {vdd})
XBRST_N rst_n_s 0 0 vbuf vbuf rst_n sky130_fd_sc_hd__buf_2
VRD rd_s 0 pwl(0 0 10n 0 10.1n {vdd} 1040n {vdd} 1040.1n 0)
XBRD rd_s 0 0 vbuf vbuf rd sky130_fd_sc_hd__buf_2
VTM_EN tm_en_s 0 pwl(0 0 10n 0 10.1n {vdd} 1040n {vdd} 1040.1n 0)
XBTM_EN tm_en_s 0 0 vbuf vbuf tm_en sky130_fd_sc_hd__buf_2
VPGM pgm_s 0 pwl(0 0)
XBPGM pgm_s 0 0 vbuf vbuf pgm sky130_fd_sc_hd__buf_2
VA0 a0_s 0 pwl(0 0)
XBA0 a0_s 0 0 vbuf vbuf a0 sky130_fd_sc_hd__buf_2
VA1 a1_s 0 pwl(0 0)
XBA1 a1_s 0 0 vbuf vbuf a1 sky130_fd_sc_hd__buf_2
VA2 a2_s 0 pwl(0 0)
XBA2 a2_s 0 0 vbuf vbuf a2 sky130_fd_sc_hd__buf_2
VA3 a3_s 0 pwl(0 0)
XBA3 a3_s 0 0 vbuf vbuf a3 sky130_fd_sc_hd__buf_2
VA4 a4_s 0 pwl(0 0)
XBA4 a4_s 0 0 vbuf vbuf a4 sky130_fd_sc_hd__buf_2
VDIN din_s 0 pwl(0 0)
XBDIN din_s 0 0 vbuf vbuf din sky130_fd_sc_hd__buf_2

* device under test
XTOP vdd vpgm 0 clk rst_n rd tm_en pgm a0 a1 a2 a3 a4 din
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 dout16 dout17 dout18 dout19 dout20 dout21 dout22 dout23 pfb ullage_top

* loads: a kit flip-flop input and 20 fF on each DOUT, 0.5 pF on PFB
XLD0 clk dout0 0 0 vbuf vbuf q0 sky130_fd_sc_hd__dfxtp_1
CLD0 dout0 0 20f
XLD1 clk dout1 0 0 vbuf vbuf q1 sky130_fd_sc_hd__dfxtp_1
CLD1 dout1 0 20f
XLD2 clk dout2 0 0 vbuf vbuf q2 sky130_fd_sc_hd__dfxtp_1
CLD2 dout2 0 20f
XLD3 clk dout3 0 0 vbuf vbuf q3 sky130_fd_sc_hd__dfxtp_1
CLD3 dout3 0 20f
XLD4 clk dout4 0 0 vbuf vbuf q4 sky130_fd_sc_hd__dfxtp_1
CLD4 dout4 0 20f
XLD5 clk dout5 0 0 vbuf vbuf q5 sky130_fd_sc_hd__dfxtp_1
CLD5 dout5 0 20f
XLD6 clk dout6 0 0 vbuf vbuf q6 sky130_fd_sc_hd__dfxtp_1
CLD6 dout6 0 20f
XLD7 clk dout7 0 0 vbuf vbuf q7 sky130_fd_sc_hd__dfxtp_1
CLD7 dout7 0 20f
XLD8 clk dout8 0 0 vbuf vbuf q8 sky130_fd_sc_hd__dfxtp_1
CLD8 dout8 0 20f
XLD9 clk dout9 0 0 vbuf vbuf q9 sky130_fd_sc_hd__dfxtp_1
CLD9 dout9 0 20f
XLD10 clk dout10 0 0 vbuf vbuf q10 sky130_fd_sc_hd__dfxtp_1
CLD10 dout10 0 20f
XLD11 clk dout11 0 0 vbuf vbuf q11 sky130_fd_sc_hd__dfxtp_1
CLD11 dout11 0 20f
XLD12 clk dout12 0 0 vbuf vbuf q12 sky130_fd_sc_hd__dfxtp_1
CLD12 dout12 0 20f
XLD13 clk dout13 0 0 vbuf vbuf q13 sky130_fd_sc_hd__dfxtp_1
CLD13 dout13 0 20f
XLD14 clk dout14 0 0 vbuf vbuf q14 sky130_fd_sc_hd__dfxtp_1
CLD14 dout14 0 20f
XLD15 clk dout15 0 0 vbuf vbuf q15 sky130_fd_sc_hd__dfxtp_1
CLD15 dout15 0 20f
XLD16 clk dout16 0 0 vbuf vbuf q16 sky130_fd_sc_hd__dfxtp_1
CLD16 dout16 0 20f
XLD17 clk dout17 0 0 vbuf vbuf q17 sky130_fd_sc_hd__dfxtp_1
CLD17 dout17 0 20f
XLD18 clk dout18 0 0 vbuf vbuf q18 sky130_fd_sc_hd__dfxtp_1
CLD18 dout18 0 20f
XLD19 clk dout19 0 0 vbuf vbuf q19 sky130_fd_sc_hd__dfxtp_1
CLD19 dout19 0 20f
XLD20 clk dout20 0 0 vbuf vbuf q20 sky130_fd_sc_hd__dfxtp_1
CLD20 dout20 0 20f
XLD21 clk dout21 0 0 vbuf vbuf q21 sky130_fd_sc_hd__dfxtp_1
CLD21 dout21 0 20f
XLD22 clk dout22 0 0 vbuf vbuf q22 sky130_fd_sc_hd__dfxtp_1
CLD22 dout22 0 20f
XLD23 clk dout23 0 0 vbuf vbuf q23 sky130_fd_sc_hd__dfxtp_1
CLD23 dout23 0 20f
CPFB pfb 0 0.5p

.control
set num_threads=1
save v(xtop.comp_en) v(pfb) v(vdd)
tran 250p 1042.5n
let half = v(vdd)[0] / 2
let missing = 0
let rise = -1e+30
meas tran rise when v(xtop.comp_en)=$&half rise=1
let missing = missing + (rise lt -1e+29)
let until = rise + 1000n
let lowest = -1e+30
meas tran lowest min v(pfb) from=$&rise to=$&until
let missing = missing + (lowest lt -1e+29)
let ratio = lowest / v(vdd)[0]
if missing > 0
  echo "pfb_min_ratio = unmeasured"
else
  echo "pfb_min_ratio = $&ratio"
end
.endc
.end
