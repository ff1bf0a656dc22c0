* access bench
.include $ROOT/benches/efuse_static.spice
.include $ROOT/spice/array.spice
.include $ROOT/spice/ullage_top.spice

* fuse values
.param rfuse0=75 rfuse1=75 rfuse2=10000 rfuse3=75 rfuse4=75 rfuse5=75
.param rfuse6=75 rfuse7=10000 rfuse8=10000 rfuse9=75 rfuse10=75 rfuse11=75
.param rfuse12=75 rfuse13=10000 rfuse14=75 rfuse15=75 rfuse16=75 rfuse17=75
.param rfuse18=10000 rfuse19=75 rfuse20=75 rfuse21=75 rfuse22=75 rfuse23=10000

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
VRD rd_s 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0)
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
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(dout16) v(dout17) v(dout18) v(dout19) v(dout20) v(dout21) v(dout22) v(dout23) v(rd) v(vdd)
tran 100p 33n
let half = v(vdd)[0] / 2
let missing = 0
let delay2 = -1e+30
meas tran delay2 trig v(rd) val=$&half rise=1 targ v(dout2) val=$&half rise=1
let missing = missing + (delay2 lt -1e+29)
let delay7 = -1e+30
meas tran delay7 trig v(rd) val=$&half rise=1 targ v(dout7) val=$&half rise=1
let missing = missing + (delay7 lt -1e+29)
let delay8 = -1e+30
meas tran delay8 trig v(rd) val=$&half rise=1 targ v(dout8) val=$&half rise=1
let missing = missing + (delay8 lt -1e+29)
let delay13 = -1e+30
meas tran delay13 trig v(rd) val=$&half rise=1 targ v(dout13) val=$&half rise=1
let missing = missing + (delay13 lt -1e+29)
let delay18 = -1e+30
meas tran delay18 trig v(rd) val=$&half rise=1 targ v(dout18) val=$&half rise=1
let missing = missing + (delay18 lt -1e+29)
let delay23 = -1e+30
meas tran delay23 trig v(rd) val=$&half rise=1 targ v(dout23) val=$&half rise=1
let missing = missing + (delay23 lt -1e+29)
let slowest = -1e+30
if delay2 gt slowest
  let slowest = delay2
end
if delay7 gt slowest
  let slowest = delay7
end
if delay8 gt slowest
  let slowest = delay8
end
if delay13 gt slowest
  let slowest = delay13
end
if delay18 gt slowest
  let slowest = delay18
end
if delay23 gt slowest
  let slowest = delay23
end
let errors = 0
let m1 = -1e+30
meas tran m1 find v(dout0) at=32.5n
let missing = missing + (m1 lt -1e+29)
let wrong = ((m1 gt half) ne 0) + (m1 lt -1e+29)
if wrong > 0
  echo "miss: bit 0 expected 0"
  let errors = errors + 1
end
let m2 = -1e+30
meas tran m2 find v(dout1) at=32.5n
let missing = missing + (m2 lt -1e+29)
let wrong = ((m2 gt half) ne 0) + (m2 lt -1e+29)
if wrong > 0
  echo "miss: bit 1 expected 0"
  let errors = errors + 1
end
let m3 = -1e+30
meas tran m3 find v(dout2) at=32.5n
let missing = missing + (m3 lt -1e+29)
let wrong = ((m3 gt half) ne 1) + (m3 lt -1e+29)
if wrong > 0
  echo "miss: bit 2 expected 1"
  let errors = errors + 1
end
let m4 = -1e+30
meas tran m4 find v(dout3) at=32.5n
let missing = missing + (m4 lt -1e+29)
let wrong = ((m4 gt half) ne 0) + (m4 lt -1e+29)
if wrong > 0
  echo "miss: bit 3 expected 0"
  let errors = errors + 1
end
let m5 = -1e+30
meas tran m5 find v(dout4) at=32.5n
let missing = missing + (m5 lt -1e+29)
let wrong = ((m5 gt half) ne 0) + (m5 lt -1e+29)
if wrong > 0
  echo "miss: bit 4 expected 0"
  let errors = errors + 1
end
let m6 = -1e+30
meas tran m6 find v(dout5) at=32.5n
let missing = missing + (m6 lt -1e+29)
let wrong = ((m6 gt half) ne 0) + (m6 lt -1e+29)
if wrong > 0
  echo "miss: bit 5 expected 0"
  let errors = errors + 1
end
let m7 = -1e+30
meas tran m7 find v(dout6) at=32.5n
let missing = missing + (m7 lt -1e+29)
let wrong = ((m7 gt half) ne 0) + (m7 lt -1e+29)
if wrong > 0
  echo "miss: bit 6 expected 0"
  let errors = errors + 1
end
let m8 = -1e+30
meas tran m8 find v(dout7) at=32.5n
let missing = missing + (m8 lt -1e+29)
let wrong = ((m8 gt half) ne 1) + (m8 lt -1e+29)
if wrong > 0
  echo "miss: bit 7 expected 1"
  let errors = errors + 1
