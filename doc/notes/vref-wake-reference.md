# VREF judged against the idle supply in the wake-time run

The wake-time run (make vref_wake) judged VREF at SAEN against half of VDD taken before the read, while the slice_read block bench and the threshold search take VDD at the same moment as VREF. A read of 24 columns pulls VDD down through the bench's 1 ohm supply, by 0.58% at ss, and the comparators weigh VREF against bitlines divided from that lower VDD. So most of the 0.70% error that the run reported after wake-up was the supply droop of the read itself, which VREF is not meant to follow from its idle value.

Fix. The run judges VREF against VDD at the same moment and still prints the error against the idle VDD. A test with a 2% supply dip at each read tells the two apart.

Result at ss, extracted slice, RTL sequencer, with SAEN held for a whole clock: VREF at SAEN is 0.23% below VDD/2 at 6 us and 0.11 to 0.14% below from 8 us on, every read of the word right from 0.5 us, so the wake time is 6 us. Against the idle VDD the same reads give 0.81% at 6 us and 0.69 to 0.71% from 8 us on.
