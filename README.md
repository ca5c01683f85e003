# Leyphase

Leyphase is an eight-phase sampling-clock PLL in SKY130 for an 8-way time-interleaved 6-bit ADC. A 32 MHz reference and an integer N of 16 to 31 set a three-stage current-starved ring VCO at 512 to 992 MHz. A Johnson counter of four TSPC stages divides the VCO by 8 into eight phases at 64 to 124 MHz, each rising one VCO period after the one before, so the spacing stays one VCO period at every N. It runs at 1.8 V ±5 % from -40 to 125 °C.

```
 ref 32 MHz ──► pfd ──up/dn──► pump ──► loopfilter ──vctrl──► v2i ──► ring + capbank ──► clkbuf ──► clk
                 ▲ pfd_rstb     ▲ iref     ▲ preset                       band[2:0]             │
                 │ fb           │ icp, gear│ hold, tap[4:0], gear                               │
                 └──── divider (4 divcell, p[3:0] = N-16, div_rstb) ◄───────────────────────────────┤
                                                                                                ▼
      logic (ref domain) ◄── fb, pcnt ─────────────────────── phasegen: Johnson + 8 buffers ── ph[7:0]
```

The loop keeps its bandwidth over N, band and corner by one calibration. The pump unit current is a fraction of the supply across a res_high_po resistor of the loop-filter type, so the product of pump current and filter resistance does not move with the resistor corner or the supply. The band is chosen by counting the VCO at the top of the control window, and the pump code is set from N and the counted gain of that band, so that 12 + icp = 80 N / (count_hi - count_lo). The preset tap is interpolated between the same two counts, with an allowance for the bow of the ring's curve. The SystemVerilog logic in rtl/ runs this calibration, the start-up sequence and the lock detector (doc/logic.md).

## Results

Every figure below comes from the clean-clone run of `.ci/run` on commit 9d75814, whose circuits and benches are those of this version (`signoff run` on signoff/leyphase.toml and signoff/phasegen.toml), unless its row names another run. No block is drawn yet, so every circuit figure is from the schematic with estimated wire loads, and every loop-dynamics figure is from the C++ model with block parameters simulated at the same corner. The open items are listed in signoff/pending.

