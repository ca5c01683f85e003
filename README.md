# Leyphase

Leyphase is an eight-phase sampling-clock PLL in SKY130 for an 8-way time-interleaved 6-bit ADC. A 32 MHz reference and an integer N of 16 to 31 set a three-stage current-starved ring VCO at 512 to 992 MHz. A Johnson counter of four TSPC stages divides the VCO by 8 into eight phases at 64 to 124 MHz, each rising one VCO period after the one before, so the spacing stays one VCO period at every N. It runs at 1.8 V ±5 % from -40 to 125 °C.

```
 ref 32 MHz ──► pfd ──up/dn──► pump ──► loopfilter ──vctrl──► v2i ──► ring + capbank ──► clkbuf ──► clk
                 ▲ rstb         ▲ iref     ▲ preset                       band[2:0]             │
                 │ fb           │ icp, gear│ hold, tap[4:0], gear                               │
                 └──── divider (4 divcell, p[3:0] = N-16, rstb) ◄───────────────────────────────┤
                                                                                                ▼
      logic (ref domain) ◄── fb, pcnt ─────────────────────── phasegen: Johnson + 8 buffers ── ph[7:0]
```

The loop keeps its bandwidth over N, band and corner by one calibration. The pump unit current is a fraction of the supply across a res_high_po resistor of the loop-filter type, so the product of pump current and filter resistance does not move with the resistor corner or the supply. The band is chosen by counting the VCO at the top of the control window, and the pump code is set from N and the counted gain of that band, so that 12 + icp = 80 N / (count_hi - count_lo). The preset tap is interpolated between the same two counts, with an allowance for the bow of the ring's curve.

## Results

Every figure below is from a schematic simulation (no block is drawn yet) of the run named in its row. The loop model, the logic and its flow are not built, so their rows are open. The full list of open items is signoff/pending.

The figures come from a clean-clone run of `.ci/run` (`signoff run signoff/leyphase.toml`) on commit 7f24ce3, whose circuits and benches are those of this version, all on the schematic with estimated wire loads.

| row | limit | result | run |
|---|---|---|---|
| vco_low, lowest band bottom | at most 512 MHz | 354.3 / 282.5 / 448.6 MHz (tt / slow / fast) | vco bench, every band over vctrl = 0.25 to 0.70 vdd |
| vco_high, highest band top | at least 992 MHz | 1375.8 / 1147.5 / 1726.7 MHz | vco bench |
| band_overlap | at least 10 % | 53.5 / 40.6 / 61.3 % | vco bench |
| spacing, worst of 20 mismatch samples | at most 15 ps | 3.78 ps worst (slow, 992 MHz) | phases bench, 512 and 992 MHz, every corner |
| duty_low / duty_high | 48.5 to 51.5 % | 50.04 to 50.48 % | phases bench |
| lock_typical | 1 | 1 at N = 16 and 31 | loop bench at tt, two-run route (below); the whole loop on transistors also locks (`make loop-transistor`) |
| lock | 1 | 1 at N = 16 and 31, every corner | loop bench, two-run route |
| agreement | at most 20 % | 5.4 % worst (fast, N = 31) | loop bench, ten transistor cycles against the model run from their lead-in |
| spur_loop | at most -35 dBc | -54.8 dBc (N = 16), -49.2 dBc (N = 31) | loop bench at tt, transistor run in lock |
| power | at most 18 mW | 4.64 mW at N = 31 | loop bench at tt, transistor run in lock, every analog block and the 100 fF phase loads |
| pump_match (own row) | at most 5 % | 2.00 % worst (slow) | pump bench |
| pump_charge (own row) | within 5 fC | -1.33 fC worst (fast) | pump bench |
| preset_settle (own row) | at most 2 mV | 0.71 mV worst (slow) | preset bench |
| pfd_reset_short / long (own rows) | 150 to 400 ps | 193.7 to 318.9 ps | pfd bench |
| pfd_hold (own row) | 0 | 0 | pfd bench |
| divider_exact (own row) | 0 | **missed**: -7 at fast, N = 31, and +2 at fast, N = 16, at 1.4 GHz; 0 at tt and slow | divider bench, listed in signoff/pending |
| divider_exact_top, phases_top (own rows) | 0, at least 48.5 % | 0 at 2 GHz; 50.22 % at 1.8 GHz | divider and phases benches at the fast corner |

The vco bench also prints the gain of each band and the largest deviation of its local slope from the two-point slope. Kvco runs from 184 to 531 MHz/V over the bands at tt (126 to 372 at slow, 288 to 733 at fast). The slope deviation is 14 to 22 % at tt and up to 24 % at fast, against the 5 % that the V-to-I converter was sized for, because the ring's frequency follows its current as about I^0.64. The loop-gain budget of the architecture allows 8 % for this term, so the bandwidth spread will be larger than planned until the model shows how much.

