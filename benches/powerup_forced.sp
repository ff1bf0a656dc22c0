* power-up from the dangerous register states
.include $ROOT/benches/efuse_static.spice
.include $ROOT/benches/harness.spice
.include $ROOT/spice/array.spice
.include $ROOT/spice/ullage_top.spice

* every fuse intact
.param rfuse0=75 rfuse1=75 rfuse2=75 rfuse3=75 rfuse4=75 rfuse5=75
.param rfuse6=75 rfuse7=75 rfuse8=75 rfuse9=75 rfuse10=75 rfuse11=75
.param rfuse12=75 rfuse13=75 rfuse14=75 rfuse15=75 rfuse16=75 rfuse17=75
.param rfuse18=75 rfuse19=75 rfuse20=75 rfuse21=75 rfuse22=75 rfuse23=75

* supplies through 1 ohm
* VDD starts at 1.0 V, below the power-on reset's release, and ramps to full from 50 to
* 150 ns. VPGM is either there from the start (VSEL at 1) or follows from 200 to 300 ns.
VDDS vdd_s 0 pwl(0 1.0 50n 1.0 150n {vdd})
RDDS vdd_s vdd 1
VSEL sel 0 dc 1
VPGR ramp 0 pwl(0 0 200n 0 300n {vpgm})
BPGS vpgm_b 0 V = v(sel) > 0.5 ? {vpgm} : v(ramp)
VPGS vpgm_b vpgm_s 0
RPGS vpgm_s vpgm 1
VBUF vbuf 0 pwl(0 1.0 50n 1.0 150n {vdd})

* pins: no clock, RST_N high, so only the power-on reset can clear the registers
VHIGH high_s 0 pwl(0 1.0 50n 1.0 150n {vdd})
VLOW low_s 0 0
XPINS low_s high_s low_s low_s low_s low_s low_s low_s low_s low_s low_s
+ clk rst_n rd tm_en pgm a0 a1 a2 a3 a4 din vbuf pin_buffers

* device under test, sequencer as kit cells because their power-up state matters
XTOP vdd vpgm 0 clk rst_n rd tm_en pgm a0 a1 a2 a3 a4 din
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11
+ dout12 dout13 dout14 dout15 dout16 dout17 dout18 dout19 dout20 dout21 dout22 dout23
+ pfb ullage_top
XLOAD dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11
+ dout12 dout13 dout14 dout15 dout16 dout17 dout18 dout19 dout20 dout21 dout22 dout23 vbuf dout_loads
CPFB pfb 0 0.5p

* start the registers set: SL switch, program column and data; the SL pull-down is set
* by its own reset, and the address resets to column 0
* make netlist names each flip-flop after its output (xff_sl_pgm and so on). Each is
* forced on its slave latch, which holds while the clock is low.
.ic v(xtop.xseq.xff_sl_pgm.a_1108_47#)=1.0 v(xtop.xseq.xff_sl_pgm.a_1283_21#)=0
.ic v(xtop.xseq.xff_pgm_column.a_1108_47#)=1.0 v(xtop.xseq.xff_pgm_column.a_1283_21#)=0
.ic v(xtop.xseq.xff_data.a_1108_47#)=1.0 v(xtop.xseq.xff_data.a_1283_21#)=0

.control
set num_threads=1
save i(vpgs) v(xtop.sl_pgm) v(xtop.pgm_col0)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
  save v(xtop.xcore.xarray.fuse_i$k)
end

* VPGM first, then VDD first
let worst = -1e30
let idle = -1e30
let lowest = 1e30
foreach order 1 0
  alter vsel dc = $order
  tran 0.1n 400n 0 5n
  let held = -1e30
  meas tran held max v(xtop.sl_pgm) from=0 to=1n
  if held lt lowest
    let lowest = held
  end
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
    let peak = -1e30
    meas tran peak max v(xtop.xcore.xarray.fuse_i$k) from=0 to=400n
    if peak lt -1
      let worst = -1e30
      break
    end
    if peak gt worst
      let worst = peak
    end
  end
  let current = -1e30
  meas tran current max i(vpgs) from=350n to=400n
  if current lt -1
    let worst = -1e30
    break
  end
  if current gt idle
    let idle = current
  end
  echo "order $order: SL_PGM at start $&held V, fuse peak so far $&worst mA"
  if worst lt -1
    break
  end
end
if (worst lt -1) | (idle lt -1) | (lowest lt -1)
  echo "fuse_current_ma = unmeasured"
else
  echo "fuse_current_ma = $&worst"
  let idle_ua = idle * 1e6
  echo "vpgm_idle_ua = $&idle_ua"
  echo "sl_pgm_start_v = $&lowest"
end
.endc
.end
