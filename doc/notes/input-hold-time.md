# Input hold time at the sequencer's pins

The first routed flow of the sequencer held its inputs only up to the clock edge at the pins. Hold then failed by 0.42 ns at the slow corner and by 0.14 ns at the fast one, from RD straight into the flip-flop rd_last. The clock tree's own insertion delay (0.76 to 0.84 ns at ss_n40C_1v60) is what turns the 1 ns set-up of the port table into a pass, and the same delay takes the hold margin away. The flow's hold repair added no buffer (RSZ-0064), because the other loads of the RD input buffer had little set-up slack to give.

Fix. The inputs are held 0.5 ns after the rising edge at the pins, which the datasheet's pin table now gives as the input hold time and flow/constraint.sdc as the inputs' minimum delay. A driver clocked from the same CLK meets it with its clock-to-output delay. Every bench already holds the inputs 2.5 ns after the edge.
