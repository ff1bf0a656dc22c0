* thresholds bench
.include $ROOT/benches/efuse_static.spice
.include $ROOT/spice/array.spice
.include $ROOT/spice/ullage_top.spice

* fuse values
.param rfuse0=1000 rfuse1=1000 rfuse2=1000 rfuse3=1000 rfuse4=1000 rfuse5=1000
.param rfuse6=1000 rfuse7=1000 rfuse8=1000 rfuse9=1000 rfuse10=1000 rfuse11=1000
.param rfuse12=1000 rfuse13=1000 rfuse14=1000 rfuse15=1000 rfuse16=1000 rfuse17=1000
.param rfuse18=1000 rfuse19=1000 rfuse20=1000 rfuse21=1000 rfuse22=1000 rfuse23=1000

* supplies through 1 ohm; pin buffers on a supply of their own
VDDS vdd_s 0 {vdd}
RDDS vdd_s vdd 1
VPGS vpgm_s 0 {vpgm}
RPGS vpgm_s vpgm 1
VBUF vbuf 0 {vdd}

* pins from kit buffers
VCLK clk_s 0 pulse(0 {vdd} 2.45n 0.1n 0.1n 2.4n 5n)
XBCLK clk_s 0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_2
VRST_N rst_n_s 0 pwl(0 0 0.1n {vdd})
XBRST_N rst_n_s 0 0 vbuf vbuf rst_n sky130_fd_sc_hd__buf_2
VRD rd_s 0 pwl(0 0 0.1n {vdd})
XBRD rd_s 0 0 vbuf vbuf rd sky130_fd_sc_hd__buf_2
VTM_EN tm_en_s 0 dc 0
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
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(dout16) v(dout17) v(dout18) v(dout19) v(dout20) v(dout21) v(dout22) v(dout23) v(vdd)
* read mode
alter vtm_en dc = 0
let missing = 0
let lo0 = 800
let hi0 = 6250
let lo1 = 800
let hi1 = 6250
let lo2 = 800
let hi2 = 6250
let lo3 = 800
let hi3 = 6250
let lo4 = 800
let hi4 = 6250
let lo5 = 800
let hi5 = 6250
let lo6 = 800
let hi6 = 6250
let lo7 = 800
let hi7 = 6250
let lo8 = 800
let hi8 = 6250
let lo9 = 800
let hi9 = 6250
let lo10 = 800
let hi10 = 6250
let lo11 = 800
let hi11 = 6250
let lo12 = 800
let hi12 = 6250
let lo13 = 800
let hi13 = 6250
let lo14 = 800
let hi14 = 6250
let lo15 = 800
let hi15 = 6250
let lo16 = 800
let hi16 = 6250
let lo17 = 800
let hi17 = 6250
let lo18 = 800
let hi18 = 6250
let lo19 = 800
let hi19 = 6250
let lo20 = 800
let hi20 = 6250
let lo21 = 800
let hi21 = 6250
let lo22 = 800
let hi22 = 6250
let lo23 = 800
let hi23 = 6250
repeat 6
  let mid0 = sqrt(lo0 * hi0)
  alter r.xtop.xarray.xf0.rfuse = $&mid0
  let mid1 = sqrt(lo1 * hi1)
  alter r.xtop.xarray.xf1.rfuse = $&mid1
  let mid2 = sqrt(lo2 * hi2)
  alter r.xtop.xarray.xf2.rfuse = $&mid2
  let mid3 = sqrt(lo3 * hi3)
  alter r.xtop.xarray.xf3.rfuse = $&mid3
  let mid4 = sqrt(lo4 * hi4)
  alter r.xtop.xarray.xf4.rfuse = $&mid4
  let mid5 = sqrt(lo5 * hi5)
  alter r.xtop.xarray.xf5.rfuse = $&mid5
  let mid6 = sqrt(lo6 * hi6)
  alter r.xtop.xarray.xf6.rfuse = $&mid6
  let mid7 = sqrt(lo7 * hi7)
  alter r.xtop.xarray.xf7.rfuse = $&mid7
  let mid8 = sqrt(lo8 * hi8)
  alter r.xtop.xarray.xf8.rfuse = $&mid8
  let mid9 = sqrt(lo9 * hi9)
  alter r.xtop.xarray.xf9.rfuse = $&mid9
  let mid10 = sqrt(lo10 * hi10)
  alter r.xtop.xarray.xf10.rfuse = $&mid10
  let mid11 = sqrt(lo11 * hi11)
  alter r.xtop.xarray.xf11.rfuse = $&mid11
  let mid12 = sqrt(lo12 * hi12)
  alter r.xtop.xarray.xf12.rfuse = $&mid12
  let mid13 = sqrt(lo13 * hi13)
  alter r.xtop.xarray.xf13.rfuse = $&mid13
  let mid14 = sqrt(lo14 * hi14)
  alter r.xtop.xarray.xf14.rfuse = $&mid14
  let mid15 = sqrt(lo15 * hi15)
  alter r.xtop.xarray.xf15.rfuse = $&mid15
  let mid16 = sqrt(lo16 * hi16)
  alter r.xtop.xarray.xf16.rfuse = $&mid16
  let mid17 = sqrt(lo17 * hi17)
  alter r.xtop.xarray.xf17.rfuse = $&mid17
  let mid18 = sqrt(lo18 * hi18)
  alter r.xtop.xarray.xf18.rfuse = $&mid18
  let mid19 = sqrt(lo19 * hi19)
  alter r.xtop.xarray.xf19.rfuse = $&mid19
  let mid20 = sqrt(lo20 * hi20)
  alter r.xtop.xarray.xf20.rfuse = $&mid20
  let mid21 = sqrt(lo21 * hi21)
  alter r.xtop.xarray.xf21.rfuse = $&mid21
  let mid22 = sqrt(lo22 * hi22)
  alter r.xtop.xarray.xf22.rfuse = $&mid22
  let mid23 = sqrt(lo23 * hi23)
  alter r.xtop.xarray.xf23.rfuse = $&mid23
  tran 200p 15.1n
  let half = v(vdd)[0] / 2
  let out0 = -1e+30
  meas tran out0 find v(dout0) at=14.9n
  let missing = missing + (out0 lt -1e+29)
  if out0 gt half
    let hi0 = mid0
  else
    let lo0 = mid0
  end
  let out1 = -1e+30
  meas tran out1 find v(dout1) at=14.9n
  let missing = missing + (out1 lt -1e+29)
  if out1 gt half
    let hi1 = mid1
  else
    let lo1 = mid1
  end
  let out2 = -1e+30
  meas tran out2 find v(dout2) at=14.9n
  let missing = missing + (out2 lt -1e+29)
  if out2 gt half
    let hi2 = mid2
  else
    let lo2 = mid2
  end
  let out3 = -1e+30
  meas tran out3 find v(dout3) at=14.9n
  let missing = missing + (out3 lt -1e+29)
  if out3 gt half
    let hi3 = mid3
  else
    let lo3 = mid3
  end
  let out4 = -1e+30
  meas tran out4 find v(dout4) at=14.9n
  let missing = missing + (out4 lt -1e+29)
  if out4 gt half
    let hi4 = mid4
  else
    let lo4 = mid4
  end
  let out5 = -1e+30
  meas tran out5 find v(dout5) at=14.9n
  let missing = missing + (out5 lt -1e+29)
  if out5 gt half
    let hi5 = mid5
  else
    let lo5 = mid5
  end
  let out6 = -1e+30
  meas tran out6 find v(dout6) at=14.9n
  let missing = missing + (out6 lt -1e+29)
  if out6 gt half
    let hi6 = mid6
  else
    let lo6 = mid6
  end
  let out7 = -1e+30
  meas tran out7 find v(dout7) at=14.9n
  let missing = missing + (out7 lt -1e+29)
  if out7 gt half
    let hi7 = mid7
  else
    let lo7 = mid7
  end
  let out8 = -1e+30
  meas tran out8 find v(dout8) at=14.9n
  let missing = missing + (out8 lt -1e+29)
  if out8 gt half
    let hi8 = mid8
  else
    let lo8 = mid8
  end
  let out9 = -1e+30
  meas tran out9 find v(dout9) at=14.9n
  let missing = missing + (out9 lt -1e+29)
  if out9 gt half
    let hi9 = mid9
  else
    let lo9 = mid9
  end
  let out10 = -1e+30
  meas tran out10 find v(dout10) at=14.9n
  let missing = missing + (out10 lt -1e+29)
  if out10 gt half
    let hi10 = mid10
  else
    let lo10 = mid10
  end
  let out11 = -1e+30
  meas tran out11 find v(dout11) at=14.9n
  let missing = missing + (out11 lt -1e+29)
  if out11 gt half
    let hi11 = mid11
  else
    let lo11 = mid11
  end
  let out12 = -1e+30
  meas tran out12 find v(dout12) at=14.9n
  let missing = missing + (out12 lt -1e+29)
  if out12 gt half
    let hi12 = mid12
  else
    let lo12 = mid12
  end
  let out13 = -1e+30
  meas tran out13 find v(dout13) at=14.9n
  let missing = missing + (out13 lt -1e+29)
  if out13 gt half
    let hi13 = mid13
  else
    let lo13 = mid13
  end
  let out14 = -1e+30
  meas tran out14 find v(dout14) at=14.9n
  let missing = missing + (out14 lt -1e+29)
  if out14 gt half
    let hi14 = mid14
  else
    let lo14 = mid14
  end
  let out15 = -1e+30
  meas tran out15 find v(dout15) at=14.9n
  let missing = missing + (out15 lt -1e+29)
  if out15 gt half
    let hi15 = mid15
  else
    let lo15 = mid15
  end
  let out16 = -1e+30
  meas tran out16 find v(dout16) at=14.9n
  let missing = missing + (out16 lt -1e+29)
  if out16 gt half
    let hi16 = mid16
  else
    let lo16 = mid16
  end
  let out17 = -1e+30
  meas tran out17 find v(dout17) at=14.9n
  let missing = missing + (out17 lt -1e+29)
  if out17 gt half
    let hi17 = mid17
  else
    let lo17 = mid17
  end
  let out18 = -1e+30
  meas tran out18 find v(dout18) at=14.9n
  let missing = missing + (out18 lt -1e+29)
  if out18 gt half
    let hi18 = mid18
  else
    let lo18 = mid18
  end
  let out19 = -1e+30
  meas tran out19 find v(dout19) at=14.9n
  let missing = missing + (out19 lt -1e+29)
  if out19 gt half
    let hi19 = mid19
  else
    let lo19 = mid19
  end
  let out20 = -1e+30
  meas tran out20 find v(dout20) at=14.9n
  let missing = missing + (out20 lt -1e+29)
  if out20 gt half
    let hi20 = mid20
  else
    let lo20 = mid20
  end
  let out21 = -1e+30
  meas tran out21 find v(dout21) at=14.9n
  let missing = missing + (out21 lt -1e+29)
  if out21 gt half
    let hi21 = mid21
  else
    let lo21 = mid21
  end
  let out22 = -1e+30
  meas tran out22 find v(dout22) at=14.9n
  let missing = missing + (out22 lt -1e+29)
  if out22 gt half
    let hi22 = mid22
  else
    let lo22 = mid22
  end
  let out23 = -1e+30
  meas tran out23 find v(dout23) at=14.9n
  let missing = missing + (out23 lt -1e+29)
  if out23 gt half
    let hi23 = mid23
  else
    let lo23 = mid23
  end
