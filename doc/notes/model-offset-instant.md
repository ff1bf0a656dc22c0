# Model's offset taken at the strobe

The sensing model builds its decision level from three terms: VREF, the comparators' offset referred to the bitline, and the bitline's settling. The model bench took the offset from the read-path run with the bitline and VREF just before each slice's strobe, but the settling with the bitline just before SAEN. The sample gates close on SB and VR as SAEN rises, and in the 0.4 to 0.5 ns before the strobe their closing lifts the bitline by a few tens of millivolts at ff (the whole circuit at ff showed SB - BL of +21 mV at 1.4 kohm and +80 mV at 3.0 kohm just before the strobe, so the step follows the data). The offset therefore counted a step that the comparator never sees, and the model's read threshold lay 7.1 to 8.3% above the transistors' at ff (CI run df1859c), close to the 10% of model_agreement.

Fix. The read-path run now takes the bitline, VREF, SL, VDD and RWL 50 ps before SAEN crosses VDD/2, the instant at which the settling is taken, so the three terms add up at one instant. The steps that the closing gates give SB and VR are still printed, from the values just before the strobe.

model_agreement after the fix, one model-bench run at each corner (extracted slice, RTL sequencer): tt 0.97%, ss 0.34%, ff 0.94%, fs 1.19%, sf 1.15%, against 2.2, 0.8, 8.3, 0.7 and 2.4% in the CI run of df1859c. The clean-clone CI of a9295a3, after the SL pull-down and the slice's wiring had also changed, gave tt 1.11%, ss 0.34%, ff 1.26%, fs 0.75% and sf 1.06%.
