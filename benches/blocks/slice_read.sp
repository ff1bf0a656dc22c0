* slice read path with 24 columns on one VREF

* fuse, a plain resistor
.subckt efuse_link SL X rfuse=75
RFUSE SL X {rfuse}
.ends efuse_link

* column: fuse, slice, wire estimates and the DOUT load
.subckt column SL VDD VPGM VSS RWL BLPRE STRONG_N WEAK_N SAEN DCLR PGM_COL CLR_HV PD COMP_EN MATCH VREF DOUT
XF SL X efuse_link rfuse=75
XS X VDD VPGM VSS RWL BLPRE STRONG_N WEAK_N SAEN DCLR PGM_COL CLR_HV PD COMP_EN MATCH VREF DOUT slice
CBL XS.BL VSS 6f
CX X VSS 5f
CSB XS.SB VSS 3f
CVR XS.VR VSS 3f
CRWL RWL VSS 3f
CPRE BLPRE VSS 2f
CSTR STRONG_N VSS 2f
CWEAK WEAK_N VSS 2f
CSAEN SAEN VSS 2f
CCMP COMP_EN VSS 2f
CCLR DCLR VSS 2f
CMAT MATCH VSS 3f
CREF VREF VSS 2f
XLD DOUT VSS VSS VDD VDD DOUTB sky130_fd_sc_hd__inv_1
CLD DOUT VSS 20f
.ends column

* supplies through 1 ohm
VDDS vdd_s 0 {vdd}
RDDS vdd_s vdd 1
VPGS vpgm_s 0 {vpgm}
RPGS vpgm_s vpgm 1

* sequencer stand-in: read (mode 0) or verify (mode 1) timing, two reads 15 or 20 ns apart,
* SAEN high for a whole clock, DOUT cleared once the comparator has reset
VMODE mode 0 dc 0
VONR onr 0 pwl(0 0 2n 0 2.1n {vdd} 9.5n {vdd} 9.6n 0 17n 0 17.1n {vdd} 24.5n {vdd} 24.6n 0)
VONV onv 0 pwl(0 0 2n 0 2.1n {vdd} 14.5n {vdd} 14.6n 0 22n 0 22.1n {vdd} 34.5n {vdd} 34.6n 0)
VSAR sar 0 pwl(0 0 7n 0 7.1n {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd} 27n {vdd} 27.1n 0)
VSAV sav 0 pwl(0 0 12n 0 12.1n {vdd} 17n {vdd} 17.1n 0 32n 0 32.1n {vdd} 37n {vdd} 37.1n 0)
BON on 0 V = v(mode) > 0.5 ? v(onv) : v(onr)
BPRE blpre_s 0 V = {vdd} - v(on)
BRWL rwl_en_s 0 V = v(on)
BSTR strong_s 0 V = v(mode) > 0.5 ? {vdd} : {vdd} - v(on)
BWEAK weak_s 0 V = v(mode) > 0.5 ? {vdd} - v(on) : {vdd}
BSAEN saen_s 0 V = v(mode) > 0.5 ? v(sav) : v(sar)
VCLR dclr_s 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 19.5n 0 19.6n {vdd} 20.5n {vdd} 20.6n 0)
VLOW low_s 0 dc 0
VHIGH high_s 0 dc {vdd}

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