end
let th0 = sqrt(lo0 * hi0) / 1000
echo "column 0"
if missing > 0
  echo "read_kohm = unmeasured"
else
  echo "read_kohm = $&th0"
end
let th1 = sqrt(lo1 * hi1) / 1000
echo "column 1"
if missing > 0
  echo "read_kohm = unmeasured"
else
  echo "read_kohm = $&th1"
end
let th2 = sqrt(lo2 * hi2) / 1000
echo "column 2"
if missing > 0
  echo "read_kohm = unmeasured"
else
  echo "read_kohm = $&th2"
end
let th3 = sqrt(lo3 * hi3) / 1000
echo "column 3"
if missing > 0
  echo "read_kohm = unmeasured"
else
  echo "read_kohm = $&th3"
end
let th4 = sqrt(lo4 * hi4) / 1000
echo "column 4"
if missing > 0
  echo "read_kohm = unmeasured"
else
  echo "read_kohm = $&th4"
end
let th5 = sqrt(lo5 * hi5) / 1000
echo "column 5"
if missing > 0
  echo "read_kohm = unmeasured"
else
  echo "read_kohm = $&th5"
end
let th6 = sqrt(lo6 * hi6) / 1000
echo "column 6"
if missing > 0
  echo "read_kohm = unmeasured"
