* power-up in both supply orders
.include $ROOT/benches/efuse_static.spice
.include $ROOT/spice/array.spice
.include $ROOT/spice/ullage_top.spice

* fuse values
.param rfuse0=75 rfuse1=75 rfuse2=75 rfuse3=75 rfuse4=75 rfuse5=75
.param rfuse6=75 rfuse7=75 rfuse8=75 rfuse9=75 rfuse10=75 rfuse11=75
.param rfuse12=75 rfuse13=75 rfuse14=75 rfuse15=75 rfuse16=75 rfuse17=75
.param rfuse18=75 rfuse19=75 rfuse20=75 rfuse21=75 rfuse22=75 rfuse23=75

* supplies through 1 ohm; pin buffers on a supply of their own
VDDS vdd_s 0 pwl(0 0 20n 0 120n {vdd} 300n {vdd} 350n 0 490n 0 590n {vdd})
RDDS vdd_s vdd 1
VPGS vpgm_s 0 pwl(0 0 150n 0 250n {vpgm} 300n {vpgm} 350n 0 380n 0 480n {vpgm})
RPGS vpgm_s vpgm 1
VBUF vbuf 0 pwl(0 0 20n 0 120n {vdd} 300n {vdd} 350n 0 490n 0 590n {vdd})

* pins from kit buffers
VCLK clk_s 0 0
XBCLK clk_s 0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_2
VRST_N rst_n_s 0 pwl(0 0)
XBRST_N rst_n_s 0 0 vbuf vbuf rst_n sky130_fd_sc_hd__buf_2
VRD rd_s 0 pwl(0 0)
XBRD rd_s 0 0 vbuf vbuf rd sky130_fd_sc_hd__buf_2
VTM_EN tm_en_s 0 pwl(0 0)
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
save v(xtop.xarray.xf0.im) v(xtop.xarray.xf1.im) v(xtop.xarray.xf2.im) v(xtop.xarray.xf3.im) v(xtop.xarray.xf4.im) v(xtop.xarray.xf5.im) v(xtop.xarray.xf6.im) v(xtop.xarray.xf7.im) v(xtop.xarray.xf8.im) v(xtop.xarray.xf9.im) v(xtop.xarray.xf10.im) v(xtop.xarray.xf11.im) v(xtop.xarray.xf12.im) v(xtop.xarray.xf13.im) v(xtop.xarray.xf14.im) v(xtop.xarray.xf15.im) v(xtop.xarray.xf16.im) v(xtop.xarray.xf17.im) v(xtop.xarray.xf18.im) v(xtop.xarray.xf19.im) v(xtop.xarray.xf20.im) v(xtop.xarray.xf21.im) v(xtop.xarray.xf22.im) v(xtop.xarray.xf23.im) v(vdd)
tran 500p 620n
let missing = 0
let peak0 = -1e+30
meas tran peak0 max v(xtop.xarray.xf0.im) from=0 to=620n
let missing = missing + (peak0 lt -1e+29)
let peak1 = -1e+30
meas tran peak1 max v(xtop.xarray.xf1.im) from=0 to=620n
let missing = missing + (peak1 lt -1e+29)
let peak2 = -1e+30
meas tran peak2 max v(xtop.xarray.xf2.im) from=0 to=620n
let missing = missing + (peak2 lt -1e+29)
let peak3 = -1e+30
meas tran peak3 max v(xtop.xarray.xf3.im) from=0 to=620n
let missing = missing + (peak3 lt -1e+29)
let peak4 = -1e+30
meas tran peak4 max v(xtop.xarray.xf4.im) from=0 to=620n
let missing = missing + (peak4 lt -1e+29)
let peak5 = -1e+30
meas tran peak5 max v(xtop.xarray.xf5.im) from=0 to=620n
let missing = missing + (peak5 lt -1e+29)
let peak6 = -1e+30
meas tran peak6 max v(xtop.xarray.xf6.im) from=0 to=620n
let missing = missing + (peak6 lt -1e+29)
let peak7 = -1e+30
meas tran peak7 max v(xtop.xarray.xf7.im) from=0 to=620n
let missing = missing + (peak7 lt -1e+29)
let peak8 = -1e+30
meas tran peak8 max v(xtop.xarray.xf8.im) from=0 to=620n
let missing = missing + (peak8 lt -1e+29)
let peak9 = -1e+30
meas tran peak9 max v(xtop.xarray.xf9.im) from=0 to=620n
let missing = missing + (peak9 lt -1e+29)
let peak10 = -1e+30
meas tran peak10 max v(xtop.xarray.xf10.im) from=0 to=620n
let missing = missing + (peak10 lt -1e+29)
let peak11 = -1e+30
meas tran peak11 max v(xtop.xarray.xf11.im) from=0 to=620n
let missing = missing + (peak11 lt -1e+29)
let peak12 = -1e+30
meas tran peak12 max v(xtop.xarray.xf12.im) from=0 to=620n
let missing = missing + (peak12 lt -1e+29)
let peak13 = -1e+30
meas tran peak13 max v(xtop.xarray.xf13.im) from=0 to=620n
let missing = missing + (peak13 lt -1e+29)
let peak14 = -1e+30
meas tran peak14 max v(xtop.xarray.xf14.im) from=0 to=620n
let missing = missing + (peak14 lt -1e+29)
let peak15 = -1e+30
meas tran peak15 max v(xtop.xarray.xf15.im) from=0 to=620n
let missing = missing + (peak15 lt -1e+29)
let peak16 = -1e+30
meas tran peak16 max v(xtop.xarray.xf16.im) from=0 to=620n
let missing = missing + (peak16 lt -1e+29)
let peak17 = -1e+30
meas tran peak17 max v(xtop.xarray.xf17.im) from=0 to=620n
let missing = missing + (peak17 lt -1e+29)
let peak18 = -1e+30
meas tran peak18 max v(xtop.xarray.xf18.im) from=0 to=620n
let missing = missing + (peak18 lt -1e+29)
let peak19 = -1e+30
meas tran peak19 max v(xtop.xarray.xf19.im) from=0 to=620n
let missing = missing + (peak19 lt -1e+29)
let peak20 = -1e+30
meas tran peak20 max v(xtop.xarray.xf20.im) from=0 to=620n
let missing = missing + (peak20 lt -1e+29)
let peak21 = -1e+30
meas tran peak21 max v(xtop.xarray.xf21.im) from=0 to=620n
let missing = missing + (peak21 lt -1e+29)
let peak22 = -1e+30
meas tran peak22 max v(xtop.xarray.xf22.im) from=0 to=620n
let missing = missing + (peak22 lt -1e+29)
let peak23 = -1e+30
meas tran peak23 max v(xtop.xarray.xf23.im) from=0 to=620n
let missing = missing + (peak23 lt -1e+29)
let peak = -1e+30
if peak0 gt peak
  let peak = peak0
