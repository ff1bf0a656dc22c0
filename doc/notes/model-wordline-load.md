# Model's wordline load

The sensing model's read-path run holds 12 slices, while the booster drives RWL for 24 in the array. Its RWL at ff was 3.60 V, MN2 was correspondingly stronger, and the model's read threshold lay 9.9% above the transistors' at ff, close to the 10% of model_agreement.

Fix. The run loads RWL with the wordline devices (MN2 and both isolation devices, channels at mid-rail) and the extracted RWL wiring of the 12 absent columns. The bench first held these as hand copies of the slice's sizes and of its 10.4 fF of RWL wiring; it now writes them from the slice in the netlist that it runs (every device gated by RWL and every capacitance on RWL), so the load follows any change to the slice. RWL at ff fell to 3.48 V. With SAEN held for a whole clock in both, model_agreement went from 9.9 to 8.3% at ff and from 1.8 to 0.8% at ss (model bench, one run each, extracted slice, RTL sequencer). At tt, fs and sf the CI run of df1859c gives 2.2, 0.7 and 2.4%, against 3.2, 1.2 and 2.5% in the CI run of 82bcfe5 (cut off by a machine shutdown after its spec rows), before both changes.

The planted model fault, a booster with a quarter of its capacitance, relied on the lighter load. The model now follows its sag (9.5% at ff with this fix, 1.2% at ff and 2.3% at tt once the offset was also taken at SAEN, one run each), so the fault is not caught. It stays as a listed miss in signoff/pending, and a second model fault was planted that the model's read path can follow only in part: VR's hold device ten times too wide, which pulls the shared VREF line down in all 24 columns while the read path holds 12.
