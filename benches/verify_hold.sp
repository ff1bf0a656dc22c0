* verify of a matched word held for 1 us
.include $ROOT/benches/efuse_static.spice
.include $ROOT/benches/harness.spice
.include $ROOT/spice/array.spice
.include $ROOT/spice/ullage_top.spice
.include $ROOT/spice/sequencer_rtl.spice

* every fuse intact, PD clear after reset: the word matches
.param rfuse0=75 rfuse1=75 rfuse2=75 rfuse3=75 rfuse4=75 rfuse5=75
.param rfuse6=75 rfuse7=75 rfuse8=75 rfuse9=75 rfuse10=75 rfuse11=75
.param rfuse12=75 rfuse13=75 rfuse14=75 rfuse15=75 rfuse16=75 rfuse17=75
.param rfuse18=75 rfuse19=75 rfuse20=75 rfuse21=75 rfuse22=75 rfuse23=75

* supplies through 1 ohm, pin buffers on a supply of their own
VDDS vdd_s 0 {vdd}
RDDS vdd_s vdd 1
VPGS vpgm_s 0 {vpgm}
RPGS vpgm_s vpgm 1
VBUF vbuf 0 {vdd}

* pins: RD and TM_EN held for the whole compare
* The clock stops after twelve cycles, once COMP_EN is up, so the hold takes long
* steps. With the sequencer as RTL it loads nothing analog but its pin buffer.
VCLK clk_s 0 pulse(0 {vdd} 2.45n 0.1n 0.1n 2.4n 5n 12)
VRST rst_n_s 0 pwl(0 0 5n 0 5.1n {vdd})
VREQ req_s 0 pwl(0 0 10n 0 10.1n {vdd})
VLOW low_s 0 0
XPINS clk_s rst_n_s req_s req_s low_s low_s low_s low_s low_s low_s low_s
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
save v(vdd) v(xtop.xcore.comp_en) v(pfb)
tran 500p 1040n 0 5n
let half = v(vdd)[0] / 2
let rise = -1e30
let lowest = -1e30
meas tran rise when v(xtop.xcore.comp_en)=$&half rise=1
let until = rise + 1u
let ends = time[length(time) - 1]
meas tran lowest min v(pfb) from=$&rise to=$&until
if (rise lt -1) | (lowest lt -1) | (until gt ends)
  echo "pfb_min_ratio = unmeasured"
else
  let ratio = lowest / v(vdd)[0]
  echo "pfb_min_ratio = $&ratio"
end
.endc
.end
