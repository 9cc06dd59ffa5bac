# npn13G2 self-heating stalled mismatch samples

**Seen.** Four of 30 spread samples stopped with "Timestep too small" 4 us into the power-up,
naming QA. VDD was 1.33 V, QA's node 2 mV and the kick was not yet conducting.

**Cause.** The npn13G2 model carries a thermal node (selft=1). With a unit at almost zero current
the electrothermal iteration does not converge in some mismatch draws. The same sample with
selft=0 on every unit ran to the end and gave VREF = 1.042 V. A larger gmin did not help.

**Fix.** Every npn13G2 of the macro has selft=0. The effect on the result is negligible: the
hottest unit, in Q1, dissipates about 1.3 uW, and with the model's thermal resistance (about
11 K/mW for one unit) that is a 0.015 K rise, under 0.03 mV of VBE.
