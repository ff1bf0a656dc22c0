# Slow-corner set-up after the request queue

Once a read and a verify request could wait together, the routed sequencer missed set-up by 0.19 ns at the slow corner (ss_n40C_1v60, 5% derate). The worst path ran from the state flip-flop read_wait through the 14-input OR that decoded idle from the one-hot state, mapped as an or4_4 and an or4_1 of 1.5 and 1.7 ns, into SL_PD. The flow's own repair could not close it (RSZ-0062), and a tighter ABC delay target changed nothing, because the flow's speed script for ABC sets no delay target.

Fix. idle is a flip-flop of its own, reset to 1, loaded with exactly the condition that no state bit is set at the next edge. RD and PGM stay in its last gate. An induction proof in Yosys showed it always equal to the old decode, the sequencer's bench gives 0 failures against its reference model, and the slow corner's set-up slack is +0.19 ns. The sequencer grew by one cell, to 267.
