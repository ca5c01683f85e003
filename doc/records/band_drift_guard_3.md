# Band drift guard, attempt 3: stage 1 device against the ring's own drift

With the floor fixed, the VCO read at the same band and vctrl runs slower hot at every corner, by up to 16 % at tt and 18 % at ff, 1.89 V, band 7, vctrl = 0.70 vdd (bands 0, 3 and 7 at 0.25, 0.475 and 0.70 vdd, -40 against 125 C, every process at 1.71, 1.8 and 1.89 V, schematic). With regular PMOS in stage 1 the ss corner drifted the other way by up to 31 %, so no one choice of that stage cancels the drift at every process.

The reserve d = 0.22 that this drift asks gives a guard of (1.04 + d)(1.02 + d) - 1 = 56 %. The least ratio of a band top to the next band bottom is 44.1 % at tt, 37.8 % at slow and 56.8 % at fast in the vco bench of the clean-clone CI on 6348ee5 (35.0 % at ss, 1.71 V, -40 C in a scratch run). The row stays unmet, and the logic keeps a reserve of 3 %. The full note is in Design failures, VCO, under "Drift of the ring itself".
