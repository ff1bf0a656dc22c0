# Threshold search left with a narrow interval

In the clean-clone CI of 565c90f the threshold search at ff bracketed 46 of the 48 thresholds to within 0.01%, but columns 18 and 21 only to within 1.43%, so threshold_resolution failed at ff against 0.5%.

Cause. Without mismatch the 24 comparators decide alike to a few tens of microvolts, and at ff the placed read put every column between +5.44 and +5.53 mV of SB - VR. There the decisions disagreed in no order (a 1 at +5.45 mV, a 0 at +5.52 mV), and columns 18 and 21 decided 0 at the top of the cluster, +5.52 and +5.53 mV, above every 1 of that read. The third read spreads the columns over the interval that the decisions leave, widened back by how far the placed read landed from its aim (+0.52 mV), so over 4.92 to 5.53 mV, and it landed about half a millivolt low again: every column decided 0. Columns 18 and 21 then had no decision above their own 0 nearer than the spread read's, 17 mV away, and their brackets spanned it.

Fix. The third read spreads the columns over at least 2 mV of SB - VR, four times how far a placed read lands from its aim, about the middle of the interval (LEAST in benches/thresholds.py, aim_interval in benches/search.py, with its tests). The intervals of the other corners in that run were 3.5 to 16 mV wide and are not changed. The search at ff on the tree of 565c90f with this change bracketed every threshold to within 0.098% (one run of the thresholds bench, extracted slice, RTL sequencer).

The clean-clone CI of 2ba63bf, with that change and the slice's spines moved apart, then left 8 of the 24 read thresholds at fs unbracketed. Each of those columns had decided 0 at about +2.16 mV in the placed read and, in the third read, 1 at +0.6 to +1.3 mV: the comparator's decision had moved by up to a millivolt between the two reads, and the third read had put these columns below their own 0, where a 1 contradicts it and a 0 adds nothing. The search counts a column whose own decisions contradict each other as unbracketed, and that is kept.

Second fix. The third read now puts each column on the side that its own decision left open (open_side in benches/search.py, with its tests): above its 0 or below its 1, and at least 2 mV past it. A first version kept it only 0.82 mV past (0.25 mV plus the placed read's miss); at fs the columns that had decided 1 at +2.16 mV then decided 1 again at +1.03 mV, the comparator's decision having moved by more than a millivolt, and with no 0 near them their brackets reached back to the spread read (1.40%). With 2 mV the search on the tree of 2ba63bf bracketed every threshold at every corner, to within 0.056% (tt), 0.12% (ss), 0.091% (ff), 0.085% (fs) and 0.19% (sf), one run each of the thresholds bench (extracted slice, RTL sequencer).