else
  echo "read_kohm = $&th6"
end
let th7 = sqrt(lo7 * hi7) / 1000
echo "column 7"
if missing > 0
  echo "read_kohm = unmeasured"
else
  echo "read_kohm = $&th7"
end
let th8 = sqrt(lo8 * hi8) / 1000
echo "column 8"
if missing > 0
  echo "read_kohm = unmeasured"
else
  echo "read_kohm = $&th8"
end
let th9 = sqrt(lo9 * hi9) / 1000
echo "column 9"
if missing > 0
  echo "read_kohm = unmeasured"
else
  echo "read_kohm = $&th9"
end
let th10 = sqrt(lo10 * hi10) / 1000
echo "column 10"
if missing > 0
  echo "read_kohm = unmeasured"
else
  echo "read_kohm = $&th10"
end
let th11 = sqrt(lo11 * hi11) / 1000
echo "column 11"
if missing > 0
  echo "read_kohm = unmeasured"
else
  echo "read_kohm = $&th11"
end
let th12 = sqrt(lo12 * hi12) / 1000
echo "column 12"
if missing > 0
  echo "read_kohm = unmeasured"
else
  echo "read_kohm = $&th12"
end
let th13 = sqrt(lo13 * hi13) / 1000
echo "column 13"
if missing > 0
  echo "read_kohm = unmeasured"
