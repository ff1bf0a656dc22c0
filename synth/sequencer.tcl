# Sequencer synthesis to sky130_fd_sc_hd
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir build/rtl
file mkdir $out_dir

# Clock gating, scan, latches, tristates, delay, low-power and analog cells stay out
set dont_use {}
foreach pattern {
  *__dlclkp_* *__sdlclkp_* *__sdf* *__sedf* *__dl* *__clkdlybuf* *__clkbuf_* *__clkinv*
  *__lpflow_* *__probe* *__macro_* *__ebufn_* *__einv* *__edf* *__diode_* *__decap_*
  *__fill_* *__tap* *__bufbuf_*
} {
  lappend dont_use -dont_use $pattern
}

read_liberty -lib $liberty
read_slang rtl/sequencer.sv
hierarchy -check -top sequencer

# Keep the hand-picked state encoding
synth -top sequencer -flatten -nofsm

# Map flip-flops, then the logic
dfflibmap -liberty $liberty {*}$dont_use

# Map for delay, then buffer and size the gates
set abc_script "+strash;&get,-n;&fraig,-x;&put;scorr;dc2;strash;&get,-n;&dch,-f;&nf,-D,300;&put;topo;buffer,-N,8;upsize,-D,300;dnsize,-D,300;stime,-p"

# Map the kept state terms on their own, so the inputs stay in the last gates
select -set terms a:keep %cie*
abc -liberty $liberty {*}$dont_use -script $abc_script @terms
# The rest runs from flip-flop to flip-flop within a 5 ns period, so it is mapped
# for delay without upsizing: large-drive cells only add transistors to every run
set abc_rest [string map {"upsize,-D,300;dnsize,-D,300;" ""} $abc_script]
abc -liberty $liberty {*}$dont_use -script $abc_rest
opt_clean -purge

# Upsize the flip-flops of the read-timing outputs for fast edges into their loads
foreach port {BLPRE STRONG_N WEAK_N RWL_EN SAEN COMP_EN} {
  foreach flop {dfrtp dfstp} {
    chtype -map sky130_fd_sc_hd__${flop}_1 sky130_fd_sc_hd__${flop}_4 o:$port %ci1:+\[Q\]
  }
}

# Tie constants and give no port a second name
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

check -assert
select -module sequencer
tee -o $out_dir/sequencer.stat stat -liberty $liberty

write_json -selected $out_dir/sequencer.json
write_verilog -noattr -noexpr $out_dir/sequencer.synth.v
