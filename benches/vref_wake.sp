* reads right after power-up
.include $ROOT/benches/efuse_static.spice
.include $ROOT/benches/harness.spice
.include $ROOT/spice/array.spice
.include $ROOT/spice/ullage_top.spice
.include $ROOT/spice/sequencer_rtl.spice

* word 0x842184 with its 1 bits drifted to 4 kohm
.param rfuse0=75 rfuse1=75 rfuse2=4k rfuse3=75 rfuse4=75 rfuse5=75
.param rfuse6=75 rfuse7=4k rfuse8=4k rfuse9=75 rfuse10=75 rfuse11=75
.param rfuse12=75 rfuse13=4k rfuse14=75 rfuse15=75 rfuse16=75 rfuse17=75
.param rfuse18=4k rfuse19=75 rfuse20=75 rfuse21=75 rfuse22=75 rfuse23=4k

* supplies ramp in 100 ns through 1 ohm
VDDS vdd_s 0 pwl(0 0 100n {vdd})
RDDS vdd_s vdd 1
VPGS vpgm_s 0 pwl(0 0 100n {vpgm})
RPGS vpgm_s vpgm 1
VBUF vbuf 0 pwl(0 0 100n {vdd})

* pins: eight reads, 0.5, 1, 2, 4, 6, 8, 10 and 12 us after the ramp starts
* The clock runs in bursts of five edges around each read so that the idle time costs
* few steps. RST_N pulses low 100 ns before each read to clear DOUT.
VCLK clk_s 0 pwl(0 0
+ 502.45n 0 502.55n {vdd} 504.95n {vdd} 505.05n 0 507.45n 0 507.55n {vdd} 509.95n {vdd} 510.05n 0
+ 512.45n 0 512.55n {vdd} 514.95n {vdd} 515.05n 0 517.45n 0 517.55n {vdd} 519.95n {vdd} 520.05n 0
+ 522.45n 0 522.55n {vdd} 524.95n {vdd} 525.05n 0
+ 1002.45n 0 1002.55n {vdd} 1004.95n {vdd} 1005.05n 0 1007.45n 0 1007.55n {vdd} 1009.95n {vdd} 1010.05n 0
+ 1012.45n 0 1012.55n {vdd} 1014.95n {vdd} 1015.05n 0 1017.45n 0 1017.55n {vdd} 1019.95n {vdd} 1020.05n 0
+ 1022.45n 0 1022.55n {vdd} 1024.95n {vdd} 1025.05n 0
+ 2002.45n 0 2002.55n {vdd} 2004.95n {vdd} 2005.05n 0 2007.45n 0 2007.55n {vdd} 2009.95n {vdd} 2010.05n 0
+ 2012.45n 0 2012.55n {vdd} 2014.95n {vdd} 2015.05n 0 2017.45n 0 2017.55n {vdd} 2019.95n {vdd} 2020.05n 0
+ 2022.45n 0 2022.55n {vdd} 2024.95n {vdd} 2025.05n 0
+ 4002.45n 0 4002.55n {vdd} 4004.95n {vdd} 4005.05n 0 4007.45n 0 4007.55n {vdd} 4009.95n {vdd} 4010.05n 0
+ 4012.45n 0 4012.55n {vdd} 4014.95n {vdd} 4015.05n 0 4017.45n 0 4017.55n {vdd} 4019.95n {vdd} 4020.05n 0
+ 4022.45n 0 4022.55n {vdd} 4024.95n {vdd} 4025.05n 0
+ 6002.45n 0 6002.55n {vdd} 6004.95n {vdd} 6005.05n 0 6007.45n 0 6007.55n {vdd} 6009.95n {vdd} 6010.05n 0
+ 6012.45n 0 6012.55n {vdd} 6014.95n {vdd} 6015.05n 0 6017.45n 0 6017.55n {vdd} 6019.95n {vdd} 6020.05n 0
+ 6022.45n 0 6022.55n {vdd} 6024.95n {vdd} 6025.05n 0
+ 8002.45n 0 8002.55n {vdd} 8004.95n {vdd} 8005.05n 0 8007.45n 0 8007.55n {vdd} 8009.95n {vdd} 8010.05n 0
+ 8012.45n 0 8012.55n {vdd} 8014.95n {vdd} 8015.05n 0 8017.45n 0 8017.55n {vdd} 8019.95n {vdd} 8020.05n 0
+ 8022.45n 0 8022.55n {vdd} 8024.95n {vdd} 8025.05n 0
+ 10002.45n 0 10002.55n {vdd} 10004.95n {vdd} 10005.05n 0 10007.45n 0 10007.55n {vdd} 10009.95n {vdd} 10010.05n 0
+ 10012.45n 0 10012.55n {vdd} 10014.95n {vdd} 10015.05n 0 10017.45n 0 10017.55n {vdd} 10019.95n {vdd} 10020.05n 0
+ 10022.45n 0 10022.55n {vdd} 10024.95n {vdd} 10025.05n 0
+ 12002.45n 0 12002.55n {vdd} 12004.95n {vdd} 12005.05n 0 12007.45n 0 12007.55n {vdd} 12009.95n {vdd} 12010.05n 0
+ 12012.45n 0 12012.55n {vdd} 12014.95n {vdd} 12015.05n 0 12017.45n 0 12017.55n {vdd} 12019.95n {vdd} 12020.05n 0
+ 12022.45n 0 12022.55n {vdd} 12024.95n {vdd} 12025.05n 0)
VRST rst_n_s 0 pwl(0 0 200n 0 200.1n {vdd}
+ 400n {vdd} 400.1n 0 410n 0 410.1n {vdd} 900n {vdd} 900.1n 0 910n 0 910.1n {vdd}
+ 1900n {vdd} 1900.1n 0 1910n 0 1910.1n {vdd} 3900n {vdd} 3900.1n 0 3910n 0 3910.1n {vdd}
+ 5900n {vdd} 5900.1n 0 5910n 0 5910.1n {vdd} 7900n {vdd} 7900.1n 0 7910n 0 7910.1n {vdd}
+ 9900n {vdd} 9900.1n 0 9910n 0 9910.1n {vdd} 11900n {vdd} 11900.1n 0 11910n 0 11910.1n {vdd})
VRD rd_s 0 pwl(0 0
+ 500n 0 500.1n {vdd} 510n {vdd} 510.1n 0 1000n 0 1000.1n {vdd} 1010n {vdd} 1010.1n 0
+ 2000n 0 2000.1n {vdd} 2010n {vdd} 2010.1n 0 4000n 0 4000.1n {vdd} 4010n {vdd} 4010.1n 0
+ 6000n 0 6000.1n {vdd} 6010n {vdd} 6010.1n 0 8000n 0 8000.1n {vdd} 8010n {vdd} 8010.1n 0
+ 10000n 0 10000.1n {vdd} 10010n {vdd} 10010.1n 0 12000n 0 12000.1n {vdd} 12010n {vdd} 12010.1n 0)
VLOW low_s 0 0
XPINS clk_s rst_n_s rd_s low_s low_s low_s low_s low_s low_s low_s low_s
+ clk rst_n rd tm_en pgm a0 a1 a2 a3 a4 din vbuf pin_buffers

