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

Every figure below comes from the clean-clone run of `.ci/run` on commit d0861ed, whose circuits and benches are those of this version (`signoff run` on signoff/leyphase.toml and signoff/phasegen.toml), unless its row names another run. The phase generator is drawn, so the spacing and duty rows, phases_top and the loop runs simulate its extracted netlist (capacitance only). Every other circuit figure is from the schematic with estimated wire loads, and every loop-dynamics figure is from the C++ model with block parameters simulated at the same corner. The open items are listed in signoff/pending.

| row | limit | result | source |
|---|---|---|---|
| vco_low, lowest band bottom | at most 512 MHz | 365.6 / 283.8 / 452.9 MHz (tt / slow / fast) | schematic, vco bench |
| vco_high, highest band top | at least 992 MHz | 1636.9 / 1237.3 / 2187.9 MHz | schematic, vco bench |
| vco_high_cold (own row) | at least 1250 MHz | 1371.4 MHz at ss, 1.71 V, -40 C | schematic, vco bench |
| band_overlap | at least 10 % | 59.7 / 56.1 / 64.3 % | schematic, vco bench |
| spacing, worst of 20 mismatch samples | at most 15 ps | 3.54 / 4.84 / 2.53 ps (worst at slow, 992 MHz) | extracted phasegen, phases bench at 512 and 992 MHz |
| duty_low / duty_high | 48.5 to 51.5 % | 49.85 to 50.01 % | extracted phasegen, phases bench |
| bandwidth_low / bandwidth_high | 1.0 to 2.0 MHz | 1.20 to 1.57 / 1.27 to 1.57 / 1.20 to 1.53 MHz | model, every N on the band that calibration chooses |
| peaking | at most 1 dB | 0.73 / 0.58 / 0.90 dB | model |
| lock_time, cold start, worst N | at most 10 us | 7.66 / 8.20 / 7.82 us | model with the Verilated logic |
| retune, worst N step | at most 10 us | 7.20 / 7.82 / 7.45 us | model with the Verilated logic |
| jitter (stretch 12 ps) | at most 15 ps | 8.76 ps at tt | model estimate from the ring's ISF and .noise (below) |
| spur (stretch -40 dBc) | at most -35 dBc | -50.5 / -54.8 / -46.2 dBc | model, pump charge per cycle and the largest Kvco chosen |
| lock_typical, lock | 1 | 1 at N = 16 and 31, every corner | schematic, loop bench (route by corner, below) |
| agreement | at most 20 % | 4.09 % worst (fast, N = 31) | transistors (extracted phasegen) against model, loop bench |
| spur_loop (stretch -40 dBc) | at most -35 dBc | -64.2 dBc (N = 16), -52.4 dBc (N = 31) | whole transistor loop in lock at tt, extracted phasegen |
| power | at most 18 mW | 7.85 mW at N = 31 | whole transistor loop at tt, extracted phasegen, every analog block and the 100 fF phase loads |
| logic_bench, logic_cases, calibration_fault | 0, at least 17, 1 | 0 failures, 36 cases, flagged | logic bench, Verilator, closed around the model at tt |
| reset_test | 0 | 0 unknown output bits | logic bench, Icarus |
| pump_match / pump_charge (own rows) | at most 5 %, within 5 fC | 1.73 % / -0.97 fC worst (fast) | schematic, pump bench |
| preset_settle (own row) | at most 2 mV | 0.71 mV worst (slow) | schematic, preset bench |
| pfd_reset_short / long, pfd_hold (own rows) | 150 to 400 ps, 0 | 194.2 to 319.6 ps, 0 | schematic, pfd bench |
| divider_exact, divider_step_agreement (own rows) | 0 | 0 at 1.4 GHz at every corner, at step ceilings of a 40th and an 80th of the period | schematic, divider bench |
| divider_exact_top, phases_top (own rows) | 0, at least 48.5 % | 0 at 2 GHz, 49.83 % at 1.8 GHz (fast) | schematic divider; extracted phasegen in the phases bench |
| route, setup_slack, hold_slack, ip_power_mw | | not built (the logic's flow) | |
| drawn_spacing (phasegen configuration) | at most 15 ps | 0.52 / 0.64 / 0.42 ps at 992 MHz | extracted phasegen, phases bench, no mismatch |
| phasegen DRC and LVS (phasegen configuration) | none, match | 0 in KLayout's deck and Magic's full rules, 176 devices and 13 ports match | layout |
| phasegen_area (reported only) | | 10237 um2 (129.1 x 74.2 um cell rows), 1053 fF of wiring | layout |
| lock_time_cold, retune_cold (own rows) | at most 10 us | 11.91 / 11.66 us at ss, 1.71 V, -40 C, **missed** (pending) | model |
| other crossing rows (own rows) | as their rows | bandwidth 1.15 to 1.62 MHz, peaking 0.58 / 0.88 dB, lock 7.95 us and retune 7.60 us at ff, 1.71 V, 125 C, preset 1.02 mV at ss, 1.71 V, -40 C | model, preset bench |

The vco bench also prints the gain of each band and the largest deviation of its local slope from the two-point slope. Kvco runs from 344 to 825 MHz/V over the bands at tt. The slope deviation is 12 to 19 % at every corner, against 5 % for the V-to-I converter, so the model takes the local slope at the lock point of each N instead of the counted two-point gain. The v2i pole lies at 32 to 62 MHz over the corners.

### Closed loop on transistors

The loop bench (benches/loop.sh) calibrates with the Verilated logic on its own transistor counts of every band at vhi and a sweep of the chosen band, trims the preset by a 60 ns open-loop run, and then closes the loop with the reference 1 ns early. The specification allows the two-run route only where a corner's whole transistor runs take over 30 CPU minutes. The whole transistor loop of 1.75 us was measured at every corner on commit 111a32a (loop bench with LOOP_ROUTE=transistor, a lightly loaded machine): 25 CPU minutes for N = 16 and 31 at tt, 22 at slow and 43 at fast. So tt and slow run the whole loop on transistors, and fast takes the two-run route. The route is fixed by corner in the bench. In the clean-clone run above, with the extracted phasegen in every loop deck, the whole transistor runs took 16.3 CPU minutes at tt and 14.6 at slow for both N, and the loop bench 18.8 and 17.0 in all, so the route by corner still holds. An earlier clean-clone run of the same circuits (commit f188f03), on a machine busy with other simulations, took 21.8 and 19.7 CPU minutes for the whole runs.

| corner, N | route | band | icp | settle after enable | follow | model | spur | power | cpu_min |
|---|---|---|---|---|---|---|---|---|---|
| tt, 16 | whole | 0 | 7 | 0.26 us | | 3.42 % | -64.2 dBc | 5.29 mW | 7.8 |
| tt, 31 | whole | 3 | 10 | 0.32 us | | 2.64 % | -52.4 dBc | 7.85 mW | 11.1 |
| slow, 16 | whole | 1 | 10 | 0.29 us | | 3.87 % | -58.7 dBc | 4.55 mW | 7.0 |
| slow, 31 | whole | 6 | 11 | 0.29 us | | 3.15 % | -53.4 dBc | 6.02 mW | 10.0 |
| fast, 16 | two-run | 0 | 0 | 1.10 us | 4.74 % | 2.91 % | not run | 5.62 mW | 6.3 |
| fast, 31 | two-run | 2 | 5 | 0.29 us | 7.12 % | 4.09 % | not run | 8.82 mW | 7.4 |

At fast, N = 16 (band 0, code 0) the settling run overshoots to about -110 ps and returns inside 87 ps 1.10 us after enable. Settle time is counted from the pump enable to the first of the 32 held reference cycles within 87 ps. On the whole route, locked needs those 32 cycles and exactly N clock edges between successive feedback edges. On the two-run route the settling run uses the behavioural VCO, divider and phase generator of benches/behavioural, fitted to the transistor sweep and the transistor divider delay at the corner, and ten reference cycles on transistors alone must follow its first ten within 20 % of the initial error (follow) with exactly N clock edges between feedback edges. The model column is model_error_pct: the model, run from the frequency and phase of the transistor lead-in, against the transistor phase errors of the first ten cycles, as a share of the initial error of about 900 ps.

![Phase error at the pfd, whole loop on transistors, tt](doc/plots/lock.png)

The lock plot comes from the loop bench at tt (whole route) in the clean-clone run on f188f03, whose loop figures equal those above, and is made by `benches/lock_plot.sh`.

### Phase generator layout

The Johnson counter and its eight phase buffers are drawn by a Magic Tcl script (layout/cells.tcl and layout/phasegen.tcl) from the kit's device generators, with every wire an explicit path. `make layout` writes build/layout/phasegen.gds, which CI builds from source. The block has three cell rows, 129.1 um long and 74.2 um high in all (10237 um2). Stages 1 and 2 sit in the bottom row and stages 4 and 3 upside down above them, with the next-state gates, the reset flops and the clock driver in the middle row between the stages that they join. Each stage is mirrored about its nextb inverter, so its true and complement outputs run to their buffers on mirror-image wires (14.2 to 14.9 fF each in the extraction). The eight buffers are one cell with the same output wire to their ports, and the clock reaches the four stages through an H-tree from a met4 spine fed at its midpoint. Devices are drawn with fingers of up to 4 um (NMOS) and 6 um (PMOS), which keeps the extracted netlist at 242 transistors against 446 with 2 um fingers, and halves the time of a phases run.

signoff/phasegen.toml judges the drawn block: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match of 176 devices and 13 ports, and the drawn_spacing row on the extracted netlist at every corner. The extraction holds 1053 fF of wiring. signoff/leyphase.toml gives phasegen its layout key, so the spacing and duty rows with their 20 mismatch samples, phases_top and every loop deck simulate the extraction. The vco bench keeps the schematic phasegen as its clock load (with the 3 fF that the extraction puts on clk), because its sweep at fast found no operating point with the extracted one. The drawn next-state nets carry up to 21 fF, about ten times the schematic's estimate, so the tap inverters, nextb inverters and next-state gates are four times their first width and the flop's falling branch is 4 um (doc/failures.md, Phasegen layout).

![phasegen layout](doc/plots/layout.png)

The plot is drawn from the GDS of this version by `make layout-plot` (layout/plot.py, with the klayout module of $PYTHON_EXE).

| figure, extracted phasegen | tt | slow | fast |
|---|---|---|---|
| spacing, worst of 20 samples at 512 and 992 MHz (schematic before the layout) | 3.54 ps (2.74) | 4.84 ps (3.88) | 2.53 ps (1.93) |
| duty, lowest to highest (schematic before the layout) | 49.85 to 49.96 % (50.04 to 50.48 % over all corners) | 49.89 to 50.01 % | 49.85 to 49.96 % |
| drawn_spacing at 992 MHz, no mismatch | 0.52 ps | 0.64 ps | 0.42 ps |

The schematic figures come from the clean-clone run on commit 9d75814, before the layout, with estimated wire loads.

The wireload bench (benches/wireload.sh) doubles every wiring capacitor of the extracted phasegen and runs the phases deck at slow, 992 MHz, with the same 20 mismatch samples as the spacing row. Its stretch rows print the figures and gate nothing. With the wiring doubled, the spacing rises from 0.80 to 4.84 ps to 6.4 to 23.5 ps (8 of the 20 samples above 15 ps), while the duty stays at 49.93 to 50.17 %. Without mismatch the error sits at ph0, whose flop takes its data through q4, the nor gate and the nextb inverter, and a scratch run on the extraction before the last widening, with the next-state nets left at their drawn wire, gave 2.0 ps, so the count path, not the buffers, sets this margin (phasegen-wire-margin in signoff/pending).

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

The tuning plot is made from the run folders of the clean-clone run on f188f03 and the phase-noise plot from those of the run on 9d75814, whose vco and jitter figures equal those above, by `make plots` (benches/plots.sh) and benches/jitter/plot.sh.

### Corner crossings

Each block's shortest bench was also run once, outside CI, at the crossings that the specification's ranges allow and the three corners miss: ss at 1.71 V and -40 C, ff at 1.71 V and 125 C, and passives of the other spread against ss and ff transistors. doc/failures.md (Corner crossings) gives every figure with its command. The vco, phases, divider, pump, preset and pfd rows hold at every crossing. The model misses lock_time and retune at ss, 1.71 V, -40 C (11.91 and 11.66 us) and at ff with res and cap high, because the pump leaves about -0.8 fC a reset event, a static phase offset close to the 87 ps lock window at the low pump current there. Four recorded attempts on the pump did not remove it across the window, so those rows stay pending. The crossings that the slow and fast corners reach by supply and temperature are held as the project's own rows (lock_time_cold, retune_cold, preset_settle_cold, bandwidth, peaking, lock and retune at ff, 1.71 V, 125 C). The res and cap crossings can't be rows, because res and cap belong to a corner, and their misses stand as crossing-lock and crossing-calibration in signoff/pending.

### CPU

`make check` took 19.2 minutes of wall time on 8 cores and 113.4 CPU minutes in all (6752 s user and 51 s system), against the 200 that a 2-core machine can spend in CI's 120 minutes. The earlier run on commit f188f03, with other simulations sharing the machine, took 27.3 minutes and 161.9 CPU minutes for the same work. The CPU of each bench in the run on d0861ed, as .ci/run prints it:

| bench | runs | CPU minutes |
|---|---|---|
| loop | 6 | 49.5 |
| phases (leyphase, 121 runs with mismatch; phasegen, 3) | 124 | 31.4 |
| vco | 4 | 11.6 |
| divider | 8 | 9.0 |
| model | 5 | 4.9 |
| wireload | 20 | 2.8 |
| pump, preset, pfd | 10 | 0.5 |
| logic | 1 | under 0.1 |

The layout, its DRC, LVS and extraction, and the planted faults take about 3 minutes of wall time besides.

## Building and running

You need the machine's `signoff` command (the project's sign-off, installed under /opt/signoff), ngspice 45 with XSPICE, Verilator, Icarus Verilog, Magic, Netgen, KLayout, the sky130A PDK under `$PDK_ROOT`, g++ and make. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, signoff/pending.

| command | what it does |
|---|---|
| `make` | builds the tools and runs the loop bench at the typical corner, N = 16 and 31 |
| `make check` | runs the tests, then `signoff run` on signoff/leyphase.toml and signoff/phasegen.toml |
| `make test` | the tests of the measurement code, calibration, model, logic tools, jitter code and loop checks |
| `make vco`, `make phases`, `make model`, `make logic` | one bench at the typical corner |
| `make loop-transistor` | the whole loop on transistors at tt, N = 16 and 31, and doc/plots/lock.png |
| `make plots` | the tuning plot from the last sign-off run |
| `make layout` | draws phasegen in Magic and writes build/layout/phasegen.gds |
| `make layout-plot` | draws doc/plots/layout.png from that GDS |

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
| phasegen | Johnson counter of four differential TSPC stages with a synchronous reset retimed to clk, eight matched buffers and the pcnt tap, drawn in Magic (layout/) |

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
| layout/ | the Magic Tcl script of phasegen and the script of its plot |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the design review table, the design failures, the logic's description and the plots |
