# Band drift guard, attempt 2: floor current

The first floor of the current path was a copy of the beta-multiplier current, which rose by about 55 % from -40 to 125 C. Read at the same band and vctrl, the VCO at ss, 1.71 V ran 27 % faster hot at the bottom of the window and 6 % slower at the top, so every band narrowed when hot.

The floor is now a tenth of vdd forced across a res_high_po by a small amplifier and copied 10:1, so it tracks the window and the resistor as the signal current does. That removed the floor's part of the drift, and the ring's own drift remained (attempt 3). Figures are from scratch runs of the vco deck on the schematic. The full note is in Design failures, VCO, under "Drift and band spread from the floor current".