* device under test, sequencer as RTL
XTOP vdd vpgm 0 clk rst_n rd tm_en pgm a0 a1 a2 a3 a4 din
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11
+ dout12 dout13 dout14 dout15 dout16 dout17 dout18 dout19 dout20 dout21 dout22 dout23
+ pfb ullage_top_rtl
XLOAD dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11
+ dout12 dout13 dout14 dout15 dout16 dout17 dout18 dout19 dout20 dout21 dout22 dout23 vbuf dout_loads
CPFB pfb 0 0.5p

.control
set num_threads=1
save v(vdd) v(xtop.xcore.vref) v(xtop.xcore.saen) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)
save v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
save v(dout16) v(dout17) v(dout18) v(dout19) v(dout20) v(dout21) v(dout22) v(dout23)
tran 1n 12040n 0 10n
compose word values 0 0 1 0 0 0 0 1 1 0 0 0 0 1 0 0 0 0 1 0 0 0 0 1
compose starts values 500n 1000n 2000n 4000n 6000n 8000n 10000n 12000n

* VREF at SAEN and the word, read by read
let wake = -1e30
let settled = 0
let n = 0
while n < 8
  let start = starts[n]
  let finish = start + 40n
  let half = -1e30
  meas tran half find v(vdd) at=$&start
  let half = half / 2
  let saen = -1e30
  meas tran saen when v(xtop.xcore.saen)=$&half rise=1 from=$&start to=$&finish
  let vref = -1e30
  let supply = -1e30
  let before = saen - 50p
  meas tran vref find v(xtop.xcore.vref) at=$&before
  meas tran supply find v(vdd) at=$&before
  let errors = 0
  let sample = start + 35n
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
    let level = -1e30
    meas tran level find v(dout$k) at=$&sample
    if (level lt -1) | ((level gt half) ne word[$k])
      let errors = errors + 1
    end
  end
  if (saen lt -1) | (vref lt -1) | (supply lt -1)
    echo "read at $&start s: unmeasured"
    let settled = 0
    let wake = -1e30
    break
  end
  * The comparators weigh VREF against a bitline divided from VDD as it is at that
  * moment, read current included, so VREF is judged against that VDD. The error
  * against VDD before the read is printed too.
  let error_pct = 100 * (vref - supply / 2) / (supply / 2)
  let idle_pct = 100 * (vref - half) / half
  let start_us = start * 1e6
  echo "read at $&start_us us: vref_error_pct = $&error_pct, against idle VDD $&idle_pct, bit_errors = $&errors"
  if (abs(error_pct) le 0.5) & (errors = 0)
    if settled = 0
      let wake = start_us
    end
    let settled = 1
  else
    let settled = 0
  end
  let n = n + 1
end
if settled = 1
  echo "vref_wake_us = $&wake"
else
  echo "vref_wake_us = unmeasured"
end
.endc
.end
