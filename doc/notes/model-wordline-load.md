# Model's wordline load

The sensing model's read-path run holds 12 slices, while the booster drives RWL for 24 in the array. Its RWL at ff was 3.60 V, MN2 was correspondingly stronger, and the model's read threshold lay 9.9% above the transistors' at ff, close to the 10% of model_agreement.

Fix. The run loads RWL with the wordline devices (MN2 and both isolation devices, channels at mid-rail) and the extracted RWL wiring of the 12 absent columns. RWL at ff fell to 3.48 V. With SAEN held for a whole clock in both, model_agreement went from 9.9 to 8.3% at ff and from 1.8 to 0.8% at ss (model bench, one run each, extracted slice, RTL sequencer). At tt, fs and sf the CI run of df1859c gives 2.2, 0.7 and 2.4%, against 3.2, 1.2 and 2.5% in the CI run of 82bcfe5 (cut off by a machine shutdown after its spec rows), before both changes.

The planted model fault, a booster with a quarter of its capacitance, relied on the lighter load. The model now follows most of its sag and reached 9.5% at ff, so the fault is no longer caught and is listed in signoff/pending until a slip that the model cannot follow is planted.