* 24 columns
XC0 sl vdd vpgm 0 rwl blpre strong_n weak_n saen dclr pgm_col clr_hv pd comp_en match vref dout0 column
XC1 sl vdd vpgm 0 rwl blpre strong_n weak_n saen dclr pgm_col clr_hv pd comp_en match vref dout1 column
XC2 sl vdd vpgm 0 rwl blpre strong_n weak_n saen dclr pgm_col clr_hv pd comp_en match vref dout2 column
XC3 sl vdd vpgm 0 rwl blpre strong_n weak_n saen dclr pgm_col clr_hv pd comp_en match vref dout3 column
XC4 sl vdd vpgm 0 rwl blpre strong_n weak_n saen dclr pgm_col clr_hv pd comp_en match vref dout4 column
XC5 sl vdd vpgm 0 rwl blpre strong_n weak_n saen dclr pgm_col clr_hv pd comp_en match vref dout5 column
XC6 sl vdd vpgm 0 rwl blpre strong_n weak_n saen dclr pgm_col clr_hv pd comp_en match vref dout6 column
XC7 sl vdd vpgm 0 rwl blpre strong_n weak_n saen dclr pgm_col clr_hv pd comp_en match vref dout7 column
XC8 sl vdd vpgm 0 rwl blpre strong_n weak_n saen dclr pgm_col clr_hv pd comp_en match vref dout8 column
XC9 sl vdd vpgm 0 rwl blpre strong_n weak_n saen dclr pgm_col clr_hv pd comp_en match vref dout9 column
XC10 sl vdd vpgm 0 rwl blpre strong_n weak_n saen dclr pgm_col clr_hv pd comp_en match vref dout10 column
XC11 sl vdd vpgm 0 rwl blpre strong_n weak_n saen dclr pgm_col clr_hv pd comp_en match vref dout11 column
XC12 sl vdd vpgm 0 rwl blpre strong_n weak_n saen dclr pgm_col clr_hv pd comp_en match vref dout12 column
XC13 sl vdd vpgm 0 rwl blpre strong_n weak_n saen dclr pgm_col clr_hv pd comp_en match vref dout13 column
XC14 sl vdd vpgm 0 rwl blpre strong_n weak_n saen dclr pgm_col clr_hv pd comp_en match vref dout14 column
XC15 sl vdd vpgm 0 rwl blpre strong_n weak_n saen dclr pgm_col clr_hv pd comp_en match vref dout15 column
XC16 sl vdd vpgm 0 rwl blpre strong_n weak_n saen dclr pgm_col clr_hv pd comp_en match vref dout16 column
XC17 sl vdd vpgm 0 rwl blpre strong_n weak_n saen dclr pgm_col clr_hv pd comp_en match vref dout17 column
XC18 sl vdd vpgm 0 rwl blpre strong_n weak_n saen dclr pgm_col clr_hv pd comp_en match vref dout18 column
XC19 sl vdd vpgm 0 rwl blpre strong_n weak_n saen dclr pgm_col clr_hv pd comp_en match vref dout19 column
XC20 sl vdd vpgm 0 rwl blpre strong_n weak_n saen dclr pgm_col clr_hv pd comp_en match vref dout20 column
XC21 sl vdd vpgm 0 rwl blpre strong_n weak_n saen dclr pgm_col clr_hv pd comp_en match vref dout21 column
XC22 sl vdd vpgm 0 rwl blpre strong_n weak_n saen dclr pgm_col clr_hv pd comp_en match vref dout22 column
XC23 sl vdd vpgm 0 rwl blpre strong_n weak_n saen dclr pgm_col clr_hv pd comp_en match vref dout23 column

.control
set num_threads=1
save v(vdd) v(vref) v(saen) v(dout0) v(xc0.xs.sb) v(xc0.xs.vr) v(xc0.xs.sample)
+ v(xc0.xs.p1) v(xc0.xs.p2) v(xc0.xs.on) v(xc0.xs.op) v(xc0.xs.tail) v(xc0.xs.sbpass) v(xc0.xs.vrpass)
+ v(xc0.xs.q) v(xc0.xs.qb) v(xc0.xs.strobe) v(xc0.xs.strobed) v(xc0.xs.sampleb)

* keep the search state in the constant plot, which every later plot can see
setplot const
let vddn = @vdds[dc]
let half = vddn / 2
let over = -1
let under = 1
let vreferr = 0
let mode = 0
let set = 0
let step = 0
let rfuse = 0
let rn = 0
let ra = 0
let da = 0
let rest = 0
let rlo = 0
let rhi = 0
let dlo1 = 0
let dlo2 = 0
let qlo1 = 0
let qlo2 = 0
let slope = 0
let plain = 0
let th1 = 0
let th2 = 0
let ok = 0
let tstop = 0
let tdone1 = 0
let tdone2 = 0
let guess = 0