else
  echo "read_kohm = $&th13"
end
let th14 = sqrt(lo14 * hi14) / 1000
echo "column 14"
if missing > 0
  echo "read_kohm = unmeasured"
else
  echo "read_kohm = $&th14"
end
let th15 = sqrt(lo15 * hi15) / 1000
echo "column 15"
if missing > 0
  echo "read_kohm = unmeasured"
else
  echo "read_kohm = $&th15"
end
let th16 = sqrt(lo16 * hi16) / 1000
echo "column 16"
if missing > 0
  echo "read_kohm = unmeasured"
else
  echo "read_kohm = $&th16"
end
let th17 = sqrt(lo17 * hi17) / 1000
echo "column 17"
if missing > 0
  echo "read_kohm = unmeasured"
else
  echo "read_kohm = $&th17"
end
let th18 = sqrt(lo18 * hi18) / 1000
echo "column 18"
if missing > 0
  echo "read_kohm = unmeasured"
else
  echo "read_kohm = $&th18"
end
let th19 = sqrt(lo19 * hi19) / 1000
echo "column 19"
if missing > 0
  echo "read_kohm = unmeasured"
else
  echo "read_kohm = $&th19"
end
let th20 = sqrt(lo20 * hi20) / 1000
echo "column 20"
if missing > 0
  echo "read_kohm = unmeasured"
