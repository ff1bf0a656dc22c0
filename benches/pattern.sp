* pattern bench
.include $ROOT/benches/efuse_blow.spice
.include $ROOT/benches/harness.spice
.include $ROOT/spice/array.spice
.include $ROOT/spice/ullage_top.spice
.include $ROOT/spice/sequencer_rtl.spice

* every fuse intact
.param rfuse0=75 rfuse1=75 rfuse2=75 rfuse3=75 rfuse4=75 rfuse5=75
.param rfuse6=75 rfuse7=75 rfuse8=75 rfuse9=75 rfuse10=75 rfuse11=75
.param rfuse12=75 rfuse13=75 rfuse14=75 rfuse15=75 rfuse16=75 rfuse17=75
.param rfuse18=75 rfuse19=75 rfuse20=75 rfuse21=75 rfuse22=75 rfuse23=75

* supplies through 1 ohm, VPGM at 0 V for the third read
VDDS vdd_s 0 {vdd}
RDDS vdd_s vdd 1
VPGS vpgm_s 0 pwl(0 {vpgm} 302.5n {vpgm} 312.5n 0 352.5n 0 362.5n {vpgm})
RPGS vpgm_s vpgm 1
VBUF vbuf 0 {vdd}

* pins from the vector file through kit buffers
VCLK clk_s 0 pulse(0 {vdd} 2.45n 0.1n 0.1n 2.4n 5n)
AVEC [rst_n_v rd_v tm_en_v pgm_v a0_v a1_v a2_v a3_v a4_v din_v] pin_vectors
.model pin_vectors d_source input_file="$ROOT/tests/cases/pattern.vec"
AOUT [rst_n_v rd_v tm_en_v pgm_v a0_v a1_v a2_v a3_v a4_v din_v]
+ [rst_n_s rd_s tm_en_s pgm_s a0_s a1_s a2_s a3_s a4_s din_s] pin_levels
.model pin_levels dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
XPINS clk_s rst_n_s rd_s tm_en_s pgm_s a0_s a1_s a2_s a3_s a4_s din_s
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
save v(vdd) v(pfb) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
save v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
save v(dout16) v(dout17) v(dout18) v(dout19) v(dout20) v(dout21) v(dout22) v(dout23)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
  save v(xtop.xcore.xarray.fuse_s$k) v(xtop.xcore.xarray.fuse_i$k)
end
* Loosen the tolerance, because the bench counts bits. It saves a tenth of the time.
option reltol=2e-3
tran 250p 577n
let half = v(vdd)[0] / 2
compose word values 0 0 1 0 0 0 0 1 1 0 0 0 0 1 0 0 0 0 1 0 0 0 0 1
let errors = 0
let checks = 0

* read back the word: verify, read, read with VPGM at 0 V, read with a refused program,
* verify requested during a program
compose reads values 257.5n 297.5n 347.5n 412.5n 567.5n
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
  let read = 0
  while read < length(reads)
    let at = reads[read]
    let level = -1e30
    meas tran level find v(dout$k) at=$&at
    let checks = checks + 1
    if (level lt -1) | ((level gt half) ne word[$k])
      echo "miss: bit $k at $&at s"
      let errors = errors + 1
    end
    let read = read + 1
  end
end

* PFB: high after the good verify, low after the refused program and the early verify
compose pfb_times values 257.5n 462.5n 567.5n
compose pfb_expected values 1 0 0
let index = 0
while index < 3
  let at = pfb_times[index]
  let level = -1e30
  meas tran level find v(pfb) at=$&at
  let checks = checks + 1
  if (level lt -1) | ((level gt half) ne pfb_expected[index])
    echo "miss: PFB at $&at s"
    let errors = errors + 1
  end
  let index = index + 1
end

* fuses: blown exactly where the word is 1, before the reads and at the end,
* and no intact fuse above 1 mA while programming
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
  let before = -1e30
  let after = -1e30
  meas tran before find v(xtop.xcore.xarray.fuse_s$k) at=227.5n
  meas tran after find v(xtop.xcore.xarray.fuse_s$k) at=576.5n
  let checks = checks + 2
  if (before lt -1) | ((before gt half) ne word[$k])
    echo "miss: fuse $k after programming"
    let errors = errors + 1
  end
  if (after lt -1) | ((after gt half) ne word[$k])
    echo "miss: fuse $k at the end"
    let errors = errors + 1
  end
  if word[$k] = 0
    let peak = -1e30
    meas tran peak max v(xtop.xcore.xarray.fuse_i$k) from=0 to=227.5n
    let checks = checks + 1
    if (peak lt -1) | (peak gt 1)
      echo "miss: intact fuse $k carried $&peak mA"
      let errors = errors + 1
    end
  end
end
echo "checks = $&checks"
echo "bit_errors = $&errors"
.endc
.end