The loop rows come from `signoff sim signoff/leyphase.toml loop --corner C --samples 0 -j 2` at tt, slow and fast on commit 111a32a, on the schematic, with other runs sharing the machine. Settle time is counted from the pump enable to the first of the 32 held reference cycles. Follow is the largest deviation of the ten transistor errors from the settling run's, and model is model_error_pct, both as a share of the initial error.

| corner, N | band | icp | settle time | follow | model | clk counts | spur | power | cpu_min |
|---|---|---|---|---|---|---|---|---|---|
| tt, 16 | 1 | 8 | 0.29 us | 9.0 % | 3.4 % | 16 | -54.8 dBc | 3.46 mW | 7.4 |
| tt, 31 | 6 | 5 | 0.29 us | 4.0 % | 3.3 % | 31 | -49.2 dBc | 4.64 mW | 9.3 |
| slow, 16 | 3 | 9 | 0.29 us | 3.6 % | 1.9 % | 16 | not run | 2.92 mW | 5.9 |
| slow, 31 | 7 | 10 | 0.29 us | 3.2 % | 3.0 % | 31 | not run | 4.08 mW | 7.5 |
| fast, 16 | 0 | 2 | 0.22 us | 5.4 % | 1.8 % | 16 | not run | 3.73 mW | 7.4 |
| fast, 31 | 4 | 4 | 0.29 us | 4.5 % | 5.4 % | 31 | not run | 5.59 mW | 9.5 |

Every interval between feedback edges of the transistor runs held exactly N clock edges (eleven intervals a run). The spur run is made at tt only, since spur_loop is judged there, and elsewhere the power comes from the last eight of the ten transistor cycles. cpu_min covers the counts, sweep, trim, divider delay, settling run, transistor runs and the model bench, and the six runs took 47 CPU minutes together, against 154 (20.4 to 34.0 a run) in the clean-clone CI run of commit 7f24ce3.

The tt runs were repeated on commit 6b299bb, after the logic's later changes (the pfd on its own pfd_rstb, which the bench releases with div_rstb, and the bent tap rule). They gave locked = 1 at both N, follow 8.9 and 2.8 %, model 3.8 and 3.9 %, spur -53.7 and -49.7 dBc and 4.64 mW at N = 31. Their cpu_min was 11.7 and 15.3, because the machine was busier and every part, the unchanged counts included, took 1.5 to 2.2 times as long. With the pump constant K = 49 of the logic (merge commit f2e1ff0, icp 7 and 4), tt gave locked = 1, follow 10.7 and 3.1 %, model 4.5 and 3.6 %, spur -56.3 and -49.5 dBc, 4.64 mW at N = 31, and cpu_min 11.5 and 14.8. Slow and fast were not repeated after either merge.

![VCO tuning curves](doc/plots/tuning.png)

![Phase error at the pfd, whole loop on transistors, tt](doc/plots/lock.png)

The tuning plot is made by `make plots` (benches/plots.sh, gnuplot) from the run folders of the last sign-off run, and the lock plot by `make loop-transistor`.

### Whole loop on transistors

`make loop-transistor` runs the loop bench with LOOP_ROUTE=transistor at tt, N = 16 and 31 in parallel. The figures below are from its run on commit b8c6873, on the schematic. Each run is calibrated and trimmed as below, then runs every block on transistors for 1.75 us from the trimmed preset, with the pump enabled after four reference cycles and the reference 1 ns early. It is locked when the phase error at the pfd stays within 87 ps for the last 32 reference cycles. The spur is taken over those 32 cycles and the power over the last eight.

| corner, N | locked | settle time | spur | power | CPU of the 1.75 us run | CPU a nanosecond | cpu_min of the bench |
|---|---|---|---|---|---|---|---|
| tt, 16 | 1 | 0.22 us | -58.8 dBc | 3.46 mW | 9.9 min | 0.34 s | 10.6 |
| tt, 31 | 1 | 0.26 us | -51.8 dBc | 4.64 mW | 13.7 min | 0.47 s | 14.6 |
| slow, 16 | 1 | 0.26 us | -65.4 dBc | 2.91 mW | 7.9 min | 0.27 s | 8.7 |
| slow, 31 | 1 | 0.26 us | -62.3 dBc | 4.06 mW | 12.7 min | 0.43 s | 13.6 |
| fast, 16 | 1 | 0.22 us | -56.2 dBc | 3.72 mW | 16.2 min | 0.55 s | 17.3 |
| fast, 31 | 1 | 0.29 us | -50.5 dBc | 5.57 mW | 24.7 min | 0.84 s | 26.1 |

The slow and fast rows come from the same bench with LOOP_ROUTE=transistor at those corners, on commit 111a32a. A corner's two whole runs take 25 CPU minutes at tt and 22 at slow, under the 30 minutes beyond which the specification allows the two-run route, and 43 at fast. The route was chosen from an earlier measurement of 0.78 to 1.16 CPU seconds a nanosecond, taken with eight cores busy, so it is listed as open in signoff/pending.

### Two-run route