else
  echo "read_kohm = $&th20"
end
let th21 = sqrt(lo21 * hi21) / 1000
echo "column 21"
if missing > 0
  echo "read_kohm = unmeasured"
else
  echo "read_kohm = $&th21"
end
let th22 = sqrt(lo22 * hi22) / 1000
echo "column 22"
if missing > 0
  echo "read_kohm = unmeasured"
else
  echo "read_kohm = $&th22"
end
let th23 = sqrt(lo23 * hi23) / 1000
echo "column 23"
if missing > 0
  echo "read_kohm = unmeasured"
else
  echo "read_kohm = $&th23"
end
* verify mode
tran 20p 1n
let level = v(vdd)[0]
alter vtm_en dc = $&level
let missing = 0
let lo0 = 6400
let hi0 = 25000
let lo1 = 6400
let hi1 = 25000
let lo2 = 6400
let hi2 = 25000
let lo3 = 6400
let hi3 = 25000
let lo4 = 6400
let hi4 = 25000
let lo5 = 6400
let hi5 = 25000
let lo6 = 6400
let hi6 = 25000
let lo7 = 6400
let hi7 = 25000
let lo8 = 6400
let hi8 = 25000
let lo9 = 6400
let hi9 = 25000
let lo10 = 6400
let hi10 = 25000
let lo11 = 6400
let hi11 = 25000
let lo12 = 6400
let hi12 = 25000
let lo13 = 6400
let hi13 = 25000
let lo14 = 6400
let hi14 = 25000
let lo15 = 6400
let hi15 = 25000
let lo16 = 6400
let hi16 = 25000
let lo17 = 6400
let hi17 = 25000
let lo18 = 6400
let hi18 = 25000
let lo19 = 6400
let hi19 = 25000
let lo20 = 6400
let hi20 = 25000
let lo21 = 6400
let hi21 = 25000
let lo22 = 6400
let hi22 = 25000
let lo23 = 6400
let hi23 = 25000
repeat 5
  let mid0 = sqrt(lo0 * hi0)
  alter r.xtop.xarray.xf0.rfuse = $&mid0
  let mid1 = sqrt(lo1 * hi1)
  alter r.xtop.xarray.xf1.rfuse = $&mid1
  let mid2 = sqrt(lo2 * hi2)
  alter r.xtop.xarray.xf2.rfuse = $&mid2
  let mid3 = sqrt(lo3 * hi3)
  alter r.xtop.xarray.xf3.rfuse = $&mid3
  let mid4 = sqrt(lo4 * hi4)
  alter r.xtop.xarray.xf4.rfuse = $&mid4
  let mid5 = sqrt(lo5 * hi5)
  alter r.xtop.xarray.xf5.rfuse = $&mid5
  let mid6 = sqrt(lo6 * hi6)
  alter r.xtop.xarray.xf6.rfuse = $&mid6
  let mid7 = sqrt(lo7 * hi7)
  alter r.xtop.xarray.xf7.rfuse = $&mid7
  let mid8 = sqrt(lo8 * hi8)
  alter r.xtop.xarray.xf8.rfuse = $&mid8
  let mid9 = sqrt(lo9 * hi9)
  alter r.xtop.xarray.xf9.rfuse = $&mid9
  let mid10 = sqrt(lo10 * hi10)
  alter r.xtop.xarray.xf10.rfuse = $&mid10
  let mid11 = sqrt(lo11 * hi11)
  alter r.xtop.xarray.xf11.rfuse = $&mid11
  let mid12 = sqrt(lo12 * hi12)
  alter r.xtop.xarray.xf12.rfuse = $&mid12
  let mid13 = sqrt(lo13 * hi13)
  alter r.xtop.xarray.xf13.rfuse = $&mid13
  let mid14 = sqrt(lo14 * hi14)
  alter r.xtop.xarray.xf14.rfuse = $&mid14
  let mid15 = sqrt(lo15 * hi15)
  alter r.xtop.xarray.xf15.rfuse = $&mid15
  let mid16 = sqrt(lo16 * hi16)
  alter r.xtop.xarray.xf16.rfuse = $&mid16
  let mid17 = sqrt(lo17 * hi17)
  alter r.xtop.xarray.xf17.rfuse = $&mid17
  let mid18 = sqrt(lo18 * hi18)
  alter r.xtop.xarray.xf18.rfuse = $&mid18
  let mid19 = sqrt(lo19 * hi19)
  alter r.xtop.xarray.xf19.rfuse = $&mid19
  let mid20 = sqrt(lo20 * hi20)
  alter r.xtop.xarray.xf20.rfuse = $&mid20
  let mid21 = sqrt(lo21 * hi21)
  alter r.xtop.xarray.xf21.rfuse = $&mid21
  let mid22 = sqrt(lo22 * hi22)
  alter r.xtop.xarray.xf22.rfuse = $&mid22
  let mid23 = sqrt(lo23 * hi23)
  alter r.xtop.xarray.xf23.rfuse = $&mid23
  tran 200p 20.1n
  let half = v(vdd)[0] / 2
  let out0 = -1e+30
  meas tran out0 find v(dout0) at=19.9n
  let missing = missing + (out0 lt -1e+29)
  if out0 gt half
    let hi0 = mid0
  else
    let lo0 = mid0
  end
  let out1 = -1e+30
  meas tran out1 find v(dout1) at=19.9n
  let missing = missing + (out1 lt -1e+29)
  if out1 gt half
    let hi1 = mid1
  else
    let lo1 = mid1
  end
  let out2 = -1e+30
  meas tran out2 find v(dout2) at=19.9n
  let missing = missing + (out2 lt -1e+29)
  if out2 gt half
    let hi2 = mid2
  else
    let lo2 = mid2
  end
  let out3 = -1e+30
  meas tran out3 find v(dout3) at=19.9n
  let missing = missing + (out3 lt -1e+29)
  if out3 gt half
    let hi3 = mid3
  else
    let lo3 = mid3
  end
  let out4 = -1e+30
  meas tran out4 find v(dout4) at=19.9n
  let missing = missing + (out4 lt -1e+29)
  if out4 gt half
    let hi4 = mid4
  else
    let lo4 = mid4
  end
  let out5 = -1e+30
  meas tran out5 find v(dout5) at=19.9n
  let missing = missing + (out5 lt -1e+29)
  if out5 gt half
    let hi5 = mid5
  else
    let lo5 = mid5
  end
  let out6 = -1e+30
  meas tran out6 find v(dout6) at=19.9n
  let missing = missing + (out6 lt -1e+29)
  if out6 gt half
    let hi6 = mid6
  else
    let lo6 = mid6
  end
  let out7 = -1e+30
  meas tran out7 find v(dout7) at=19.9n
  let missing = missing + (out7 lt -1e+29)
  if out7 gt half
    let hi7 = mid7
  else
    let lo7 = mid7
  end
  let out8 = -1e+30
  meas tran out8 find v(dout8) at=19.9n
  let missing = missing + (out8 lt -1e+29)
  if out8 gt half
    let hi8 = mid8
  else
    let lo8 = mid8
  end
  let out9 = -1e+30
  meas tran out9 find v(dout9) at=19.9n
  let missing = missing + (out9 lt -1e+29)
  if out9 gt half
    let hi9 = mid9
  else
    let lo9 = mid9
  end
  let out10 = -1e+30
  meas tran out10 find v(dout10) at=19.9n
  let missing = missing + (out10 lt -1e+29)
  if out10 gt half
    let hi10 = mid10
  else
    let lo10 = mid10
  end
  let out11 = -1e+30
  meas tran out11 find v(dout11) at=19.9n
  let missing = missing + (out11 lt -1e+29)
  if out11 gt half
    let hi11 = mid11
  else
    let lo11 = mid11
  end
  let out12 = -1e+30
  meas tran out12 find v(dout12) at=19.9n
  let missing = missing + (out12 lt -1e+29)
  if out12 gt half
    let hi12 = mid12
  else
    let lo12 = mid12
  end
  let out13 = -1e+30
  meas tran out13 find v(dout13) at=19.9n
  let missing = missing + (out13 lt -1e+29)
  if out13 gt half
    let hi13 = mid13
  else
    let lo13 = mid13
  end
  let out14 = -1e+30
  meas tran out14 find v(dout14) at=19.9n
  let missing = missing + (out14 lt -1e+29)
  if out14 gt half
    let hi14 = mid14
  else
    let lo14 = mid14
  end
  let out15 = -1e+30
  meas tran out15 find v(dout15) at=19.9n
  let missing = missing + (out15 lt -1e+29)
  if out15 gt half
    let hi15 = mid15
  else
    let lo15 = mid15
  end
  let out16 = -1e+30
  meas tran out16 find v(dout16) at=19.9n
  let missing = missing + (out16 lt -1e+29)
  if out16 gt half
    let hi16 = mid16
  else
    let lo16 = mid16
  end
  let out17 = -1e+30
  meas tran out17 find v(dout17) at=19.9n
  let missing = missing + (out17 lt -1e+29)
  if out17 gt half
    let hi17 = mid17
  else
    let lo17 = mid17
  end
  let out18 = -1e+30
  meas tran out18 find v(dout18) at=19.9n
  let missing = missing + (out18 lt -1e+29)
  if out18 gt half
    let hi18 = mid18
  else
    let lo18 = mid18
  end
  let out19 = -1e+30
  meas tran out19 find v(dout19) at=19.9n
  let missing = missing + (out19 lt -1e+29)
  if out19 gt half
    let hi19 = mid19
  else
    let lo19 = mid19
  end
  let out20 = -1e+30
  meas tran out20 find v(dout20) at=19.9n
  let missing = missing + (out20 lt -1e+29)
  if out20 gt half
    let hi20 = mid20
  else
    let lo20 = mid20
  end
  let out21 = -1e+30
  meas tran out21 find v(dout21) at=19.9n
  let missing = missing + (out21 lt -1e+29)
  if out21 gt half
    let hi21 = mid21
  else
    let lo21 = mid21
  end
  let out22 = -1e+30
  meas tran out22 find v(dout22) at=19.9n
  let missing = missing + (out22 lt -1e+29)
  if out22 gt half
    let hi22 = mid22
  else
    let lo22 = mid22
  end
  let out23 = -1e+30
  meas tran out23 find v(dout23) at=19.9n
  let missing = missing + (out23 lt -1e+29)
  if out23 gt half
    let hi23 = mid23
  else
    let lo23 = mid23
  end