end
let m9 = -1e+30
meas tran m9 find v(dout8) at=32.5n
let missing = missing + (m9 lt -1e+29)
let wrong = ((m9 gt half) ne 1) + (m9 lt -1e+29)
if wrong > 0
  echo "miss: bit 8 expected 1"
  let errors = errors + 1
end
let m10 = -1e+30
meas tran m10 find v(dout9) at=32.5n
let missing = missing + (m10 lt -1e+29)
let wrong = ((m10 gt half) ne 0) + (m10 lt -1e+29)
if wrong > 0
  echo "miss: bit 9 expected 0"
  let errors = errors + 1
end
let m11 = -1e+30
meas tran m11 find v(dout10) at=32.5n
let missing = missing + (m11 lt -1e+29)
let wrong = ((m11 gt half) ne 0) + (m11 lt -1e+29)
if wrong > 0
  echo "miss: bit 10 expected 0"
  let errors = errors + 1
end
let m12 = -1e+30
meas tran m12 find v(dout11) at=32.5n
let missing = missing + (m12 lt -1e+29)
let wrong = ((m12 gt half) ne 0) + (m12 lt -1e+29)
if wrong > 0
  echo "miss: bit 11 expected 0"
  let errors = errors + 1
end
let m13 = -1e+30
meas tran m13 find v(dout12) at=32.5n
let missing = missing + (m13 lt -1e+29)
let wrong = ((m13 gt half) ne 0) + (m13 lt -1e+29)
if wrong > 0
  echo "miss: bit 12 expected 0"
  let errors = errors + 1
end
let m14 = -1e+30
meas tran m14 find v(dout13) at=32.5n
let missing = missing + (m14 lt -1e+29)
let wrong = ((m14 gt half) ne 1) + (m14 lt -1e+29)
if wrong > 0
  echo "miss: bit 13 expected 1"
  let errors = errors + 1
end
let m15 = -1e+30
meas tran m15 find v(dout14) at=32.5n
let missing = missing + (m15 lt -1e+29)
let wrong = ((m15 gt half) ne 0) + (m15 lt -1e+29)
if wrong > 0
  echo "miss: bit 14 expected 0"
  let errors = errors + 1
end
let m16 = -1e+30
meas tran m16 find v(dout15) at=32.5n
let missing = missing + (m16 lt -1e+29)
let wrong = ((m16 gt half) ne 0) + (m16 lt -1e+29)
if wrong > 0
  echo "miss: bit 15 expected 0"
  let errors = errors + 1
end
let m17 = -1e+30
meas tran m17 find v(dout16) at=32.5n
let missing = missing + (m17 lt -1e+29)
let wrong = ((m17 gt half) ne 0) + (m17 lt -1e+29)
if wrong > 0
  echo "miss: bit 16 expected 0"
  let errors = errors + 1
end
let m18 = -1e+30
meas tran m18 find v(dout17) at=32.5n
let missing = missing + (m18 lt -1e+29)
let wrong = ((m18 gt half) ne 0) + (m18 lt -1e+29)
if wrong > 0
  echo "miss: bit 17 expected 0"
  let errors = errors + 1
end
let m19 = -1e+30
meas tran m19 find v(dout18) at=32.5n
let missing = missing + (m19 lt -1e+29)
let wrong = ((m19 gt half) ne 1) + (m19 lt -1e+29)
if wrong > 0
  echo "miss: bit 18 expected 1"
  let errors = errors + 1
end
let m20 = -1e+30
meas tran m20 find v(dout19) at=32.5n
let missing = missing + (m20 lt -1e+29)
let wrong = ((m20 gt half) ne 0) + (m20 lt -1e+29)
if wrong > 0
  echo "miss: bit 19 expected 0"
  let errors = errors + 1
end
let m21 = -1e+30
meas tran m21 find v(dout20) at=32.5n
let missing = missing + (m21 lt -1e+29)
let wrong = ((m21 gt half) ne 0) + (m21 lt -1e+29)
if wrong > 0
  echo "miss: bit 20 expected 0"
  let errors = errors + 1
end
let m22 = -1e+30
meas tran m22 find v(dout21) at=32.5n
let missing = missing + (m22 lt -1e+29)
let wrong = ((m22 gt half) ne 0) + (m22 lt -1e+29)
if wrong > 0
  echo "miss: bit 21 expected 0"
  let errors = errors + 1
end
let m23 = -1e+30
meas tran m23 find v(dout22) at=32.5n
let missing = missing + (m23 lt -1e+29)
let wrong = ((m23 gt half) ne 0) + (m23 lt -1e+29)
if wrong > 0
  echo "miss: bit 22 expected 0"
  let errors = errors + 1
end
let m24 = -1e+30
meas tran m24 find v(dout23) at=32.5n
let missing = missing + (m24 lt -1e+29)
let wrong = ((m24 gt half) ne 1) + (m24 lt -1e+29)
if wrong > 0
  echo "miss: bit 23 expected 1"
  let errors = errors + 1
end
let access_ns = slowest * 1e9
if missing > 0
  echo "bit_errors = unmeasured"
else
  echo "bit_errors = $&errors"
end
if missing > 0
  echo "rd_to_dout_ns = unmeasured"
else
  echo "rd_to_dout_ns = $&access_ns"
end
.endc
.end
