* sense reference
.subckt sense_ref VREF VDD VSS

* upper leg, ten 20.8 kohm units: 4.3 uA at 1.8 V keeps the idle current low
XRU0 VDD U1 VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRU1 U1 U2 VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRU2 U2 U3 VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRU3 U3 U4 VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRU4 U4 U5 VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRU5 U5 U6 VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRU6 U6 U7 VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRU7 U7 U8 VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRU8 U8 U9 VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRU9 U9 VREF VSS sky130_fd_pr__res_high_po w=0.35 l=20

* lower leg, identical units so the ratio holds over corners
XRL0 VREF L1 VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRL1 L1 L2 VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRL2 L2 L3 VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRL3 L3 L4 VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRL4 L4 L5 VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRL5 L5 L6 VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRL6 L6 L7 VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRL7 L7 L8 VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRL8 L8 L9 VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRL9 L9 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20

* decoupling, four 0.6 pF units: about 24 comparator input loads absorb the kickback
XC0 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XC1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XC2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XC3 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
.ends sense_ref