end
if peak1 gt peak
  let peak = peak1
end
if peak2 gt peak
  let peak = peak2
end
if peak3 gt peak
  let peak = peak3
end
if peak4 gt peak
  let peak = peak4
end
if peak5 gt peak
  let peak = peak5
end
if peak6 gt peak
  let peak = peak6
end
if peak7 gt peak
  let peak = peak7
end
if peak8 gt peak
  let peak = peak8
end
if peak9 gt peak
  let peak = peak9
end
if peak10 gt peak
  let peak = peak10
end
if peak11 gt peak
  let peak = peak11
end
if peak12 gt peak
  let peak = peak12
end
if peak13 gt peak
  let peak = peak13
end
if peak14 gt peak
  let peak = peak14
end
if peak15 gt peak
  let peak = peak15
end
if peak16 gt peak
  let peak = peak16
end
if peak17 gt peak
  let peak = peak17
end
if peak18 gt peak
  let peak = peak18
end
if peak19 gt peak
  let peak = peak19
end
if peak20 gt peak
  let peak = peak20
end
if peak21 gt peak
  let peak = peak21
end
if peak22 gt peak
  let peak = peak22
end
if peak23 gt peak
  let peak = peak23
end
if missing > 0
  echo "fuse_current_ma = unmeasured"
else
  echo "fuse_current_ma = $&peak"
end
.endc
.end