end
let th0 = sqrt(lo0 * hi0) / 1000
echo "column 0"
if missing > 0
  echo "verify_kohm = unmeasured"
else
  echo "verify_kohm = $&th0"
end
let th1 = sqrt(lo1 * hi1) / 1000
echo "column 1"
if missing > 0
  echo "verify_kohm = unmeasured"
else
  echo "verify_kohm = $&th1"
end
let th2 = sqrt(lo2 * hi2) / 1000
echo "column 2"
if missing > 0
  echo "verify_kohm = unmeasured"
else
  echo "verify_kohm = $&th2"
end
let th3 = sqrt(lo3 * hi3) / 1000
echo "column 3"
if missing > 0
  echo "verify_kohm = unmeasured"
else
  echo "verify_kohm = $&th3"
end
let th4 = sqrt(lo4 * hi4) / 1000
echo "column 4"
if missing > 0
  echo "verify_kohm = unmeasured"
else
  echo "verify_kohm = $&th4"
end
let th5 = sqrt(lo5 * hi5) / 1000
echo "column 5"
if missing > 0
  echo "verify_kohm = unmeasured"
else
  echo "verify_kohm = $&th5"
end
let th6 = sqrt(lo6 * hi6) / 1000
echo "column 6"
if missing > 0
  echo "verify_kohm = unmeasured"
