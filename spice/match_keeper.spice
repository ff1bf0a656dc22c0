* match keeper
.subckt match_keeper MATCH PFB VDD VSS COMP_EN

* precharge while COMP_EN is low: 200 fF of matchline within one clock
XMPRE MATCH COMP_EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch-back keeper, long so one leg wins and 24 leaking legs do not
XMKEEP MATCH MATCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* match inverter, drives the keeper and the output stage
XMNI MATCHB MATCH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPI MATCHB MATCH VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* taper toward the pin
XMN3 MID MATCHB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3 MID MATCHB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PFB driver, 0.5 pF pin load in under 1 ns
XMN4 PFBB MID VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=8.58
XMP4 PFBB MID VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=16.58
XMN5 PFB PFBB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.9 pd=18.3 ps=22.9
XMP5 PFB PFBB VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=5.8 pd=34.3 ps=40.6
.ends match_keeper
