# Jitter estimate

ngspice has no periodic noise analysis, and its devices are silent in a transient. The integrated jitter of Leyphase is therefore an estimate, built from simulated sensitivities and the device noise of `.noise`, and every figure that `benches/jitter.sh` prints is such an estimate. The script works on the schematic of the VCO, pump, iref and bias at the corner that signoff gives it. The model bench calls it once, at the typical corner's own 1.8 V and 27 °C, with the loop values at N = 31, and the specification's row on integrated jitter (10 kHz to 16 MHz at a phase output, 992 MHz) is judged on its `jitter_ps`. The model bench leaves it out at every other condition, including the temperature and supply crossings that `signoff sim --corner tt` adds for other rows, and in the copy where a fault reruns its row. Set MODEL_JITTER=1 to run it anyway, or MODEL_JITTER=0 to leave it out.

## Method

The VCO runs at its lock point with the blocks of `spice/vco.spice`, taken one level down so that the ring nodes n1, n2, n3 and the starve lines are top-level nets. A VCO with the same nets works unchanged.

1. The lock point is the lowest band whose frequency at 0.70 vdd reaches 1.04 times the target, as the logic chooses it, and the vctrl found by the secant rule to within 0.1 %. Kvco is taken from 10 mV either side. Values that you give are used instead.
2. The impulse sensitivity function (ISF) of each ring node comes from 48 triangular charge kicks of 20 ps in one transient, 16 a node, four cycles apart, at 200 steps a cycle. The phase step of each kick is read from the clk edges two and three cycles after it against the two edges before it. The run is repeated at the same planned phases with twice the charge (2 fC and 4 fC), isf_rms_change_pct gives how far the rms of the two ISFs differ, and both sets are pooled. The kicks of the second run do not land between those of the first. Every kick moves the ring's phase, so the two runs drift apart by the phase that the earlier kicks added (isf_phase_offset_max, 0.085 of a cycle at tt against a step of 0.0625), and the pool holds two samples near each phase rather than a grid of twice the density.
3. The three ring nodes are held by sources at 16 points of one unkicked cycle, and `.noise` (sparse solver) gives the noise current of every device into each node. ngspice names a transistor's noise onoise.NAME and a resistor's onoise_NAME, with _thermal and _1overf parts, and both are read and given to the instance of the first level in NAME (xring, xv2i, xbias, xref and so on). A column of any other device of the second naming, such as a diode, stops the estimate, since its parts are not split. White noise is weighted by the mean of gamma squared times its density over the cycle, and flicker noise by the square of the mean of gamma times the root of its density, device by device. This is the cyclostationary method of Hajimiri and Lee, "A general theory of phase noise in electrical oscillators".
4. The current path is the v2i and the bias. The ring's frequency is measured with each line (pstarve, nstarve, ib_ring) forced 5 mV from its average, and `.noise` gives the frequency noise of their weighted sum, so that the correlation between the lines is kept.
5. The pump and iref give their noise current into a held vctrl with both halves on, weighted by the reset pulse over the reference period.
6. The loop shapes the VCO parts by |1 - H|^2, and the pump and reference parts by N^2 |H|^2, with H the closed loop of the pump and the filter of R in series with C1 and C2 across. The filter resistor adds 4kTR in series with R.

The phase outputs run at the VCO frequency over 8, so their phase noise is that of the VCO less 18.1 dB, and the jitter in seconds is the same at both.

## Inputs

`benches/jitter.sh [FILE] [key=value ...]` takes its values from a file of `key = value` lines, from arguments, or both. The names that the model's `point` command prints (`vctrl_v`, `icp_a`, `r_ohm`, `c1_f`, `c2_f`, `kvco_hz_per_v`) are accepted, and its loop figures are skipped.

| key | meaning | default |
|---|---|---|
| n | divide ratio | 31 |
| band, vctrl | lock point | found by the script |
| icp | pump current at lock (A) | measured at icp_code |
| icp_code | pump code for the pump's `.noise` | 5 |
| r, c1, c2 | loop filter | 33 kOhm, 50 pF, 1 pF |
| kvco | VCO gain at lock (Hz/V) | measured |
| reset | pfd reset pulse (s) | 250 ps |

