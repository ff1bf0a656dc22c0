# Read and verify requests lost behind a waiting one

The sequencer kept one waiting request, as a flag with the TM_EN that came with it. A second RD rise of the other kind while one request waited, or one at the edge where the waiting request started, was dropped. A verify request lost that way leaves COMP_EN low, so PFB stays high and reports a pass for a fuse that was never compared. The sequencer's self-checking bench (benches/logic/sequencer_tb.sv) found it in 70 of its checks: a read pulse and then a verify pulse during a program, and a verify pulse at the edge where a waiting read started.

Fix. One read and one verify can now wait together, and they run in the order they were made (flip-flops wait_read, wait_verify and verify_first in rtl/sequencer.sv). A request of a kind that is already waiting joins it, and a request at the edge where a waiting one starts waits in turn unless it is of the same kind. The reference model keeps the same queue, and the bench gives 0 failures in 493725 checks. The datasheet's Operation section says how requests queue.
