* rwl boost
.subckt rwl_boost RWL VDD VSS RWL_EN

* input buffer
* inv_8 keeps RWL_EN near 15 fF and gives sharp edges to all three paths
XIN RWL_EN VSS VSS VDD VDD ENB sky130_fd_sc_hd__inv_8

* delay taps
* two stages hold the kick until PD and PG have fallen
XD1 ENB VSS VSS VDD VDD ED1 sky130_fd_sc_hd__inv_2
XD2 ED1 VSS VSS VDD VDD EDB2 sky130_fd_sc_hd__inv_2

* bottom plate kick
* KT rises after the delay taps and falls as soon as ENB rises
XK1 ENB EDB2 VSS VSS VDD VDD KT sky130_fd_sc_hd__nor2_8
* two inv_16 drive the eight kick inverters at a fan-out near 4
XK2A KT VSS VSS VDD VDD KB sky130_fd_sc_hd__inv_16
XK2B KT VSS VSS VDD VDD KB sky130_fd_sc_hd__inv_16
* eight inv_16 lift BOT fast enough for 2.6 V within 1.2 ns at ss with 30% more load
XK3A KB VSS VSS VDD VDD BOT sky130_fd_sc_hd__inv_16
XK3B KB VSS VSS VDD VDD BOT sky130_fd_sc_hd__inv_16
XK3C KB VSS VSS VDD VDD BOT sky130_fd_sc_hd__inv_16
XK3D KB VSS VSS VDD VDD BOT sky130_fd_sc_hd__inv_16
XK3E KB VSS VSS VDD VDD BOT sky130_fd_sc_hd__inv_16
XK3F KB VSS VSS VDD VDD BOT sky130_fd_sc_hd__inv_16
XK3G KB VSS VSS VDD VDD BOT sky130_fd_sc_hd__inv_16
XK3H KB VSS VSS VDD VDD BOT sky130_fd_sc_hd__inv_16

* pull-down gate
* PD rises together with the BOT fall, so RWL leads BOOT down instead of
* lagging it and forward-biasing the MDRV drain into its BOOT well
XP1 ENB VSS VSS VDD VDD PN sky130_fd_sc_hd__inv_8
* four inv_16 open MPD (0.2 pF gate) within the BOT fall
XP2A PN VSS VSS VDD VDD PD sky130_fd_sc_hd__inv_16
XP2B PN VSS VSS VDD VDD PD sky130_fd_sc_hd__inv_16
XP2C PN VSS VSS VDD VDD PD sky130_fd_sc_hd__inv_16
XP2D PN VSS VSS VDD VDD PD sky130_fd_sc_hd__inv_16

* driver gate
* PG goes high only after KB, so MDRV still carries RWL charge back to BOOT while BOT falls
XG1 ENB KB VSS VSS VDD VDD GN sky130_fd_sc_hd__nand2_8
* three inv_16 for the 0.25 pF gate of MDRV
XG2A GN VSS VSS VDD VDD PG sky130_fd_sc_hd__inv_16
XG2B GN VSS VSS VDD VDD PG sky130_fd_sc_hd__inv_16
XG2C GN VSS VSS VDD VDD PG sky130_fd_sc_hd__inv_16

* boost capacitor
* 5 x 1.8 pF: BOOT shares 2 x VDD of charge with the RWL load, the MDRV gate and the BOOT wells,
* giving 2.78 V at fs with 30% more load and 3.55 V at ff with 30% less (floor 2.6 V, rating 4.5 V)
XC1 BOOT BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 BOOT BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 BOOT BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 BOOT BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5 BOOT BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* boot precharge
* w=80 refills BOOT to within 15 mV of VDD in the 10 ns between reads at every corner
* Its gate is RWL, so it closes once RWL follows BOOT up.
XMPRE VDD RWL BOOT BOOT sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* rwl driver
* w=180 keeps RWL within 0.45 V of BOOT on both edges; a wider gate only adds load
XMDRV RWL PG BOOT BOOT sky130_fd_pr__pfet_g5v0d10v5 w=180 l=0.5 nf=18 ad=26.1 as=29 pd=185.2 ps=205.8

* rwl pull-down
* w=120 brings RWL below 0.1 V within 0.8 ns of RWL_EN falling at ss
XMPD RWL PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
.ends rwl_boost