* modes: read, then verify; data sets: neighbours equal to column 0, at 75 ohm, at 30 kohm
while mode < 2
  alter vmode dc = mode
  let guess = 2700 + 10300 * mode
  let tdone1 = 11.95n + 5n * mode
  let tdone2 = 26.95n + 10n * mode
  let tstop = 27.5n + 10n * mode
  let set = 0
  while set < 3
    let step = 0
    let ok = 0
    if set > 0
      let step = 5
    end
    while step < 6
      * choose the fuse value: a guess, a Newton step, then 1% either side of the secant estimate
      if step = 0
        let rfuse = guess
      end
      if step = 1
        let rfuse = exp(ln(ra) - 4 * da / vddn)
      end
      if step = 3
        let rfuse = rlo
      end
      if step = 4
        let rfuse = rhi
      end
      if step = 5
        let rfuse = rest
      end
      let rn = rfuse
      if set = 1
        let rn = 75
      end
      if set = 2
        let rn = 30000
      end
      alter r.xc0.xf.rfuse = $&rfuse
      foreach col 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
        alter r.xc{$col}.xf.rfuse = $&rn
      end

      * run two reads and sample both comparator inputs as the gates open
      tran 0.1n $&tstop
      meas tran topen1 when v(xc0.xs.sample)=$&half fall=1
      meas tran topen2 when v(xc0.xs.sample)=$&half fall=2
      meas tran sb1 find v(xc0.xs.sb) at=$&topen1
      meas tran vr1 find v(xc0.xs.vr) at=$&topen1
      meas tran sb2 find v(xc0.xs.sb) at=$&topen2
      meas tran vr2 find v(xc0.xs.vr) at=$&topen2
      meas tran tsa1 when v(saen)=$&half rise=1
      meas tran tsa2 when v(saen)=$&half rise=2
      meas tran ref1 find v(vref) at=$&tsa1
      meas tran ref2 find v(vref) at=$&tsa2
      meas tran sup1 find v(vdd) at=$&tsa1
      meas tran sup2 find v(vdd) at=$&tsa2
      let q1 = -1e30
      let q2 = -1e30
      meas tran q1 find v(dout0) at=$&tdone1
      meas tran q2 find v(dout0) at=$&tdone2
      let d1 = sb1 - vr1
      let d2 = sb2 - vr2
      echo "step: mode $&mode set $&set step $&step rfuse $&rfuse diff1 $&d1 diff2 $&d2 dout1 $&q1 dout2 $&q2"

      * keep the worst VREF error and node peaks
      let e1 = 100 * (ref1 - sup1 / 2) / (sup1 / 2)
      let e2 = 100 * (ref2 - sup2 / 2) / (sup2 / 2)
      if abs(e1) > abs(vreferr)
        let vreferr = e1
      end
      if abs(e2) > abs(vreferr)
        let vreferr = e2
      end
      * the clear pulse between the reads is left out of the peaks, it is no read
      let win = (time gt 1.5n) & ((time lt 19.4n) | (time gt 20.9n))
      let peak = vecmax((v(xc0.xs.p1) - v(vdd)) * win - 1 + win)
      let peak = max(peak, vecmax((v(xc0.xs.p2) - v(vdd)) * win - 1 + win))
      let peak = max(peak, vecmax((v(xc0.xs.on) - v(vdd)) * win - 1 + win))
      let peak = max(peak, vecmax((v(xc0.xs.op) - v(vdd)) * win - 1 + win))
      let peak = max(peak, vecmax((v(xc0.xs.tail) - v(vdd)) * win - 1 + win))
      let peak = max(peak, vecmax((v(xc0.xs.sb) - v(vdd)) * win - 1 + win))
      let peak = max(peak, vecmax((v(xc0.xs.vr) - v(vdd)) * win - 1 + win))
      let peak = max(peak, vecmax((v(xc0.xs.sbpass) - v(vdd)) * win - 1 + win))
      let peak = max(peak, vecmax((v(xc0.xs.vrpass) - v(vdd)) * win - 1 + win))
      let peak = max(peak, vecmax((v(xc0.xs.q) - v(vdd)) * win - 1 + win))
      let peak = max(peak, vecmax((v(xc0.xs.qb) - v(vdd)) * win - 1 + win))
      let peak = max(peak, vecmax((v(xc0.xs.strobe) - v(vdd)) * win - 1 + win))
      let peak = max(peak, vecmax((v(xc0.xs.strobed) - v(vdd)) * win - 1 + win))
      let peak = max(peak, vecmax((v(xc0.xs.sampleb) - v(vdd)) * win - 1 + win))
      let over = max(over, peak)
      let low = vecmin(v(xc0.xs.p1))
      let low = min(low, vecmin(v(xc0.xs.p2)))
      let low = min(low, vecmin(v(xc0.xs.on)))
      let low = min(low, vecmin(v(xc0.xs.op)))
      let low = min(low, vecmin(v(xc0.xs.tail)))
      let low = min(low, vecmin(v(xc0.xs.sb)))
      let low = min(low, vecmin(v(xc0.xs.vr)))
      let low = min(low, vecmin(v(xc0.xs.sbpass)))
      let low = min(low, vecmin(v(xc0.xs.vrpass)))
      let under = min(under, low)

      * use the step
      if step = 0
        let ra = rfuse
        let da = d1
        let step = 1
      else
        if step = 1
          let slope = (d1 - da) / (ln(rfuse) - ln(ra))
          let rest = exp(ln(rfuse) - d1 / slope)
          let rlo = rest * 0.99
          let rhi = rest * 1.01
          let step = 3
        else
          if step = 3
            let dlo1 = d1
            let dlo2 = d2
            let qlo1 = q1
            let qlo2 = q2
            let step = 4
          else
            if step = 4
              * DOUT must read 0 at 1% below the estimate and 1 at 1% above it, in both reads
              let ok = (qlo1 lt half) & (q1 gt half) & (qlo2 lt half) & (q2 gt half)
              let slope = (d1 - dlo1) / (ln(rhi) - ln(rlo))
              let th1 = exp(ln(rlo) - dlo1 / slope) / 1000
              let th2 = exp(ln(rlo) - dlo2 / slope) / 1000
              let rest = 1000 * th1
              let plain = th1
              let step = 6
            else
              * neighbours changed: one run at the plain threshold, interpolated with the plain slope
              let th1 = exp(ln(rfuse) - d1 / slope) / 1000
              let th2 = exp(ln(rfuse) - d2 / slope) / 1000
              let ok = 1
              let step = 6
            end
          end
        end
      end
      destroy all
    end

    * report column 0
    let shift = 100 * (th1 - plain) / plain
    let again = 100 * (th2 - th1) / th1
    if mode = 0
      set name = read
    else
      set name = verify
    end
    if set = 0
      echo "{$name}_kohm = $&th1"
      echo "{$name}_again_shift_pct = $&again"
      echo "{$name}_bracket_ok = $&ok"
    end
    if set = 1
      echo "{$name}_n75_kohm = $&th1"
      echo "{$name}_n75_shift_pct = $&shift"
      echo "{$name}_n75_again_shift_pct = $&again"
    end
    if set = 2
      echo "{$name}_n30k_kohm = $&th1"
      echo "{$name}_n30k_shift_pct = $&shift"
      echo "{$name}_n30k_again_shift_pct = $&again"
    end
    let set = set + 1
  end
  let mode = mode + 1
end

let overmv = 1000 * over
let undermv = 1000 * under
echo "vref_error_pct = $&vreferr"
echo "peak_over_vdd_mv = $&overmv"
echo "lowest_node_mv = $&undermv"
.endc
.end