else
  echo "verify_kohm = $&th6"
end
let th7 = sqrt(lo7 * hi7) / 1000
echo "column 7"
if missing > 0
  echo "verify_kohm = unmeasured"
else
  echo "verify_kohm = $&th7"
end
let th8 = sqrt(lo8 * hi8) / 1000
echo "column 8"
if missing > 0
  echo "verify_kohm = unmeasured"
else
  echo "verify_kohm = $&th8"
end
let th9 = sqrt(lo9 * hi9) / 1000
echo "column 9"
if missing > 0
  echo "verify_kohm = unmeasured"
else
  echo "verify_kohm = $&th9"
end
let th10 = sqrt(lo10 * hi10) / 1000
echo "column 10"
if missing > 0
  echo "verify_kohm = unmeasured"
else
  echo "verify_kohm = $&th10"
end
let th11 = sqrt(lo11 * hi11) / 1000
echo "column 11"
if missing > 0
  echo "verify_kohm = unmeasured"
else
  echo "verify_kohm = $&th11"
end
let th12 = sqrt(lo12 * hi12) / 1000
echo "column 12"
if missing > 0
  echo "verify_kohm = unmeasured"
else
  echo "verify_kohm = $&th12"
end
let th13 = sqrt(lo13 * hi13) / 1000
echo "column 13"
if missing > 0
  echo "verify_kohm = unmeasured"