## Outputs

| figure | meaning |
|---|---|
| jitter_ps | root sum of every source below, 10 kHz to 16 MHz |
| jitter_ring_ps | ring devices through the ISF (the bank and clkbuf are held in the same records, and the log gives their part, 0.002 ps at tt) |
| jitter_v2i_ps | v2i and bias through the starve lines |
| jitter_filter_ps | filter resistor |
| jitter_pump_ps | pump and iref |
| jitter_reference_ps | reference at a -150 dBc/Hz floor |
| jitter_phasegen_ps | 2 ps, the budget of the architecture (Loop budgets), not a simulation. Its device noise is estimated at about 0.1 to 0.2 ps, and its delay moves by -0.21 ps per mV of its supply in simulation. |
| pn_1mhz_dbc | free-running VCO at 1 MHz |
| pfd_edge_to_output | share of a white edge jitter at the pfd that reaches a phase output |
| isf_rms_change_pct | largest change of a node's ISF rms between the two kick charges |
| isf_phase_offset_max | largest distance in cycles between the phases at which the same kick landed in the two runs |
| jitter_cpu_s | CPU seconds of the ngspice runs |

The divider and the pfd are left out of the reference path. A white edge jitter at the pfd reaches a phase output scaled by pfd_edge_to_output (0.33 in the calibrated loop at tt), so they stay within their part of the budget unless their edges carry about 12 ps rms. The table `jitter/phase_noise.txt` in the run folder holds L(f) of each source at a phase output, and `benches/jitter/plot.sh TABLE` turns it into doc/plots/phase_noise.png.

## Results

The figures below are estimates at the typical corner, on the schematic, with the pump code at 5 (Icp = 13.7 uA measured) and the filter at 33 kOhm, 50 pF and 1 pF. The present VCO, with its low-noise current path, comes from a run of the jitter bench that found its own lock point (band 3, vctrl = 1.110 V, Kvco = 495 MHz/V) and took 174 CPU seconds of ngspice. The first current path comes from the same bench on the version before it, given band 6 and vctrl = 0.8287 V in the model's format (tests/cases/jitter/loop_point.txt, Kvco = 446 MHz/V), which took 94 CPU seconds. Both runs read only the transistors' noise columns, so they leave out every res_high_po in the v2i, bias and iref.

| source | present VCO (ps rms) | first current path (ps rms) | budget (ps) |
|---|---|---|---|
| ring | 6.6 | 8.9 | 9 with v2i and bias |
| v2i and bias | 3.0 | 66.1 | |
| filter resistor | 2.2 | 2.1 | 6 with pump and iref |
| pump and iref | 1.1 | 1.1 | |
| reference floor | 0.3 | 0.3 | 4 with divider and pfd |
| phase generator (budget) | 2.0 | 2.0 | 2 |
| total | 7.9 | 66.7 | limit 15, stretch 12 |

The model bench at tt calls the estimate with its calibrated loop and lock point (band 3, vctrl = 1.112 V, pump code 10, Icp = 10.99 uA, Kvco = 495 MHz/V, reset pulse 243 ps, bandwidth 1.25 MHz). With the resistors' noise read, that run gave 8.76 ps in all (ring 7.28, v2i and bias 3.52, filter 2.42, pump and iref 1.19, reference 0.28 ps, phase generator budget 2.00 ps) in 33 CPU seconds of ngspice on an AMD EPYC. Without them the same run gave 8.70 ps, with v2i and bias at 3.35 ps and pump and iref at 1.19 ps.

The free-running VCO is at -92.4 dBc/Hz at 1 MHz (-93.2 from the ring, -100.2 from v2i and bias). Before the current path was rebuilt it was at -74.2 dBc/Hz, and with the loop values Icp = 14.5 uA and Kvco = 459 MHz/V that path alone gave 62.3 ps.

![Phase noise by source](../../doc/plots/phase_noise.png)
