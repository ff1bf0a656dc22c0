# Threshold search left with a narrow interval

In the clean-clone CI of 565c90f the threshold search at ff bracketed 46 of the 48 thresholds to within 0.01%, but columns 18 and 21 only to within 1.43%, so threshold_resolution failed at ff against 0.5%.

Cause. Without mismatch the 24 comparators decide alike to a few tens of microvolts, and at ff the placed read put every column between +5.44 and +5.53 mV of SB - VR. There the decisions disagreed in no order (a 1 at +5.45 mV, a 0 at +5.52 mV), and columns 18 and 21 decided 0 at the top of the cluster, +5.52 and +5.53 mV, above every 1 of that read. The third read spreads the columns over the interval that the decisions leave, widened back by how far the placed read landed from its aim (+0.52 mV), so over 4.92 to 5.53 mV, and it landed about half a millivolt low again: every column decided 0. Columns 18 and 21 then had no decision above their own 0 nearer than the spread read's, 17 mV away, and their brackets spanned it.

Fix. The third read spreads the columns over at least 2 mV of SB - VR, four times how far a placed read lands from its aim, about the middle of the interval (LEAST in benches/thresholds.py, aim_interval in benches/search.py, with its tests). The intervals of the other corners in that run were 3.5 to 16 mV wide and are not changed. The search at ff on the tree of 565c90f with this change bracketed every threshold to within 0.098% (one run of the thresholds bench, extracted slice, RTL sequencer).