| row | limit | result | source |
|---|---|---|---|
| vco_low, lowest band bottom | at most 512 MHz | 365.8 / 283.8 / 452.5 MHz (tt / slow / fast) | schematic, vco bench |
| vco_high, highest band top | at least 992 MHz | 1636.9 / 1237.3 / 2187.9 MHz | schematic, vco bench |
| vco_high_cold (own row) | at least 1250 MHz | 1371.4 MHz at ss, 1.71 V, -40 C | schematic, vco bench |
| band_overlap | at least 10 % | 59.7 / 56.1 / 64.3 % | schematic, vco bench |
| spacing, worst of 20 mismatch samples | at most 15 ps | 2.74 / 3.88 / 1.93 ps (worst at slow, 992 MHz) | schematic, phases bench at 512 and 992 MHz |
| duty_low / duty_high | 48.5 to 51.5 % | 50.04 to 50.48 % | schematic, phases bench |
| bandwidth_low / bandwidth_high | 1.0 to 2.0 MHz | 1.20 to 1.57 / 1.27 to 1.57 / 1.20 to 1.53 MHz | model, every N on the band that calibration chooses |
| peaking | at most 1 dB | 0.73 / 0.58 / 0.90 dB | model |
| lock_time, cold start, worst N | at most 10 us | 7.66 / 8.20 / 7.82 us | model with the Verilated logic |
| retune, worst N step | at most 10 us | 7.20 / 7.82 / 7.45 us | model with the Verilated logic |
| jitter (stretch 12 ps) | at most 15 ps | 8.76 ps at tt | model estimate from the ring's ISF and .noise (below) |
| spur (stretch -40 dBc) | at most -35 dBc | -50.5 / -54.8 / -46.2 dBc | model, pump charge per cycle and the largest Kvco chosen |
| lock_typical, lock | 1 | 1 at N = 16 and 31, every corner | schematic, loop bench (route by corner, below) |
| agreement | at most 20 % | 4.13 % worst (fast, N = 16) | schematic against model, loop bench |
| spur_loop (stretch -40 dBc) | at most -35 dBc | -54.9 dBc (N = 16), -53.2 dBc (N = 31) | schematic, whole transistor loop in lock at tt |
| power | at most 18 mW | 6.90 mW at N = 31 | schematic, whole transistor loop at tt, every analog block and the 100 fF phase loads |
| logic_bench, logic_cases, calibration_fault | 0, at least 17, 1 | 0 failures, 36 cases, flagged | logic bench, Verilator, closed around the model at tt |
| reset_test | 0 | 0 unknown output bits | logic bench, Icarus |
| pump_match / pump_charge (own rows) | at most 5 %, within 5 fC | 1.73 % / -0.97 fC worst (fast) | schematic, pump bench |
| preset_settle (own row) | at most 2 mV | 0.71 mV worst (slow) | schematic, preset bench |
| pfd_reset_short / long, pfd_hold (own rows) | 150 to 400 ps, 0 | 194.2 to 319.6 ps, 0 | schematic, pfd bench |
| divider_exact, divider_step_agreement (own rows) | 0 | 0 at 1.4 GHz at every corner, at step ceilings of a 40th and an 80th of the period | schematic, divider bench |
| divider_exact_top, phases_top (own rows) | 0, at least 48.5 % | 0 at 2 GHz, 50.22 % at 1.8 GHz (fast) | schematic, divider and phases benches |
| route, setup_slack, hold_slack, ip_power_mw | | not built (the logic's flow) | |
| drawn_spacing (phasegen configuration) | at most 15 ps | not drawn; 0.054 to 0.057 ps on the schematic | schematic, phases bench |

The vco bench also prints the gain of each band and the largest deviation of its local slope from the two-point slope. Kvco runs from 344 to 825 MHz/V over the bands at tt. The slope deviation is 12 to 19 % at every corner, against 5 % for the V-to-I converter, so the model takes the local slope at the lock point of each N instead of the counted two-point gain. The v2i pole lies at 32 to 62 MHz over the corners.

### Closed loop on transistors

The loop bench (benches/loop.sh) calibrates with the Verilated logic on its own transistor counts of every band at vhi and a sweep of the chosen band, trims the preset by a 60 ns open-loop run, and then closes the loop with the reference 1 ns early. The specification allows the two-run route only where a corner's whole transistor runs take over 30 CPU minutes. The whole transistor loop of 1.75 us was measured at every corner on commit 111a32a (loop bench with LOOP_ROUTE=transistor, a lightly loaded machine): 25 CPU minutes for N = 16 and 31 at tt, 22 at slow and 43 at fast. So tt and slow run the whole loop on transistors, and fast takes the two-run route. The route is fixed by corner in the bench. In the clean-clone run above, the whole transistor runs took 25.1 CPU minutes at tt and 22.6 at slow for both N, and the loop bench 29.0 and 26.7 in all.

| corner, N | route | band | icp | settle after enable | follow | model | spur | power | cpu_min |
|---|---|---|---|---|---|---|---|---|---|
| tt, 16 | whole | 0 | 7 | 0.26 us | | 3.05 % | -54.9 dBc | 4.82 mW | 12.5 |
| tt, 31 | whole | 3 | 10 | 0.32 us | | 2.76 % | -53.2 dBc | 6.90 mW | 16.5 |
| slow, 16 | whole | 1 | 10 | 0.26 us | | 3.23 % | -58.6 dBc | 4.11 mW | 11.1 |
| slow, 31 | whole | 6 | 11 | 0.29 us | | 2.94 % | -53.8 dBc | 5.19 mW | 15.6 |
| fast, 16 | two-run | 0 | 0 | 1.16 us | 2.44 % | 4.13 % | not run | 5.09 mW | 10.4 |
| fast, 31 | two-run | 2 | 5 | 0.29 us | 7.05 % | 2.73 % | not run | 7.76 mW | 12.7 |

At fast, N = 16 (band 0, code 0) the settling run overshoots to about -110 ps and returns inside 87 ps 1.16 us after enable. Settle time is counted from the pump enable to the first of the 32 held reference cycles within 87 ps. On the whole route, locked needs those 32 cycles and exactly N clock edges between successive feedback edges. On the two-run route the settling run uses the behavioural VCO, divider and phase generator of benches/behavioural, fitted to the transistor sweep and the transistor divider delay at the corner, and ten reference cycles on transistors alone must follow its first ten within 20 % of the initial error (follow) with exactly N clock edges between feedback edges. The model column is model_error_pct: the model, run from the frequency and phase of the transistor lead-in, against the transistor phase errors of the first ten cycles, as a share of the initial error of about 900 ps.

![Phase error at the pfd, whole loop on transistors, tt](doc/plots/lock.png)

The lock plot comes from the loop bench at tt (whole route) on commit a25114d, which gave the same figures as the table, and is made by `benches/lock_plot.sh`.

### Model and jitter estimate

The model (src/model) is an event-driven simulation of the loop around the Verilated logic, with the filter solved exactly between events, the pump table per code and gear, the VCO table per band with the V-to-I lag, and the measured divider, pfd, preset and bias figures (src/model/README.md). The model bench measures those blocks on transistors at each corner in about 1.5 to 3.3 CPU minutes.

| corner | bandwidth, worst N and band | peaking | lock time, worst N | retune | spur |
|---|---|---|---|---|---|
| tt | 1.204 MHz (N 23, band 1) to 1.568 MHz (N 16, band 0) | 0.73 dB | 7.66 us (N 22) | 7.20 us | -50.5 dBc |
| slow | 1.267 MHz (N 24, band 3) to 1.566 MHz (N 21, band 3) | 0.58 dB | 8.20 us (N 23) | 7.82 us | -54.8 dBc |
| fast | 1.197 MHz (N 25, band 0) to 1.527 MHz (N 19, band 0) | 0.90 dB | 7.82 us (N 18) | 7.45 us | -46.2 dBc |

The jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. The ring's impulse sensitivity function comes from 96 charge kicks in two transients, its device noise from .noise with the ring nodes held at 16 points of the cycle, and the current path, pump, filter and reference from .noise and the loop's transfer (benches/jitter/README.md). It is integrated from 10 kHz to 16 MHz at a phase output with the VCO at 992 MHz, N = 31, tt.

| source | jitter (ps rms) |
|---|---|
| ring, bank and clkbuf | 7.34 |
| v2i, bias and starve lines | 3.36 |
| filter resistor | 2.43 |
| pump and iref | 1.24 |
| reference floor (-150 dBc/Hz) | 0.28 |
| phasegen (the architecture's budget, not simulated) | 2.00 |
| total, root sum of squares | 8.76 |

The free-running VCO gives -92.4 dBc/Hz at 1 MHz. The divider and pfd are not simulated for noise.

![Phase noise by source](doc/plots/phase_noise.png)

![VCO tuning curves](doc/plots/tuning.png)

The tuning and phase-noise plots are made from the run folders of the sign-off run named above, by `make plots` (benches/plots.sh) and benches/jitter/plot.sh.

### CPU

`make check` took 25.4 minutes of wall time on 8 cores and 147.9 CPU minutes in all, against the 200 that a 2-core machine can spend in CI's 120 minutes. The CPU of each bench, as .ci/run prints it:

| bench | runs | CPU minutes |
|---|---|---|
| loop | 6 | 78.8 |
| phases (leyphase, 121 runs with mismatch; phasegen, 3) | 124 | 27.1 |
| divider | 8 | 16.3 |
| vco | 4 | 14.8 |
| model | 3 | 6.2 |
| pump, preset, pfd | 9 | 0.8 |
| logic | 1 | under 0.1 |

## Building and running

You need the machine's `signoff` command (the project's sign-off, installed under /opt/signoff), ngspice 45 with XSPICE, Verilator, Icarus Verilog, the sky130A PDK under `$PDK_ROOT`, g++ and make. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, signoff/pending.

| command | what it does |
|---|---|
| `make` | builds the tools and runs the loop bench at the typical corner, N = 16 and 31 |
| `make check` | runs the tests, then `signoff run` on signoff/leyphase.toml and signoff/phasegen.toml |
| `make test` | the tests of the measurement code, calibration, model, logic tools, jitter code and loop checks |
| `make vco`, `make phases`, `make model`, `make logic` | one bench at the typical corner |
| `make loop-transistor` | the whole loop on transistors at tt, N = 16 and 31, and doc/plots/lock.png |
| `make plots` | the tuning plot from the last sign-off run |

A single bench at one corner runs with `signoff sim signoff/leyphase.toml BENCH --corner tt`. Pass `-j 2`, and `--samples 0` for nominal runs, because the phases rows carry 20 mismatch samples and signoff otherwise starts them on every core.

## Blocks

| cell | contents |
|---|---|
| bias | beta multiplier with start-up and enable, mirrored outputs ib_v2i, ib_amp (gate line, 5 uA per W = 2 um, L = 1 um NMOS), ib_ring |
| preset | always-on vir string, and a 32-tap string powered only while hold is high, selected in two levels onto vint and vctrl |
| iref | OTA forcing vir = 0.2 vdd across 71.5 kOhm of res_high_po, 0.50 uA unit at tt |
| pfd | two dynamic reset flops with a NAND reset of 194 to 320 ps, and rstb (pfd_rstb of the logic) that holds both flops cleared |
| pump | current-steering pump of (12 + icp) unit sources, 4 x in gear, dump node held at vctrl by two unity-gain OTAs |
| loopfilter | R = 33 kOhm in two halves with a gear switch across one, C1 = 50 pF, C2 = 1 pF |
| v2i | complementary-input OTA forcing vctrl across 5 kOhm with an 80 um lvt device whose gate line drives the ring PMOS, a W = 96, L = 12 NMOS diode at 1:1 into the ring, a square-law device that straightens the top of the window, and an 80 uA floor from a tenth of vdd across res_high_po, filtered near 50 kHz |
| ring | three current-starved stages, lvt NMOS at twice the minimum length, lvt switching PMOS in stage 1, the banked stage at three times the current |
| capbank | seven geometric MIM units (130 fF to 5 pF) on n1 with their bottom-plate capacitance, switched by a decode of band[2:0] so that band 7 is the fastest |
| clkbuf | four-inverter taper from the ring node to clk |
| divcell | TSPC 2/3 cell with reset |
| phasegen | Johnson counter of four differential TSPC stages with a synchronous reset retimed to clk, eight matched buffers and the pcnt tap |

The capbank decodes its three band bits into seven units, rather than switching three binary units. A sweep of capacitance on the loaded node showed that the frequency falls only as about C^-0.25 once that stage is the slowest, so binary units gave crowded low bands and a gap below band 7 (see doc/failures.md).

## Logic

The logic holds the registers of the architecture (ctrl, ndiv, band, icp, status, result) and two read-only count registers, and runs the start-up sequence, the band search, the gain counts, the pump code and tap, the acquisition in gear with a 150-cycle dwell, and the lock detector, which captures its feedback count on the falling reference edge. The divider is released by a rising-edge flop and the pfd half a period later by a falling-edge flop, so the first feedback edge lands within the divider latency of a reference edge. A write of N outside 16 to 31 is refused and sets the refused bit. doc/logic.md gives the pins, registers and sequences.

## Repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, plus the parents vco.spice, divider.spice and pll.spice |
| rtl/ | the loop logic in SystemVerilog, one module a file |
| benches/ | the vco, phases, loop, model and logic benches, the block benches (pump, preset, pfd, divider), the jitter estimate, the behavioural VCO, divider and phase generator of the two-run route, and the plot scripts |
| src/ | the measurement code, the calibration arithmetic, the loop model (src/model), the Verilator adapter of the logic (src/logic), the jitter estimate (src/jitter) and the checks of the transistor loop run (src/loop), in C++ |
| tests/ | tests of the C++ code and the logic bench and reset test, with their inputs in tests/cases and the planted faults in tests/faults and tests/logic |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the design review table, the design failures, the logic's description and the plots |