else
  echo "verify_kohm = $&th13"
end
let th14 = sqrt(lo14 * hi14) / 1000
echo "column 14"
if missing > 0
  echo "verify_kohm = unmeasured"
else
  echo "verify_kohm = $&th14"
end
let th15 = sqrt(lo15 * hi15) / 1000
echo "column 15"
if missing > 0
  echo "verify_kohm = unmeasured"
else
  echo "verify_kohm = $&th15"
end
let th16 = sqrt(lo16 * hi16) / 1000
echo "column 16"
if missing > 0
  echo "verify_kohm = unmeasured"
else
  echo "verify_kohm = $&th16"
end
let th17 = sqrt(lo17 * hi17) / 1000
echo "column 17"
if missing > 0
  echo "verify_kohm = unmeasured"
else
  echo "verify_kohm = $&th17"
end
let th18 = sqrt(lo18 * hi18) / 1000
echo "column 18"
if missing > 0
  echo "verify_kohm = unmeasured"
else
  echo "verify_kohm = $&th18"
end
let th19 = sqrt(lo19 * hi19) / 1000
echo "column 19"
if missing > 0
  echo "verify_kohm = unmeasured"
else
  echo "verify_kohm = $&th19"
end
let th20 = sqrt(lo20 * hi20) / 1000
echo "column 20"
if missing > 0
  echo "verify_kohm = unmeasured"
else
  echo "verify_kohm = $&th20"
end
let th21 = sqrt(lo21 * hi21) / 1000
echo "column 21"
if missing > 0
  echo "verify_kohm = unmeasured"
else
  echo "verify_kohm = $&th21"
end
let th22 = sqrt(lo22 * hi22) / 1000
echo "column 22"
if missing > 0
  echo "verify_kohm = unmeasured"
else
  echo "verify_kohm = $&th22"
end
let th23 = sqrt(lo23 * hi23) / 1000
echo "column 23"
if missing > 0
  echo "verify_kohm = unmeasured"
else
  echo "verify_kohm = $&th23"
end
.endc
.end