The loop bench (`benches/loop.sh`, run by CI at every corner for N = 16 and 31) takes these steps:

1. Every band is counted at vhi on transistors, on a deck of bias and VCO alone with 35 fF on clk for the divider and phasegen inputs and their wire. The Verilated logic (build/bin/logic_calibrate) then chooses the band, pump code and tap from these counts, and asks for a sweep of five control voltages over each band whose gain it counts.
2. A 60 ns open-loop run of the whole transistor deck, pump held, trims the preset of vint and vctrl to the target frequency.
3. The divider delay deck (benches/divider_delay.sp) measures the transistor divider's delay at the target frequency, which sets fit_div_delay.
4. The settling run uses the behavioural VCO, divider and phase generator of benches/behavioural, fitted to the five swept points and shifted onto the trim run's frequency, with the pfd, pump, filter, preset, iref and bias on transistors. The reference leads the fifth feedback edge by 1 ns, and the pump is enabled just before that edge. The run stops 0.45 us and 33 reference cycles after enable. It is locked when the phase error stays within 87 ps for the last 32 reference cycles.
5. Ten reference cycles run on transistors alone from the same preset, with the pump enabled after a two-cycle lead-in and the reference 1 ns early. Their phase errors must follow the settling run's first ten after enable within 20 % of the initial error, and every interval between feedback edges must hold exactly N clock edges.
6. The model bench (benches/model.sh) measures the blocks at the corner, and `model step` runs the loop from the frequency and phase of the transistor run's lead-in. model_error_pct compares its ten phase errors with the transistors'.
7. At tt only, a last transistor run starts in lock from the settled vctrl and vint of the settling run, with the reference aligned to the first feedback edge. The spur and power are taken over the last eight of its nine reference cycles.

The row locked is 1 only when the settling run locks and both checks of step 5 hold.

## Building and running

You need the machine's `signoff` command (the project's sign-off, installed under /opt/signoff), ngspice 45 with XSPICE, the sky130A PDK under `$PDK_ROOT`, g++ and make. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, signoff/pending.

| command | what it does |
|---|---|
| `make` | builds the tools and runs the loop bench at the typical corner, N = 16 and 31 |
| `make check` | runs the measurement tests, then `signoff run signoff/leyphase.toml` on every bench at every corner |
| `make vco`, `make phases` | one bench at the typical corner |
| `make loop-transistor` | the whole loop on transistors at tt, N = 16 and 31, outside CI, and doc/plots/lock.png |

A single bench at one corner runs with `signoff sim signoff/leyphase.toml BENCH --corner tt`. Pass `-j 2`, and `--samples 0` for nominal runs, because the phases rows carry 20 mismatch samples and signoff otherwise starts them on every core.

## Blocks

| cell | contents |
|---|---|
| bias | beta multiplier with start-up and enable, mirrored outputs ib_v2i, ib_amp (gate line, 5 uA per W = 2 um, L = 1 um NMOS), ib_ring |
| preset | always-on vir string, and a 32-tap string powered only while hold is high, selected in two levels onto vint and vctrl |
| iref | OTA forcing vir = 0.2 vdd across 71.5 kOhm of res_high_po, 0.50 uA unit at tt |
| pfd | two dynamic reset flops with a NAND reset of 194 to 319 ps, and rstb that holds both flops cleared |
| pump | current-steering pump of (12 + icp) unit sources, 4 x in gear, dump node held at vctrl by two unity-gain OTAs |
| loopfilter | R = 33 kOhm in two halves with a gear switch across one, C1 = 50 pF, C2 = 1 pF |
| v2i | complementary-input OTA forcing vctrl across 20 kOhm, plus a 30 uA floor, mirrored to the ring |
| ring | three current-starved stages, lvt NMOS at twice the minimum length, the banked stage at three times the current |
| capbank | seven geometric MIM units (130 fF to 3.3 pF) on n1, switched by a decode of band[2:0] so that band 7 is the fastest |
| clkbuf | four-inverter taper from the ring node to clk |
| divcell | TSPC 2/3 cell with reset |
| phasegen | Johnson counter of four differential TSPC stages with a synchronous reset retimed to clk, eight matched buffers and the pcnt tap |

The capbank decodes its three band bits into seven units, rather than switching three binary units. A sweep of capacitance on the loaded node showed that the frequency falls only as about C^-0.25 once that stage is the slowest, so binary units gave crowded low bands and a gap below band 7 (see doc/failures.md).

## Repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, plus the parents vco.spice, divider.spice and pll.spice |
| benches/ | the vco, phases and loop benches, the block benches (pump, preset, pfd, divider), the behavioural VCO, divider and phase generator of the two-run loop route, and the lock plot of the whole transistor loop |
| src/ | the measurement code (edges, spacing, duty, frequency, phase error, spur, power), the checks of the transistor loop run (src/loop) and the loop calibration, in C++ |
| tests/ | tests of the measurement code, with their inputs in tests/cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the design failures |
