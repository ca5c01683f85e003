# Band drift guard, attempt 1: ring PMOS type

The ring was first drawn with regular PMOS in all three stages. At ss, 1.71 V and 0.46 vdd, band 7 ran at 870 MHz at -40 C and 1044 MHz at 125 C, a drift of +20 % hot. lvt PMOS (L = 0.35 um) in every stage reversed it to -10 %. lvt PMOS in stage 1 alone left +4 % at mid-window and -1.4 % at the top.

Figures are from scratch runs of the vco deck on the schematic. The guard row band_drift_guard asks (1.04 + d)(1.02 + d) - 1 = 56 % for the drift reserve d that this drift sets, and neither choice brought the drift near zero at every process (attempt 3). The full note is in Design failures, VCO, under "Ring slower cold at ss and low supply".
