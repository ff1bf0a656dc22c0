* source line driver
.subckt sl_driver SL VDD VPGM VSS SL_PD SL_PGM CLR_HV

* program switch, about 20 ohm (0.35 V at 18 mA) at VPGM 4.5 V, ss, 85 C
XMPS SL GP VPGM VPGM sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=58 as=59.5 pd=429 ps=440

* read pull-down, twice the first cut's width: the 24 read currents share it, so its drop
* made a column's threshold follow the other columns' data by up to 2.25% (design review
* row 24); at this width the share is halved
XMNS SL GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7200 l=0.5 nf=720 ad=1044 as=1048 pd=7752 ps=7780

* pull-down gate chain into about 11 pF; the last NMOS is doubled with the pull-down, so
* the pull-down still turns off within a clock, before the program switch turns on
XMND0N GD0 SL_PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND0P GD0 SL_PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMND1N GD1 GD0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XMND1P GD1 GD0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
XMND2N GD2 GD1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.5 nf=4 ad=4.64 as=5.8 pd=36.6 ps=45.8
XMND2P GD2 GD1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=64 l=0.5 nf=8 ad=9.28 as=10.4 pd=73.2 ps=82.4
XMND3N GN GD2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=256 l=0.5 nf=32 ad=37.2 as=39.4 pd=292 ps=310
* The pull-up is weak on purpose: SL then falls over a few ns at the end of
* a program, so the drain capacitance of each intact column discharges through its fuse at
* under 1 mA, and SL is still down within two clocks at ss for a verify that follows.
XMND3P GN GD2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=96 l=0.5 nf=12 ad=13.9 as=15.1 pd=110 ps=119

* level shifter input inverse
XMINVN PGMB SL_PGM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMINVP PGMB SL_PGM VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VPGM level shifter; weak long loads so 1.60 V inputs win against 5.5 V at fs, -40 C
XMLSN1 LQ SL_PGM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XMLSN2 LQB PGMB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XMLSP1 LQ LQB VPGM VPGM sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLSP2 LQB LQ VPGM VPGM sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* interlock clear, holds LQ at VPGM (switch off) while VDD is absent
XMLSC LQB CLR_HV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2

* switch gate buffer in the VPGM domain
XMGB0N GB0 LQ VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGB0P GB0 LQ VPGM VPGM sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* weak pull-down, so SL also rises over a few ns at the start of a program
XMGB1N GP GB0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMGB1P GP GB0 VPGM VPGM sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2

* VDD detector: VDD above about 1 V pulls DET low against the 20 um long load
XMDETN DET VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDETP DET VSS VPGM VPGM sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* clear buffer to 25 level shifters
XMCB0N DETB DET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCB0P DETB DET VPGM VPGM sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The release is slowed to about 100 ns by a weak pull-down into the line and a gate capacitor,
* so that on a fast VDD ramp the power-on reset has cleared the kit logic before the shifters are freed.
XMCB1N CLR_HV DETB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCB1P CLR_HV DETB VPGM VPGM sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMCDLY VSS CLR_HV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends sl_driver
