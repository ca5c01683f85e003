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
| lock_typical | 1 | 1 at N = 16 and 31 | loop bench at tt, fallback route (below) |
| lock | 1 | 1 at N = 16 and 31, every corner | loop bench, fallback route |
| spur_loop | at most -35 dBc | -62.2 dBc (N = 16), -56.9 dBc (N = 31) | loop bench at tt, settling run (behavioural VCO fitted to the transistor bands, transistor pump and filter) |
| power | at most 18 mW | 4.65 mW at N = 31 | loop bench at tt, ten cycles on transistors, every analog block and the 100 fF phase loads |
| pump_match (own row) | at most 5 % | 2.00 % worst (slow) | pump bench |
| pump_charge (own row) | within 5 fC | -1.33 fC worst (fast) | pump bench |
| preset_settle (own row) | at most 2 mV | 0.71 mV worst (slow) | preset bench |
| pfd_reset_short / long (own rows) | 150 to 400 ps | 193.7 to 318.9 ps | pfd bench |
| pfd_hold (own row) | 0 | 0 | pfd bench |
| divider_exact (own row) | 0 | **missed**: -7 at fast, N = 31, and +2 at fast, N = 16, at 1.4 GHz; 0 at tt and slow | divider bench, listed in signoff/pending |
| divider_exact_top, phases_top (own rows) | 0, at least 48.5 % | 0 at 2 GHz; 50.22 % at 1.8 GHz | divider and phases benches at the fast corner |

The vco bench also prints the gain of each band and the largest deviation of its local slope from the two-point slope. Kvco runs from 184 to 531 MHz/V over the bands at tt (126 to 372 at slow, 288 to 733 at fast). The slope deviation is 14 to 22 % at tt and up to 24 % at fast, against the 5 % that the V-to-I converter was sized for, because the ring's frequency follows its current as about I^0.64. The loop-gain budget of the architecture allows 8 % for this term, so the bandwidth spread will be larger than planned until the model shows how much.

The loop rows at each corner and N, from the same run:

| corner, N | band | icp | settle time after enable | error after ten transistor cycles | lead-in frequency offset | spur | power | cpu_min |
|---|---|---|---|---|---|---|---|---|
| tt, 16 | 1 | 8 | 0.44 us | 51 ps | -191 ppm | -62.2 dBc | 3.47 mW | 20.4 |
| tt, 31 | 6 | 5 | 0.44 us | 44 ps | -124 ppm | -56.9 dBc | 4.65 mW | 27.0 |
| slow, 16 | 3 | 10 | 0.41 us | 24 ps | 10 ppm | -66.9 dBc | 2.92 mW | 19.9 |
| slow, 31 | 7 | 11 | 0.41 us | 19 ps | -54 ppm | -60.8 dBc | 4.08 mW | 25.5 |
| fast, 16 | 0 | 2 | 0.38 us | 2 ps | 194 ppm | -57.8 dBc | 3.73 mW | 27.6 |
| fast, 31 | 4 | 4 | 0.47 us | 58 ps | 8 ppm | -52.9 dBc | 5.59 mW | 34.0 |

Every loop run started with the reference 1 ns early (about 940 ps of error at the pfd when the pump was enabled). cpu_min is the whole bench, counts, sweeps, trim and both runs, measured with the eight cores busy, and it is over the 15-minute budget of a loop run (see doc/failures.md). The whole `.ci/run` took 55 minutes of wall time on 8 cores. A second clean-clone run on commit 16c3cff gave the same figures and SIGNOFF OPEN in 50 minutes, with cpu_min of 16.5 to 30.0, which shows how much of cpu_min is contention.

![VCO tuning curves](doc/plots/tuning.png)

![Phase error at the pfd, N = 31, tt](doc/plots/lock.png)

The two plots are made by `make plots` (benches/plots.sh, gnuplot) from the run folders of the last sign-off run.

The closed loop on transistors takes about 1.4 CPU seconds per nanosecond at N = 31, so a whole settling run would take about an hour against the 15-minute budget of a loop run. The loop bench therefore takes the fallback route of the architecture, fixed from that measured CPU time:

1. Every band is counted at vhi on transistors, and the chosen band is swept at five control voltages. The band, pump code and preset tap come from those counts as the logic will compute them.
2. A short open-loop run of the whole transistor deck, pump held, trims the preset of vint and vctrl to the target frequency.
3. The settling run uses the behavioural VCO, divider and phase generator of benches/behavioural, fitted to the five swept points and shifted onto the trim run's frequency, with the pfd, pump, filter, preset, iref and bias on transistors. The reference starts 1 ns early and the pump is enabled after four reference cycles. locked requires the phase error at the pfd to stay within 87 ps (one degree) for the last 32 reference cycles. The spur is taken over those 32 cycles.
4. Ten reference cycles run on transistors alone, started in lock from the trimmed preset with the reference 1 ns early. The divider must give exactly ten feedback edges, and the phase error must shrink without changing sign. The power is taken over the last eight of these cycles.

The row locked is 1 only when the settling run locks and the transistor run shows the right count and sign.

## Building and running

You need the machine's `signoff` command (the project's sign-off, installed under /opt/signoff), ngspice 45 with XSPICE, the sky130A PDK under `$PDK_ROOT`, g++ and make. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, signoff/pending.

| command | what it does |
|---|---|
| `make` | builds the tools and runs the loop bench at the typical corner, N = 16 and 31 |
| `make check` | runs the measurement tests, then `signoff run signoff/leyphase.toml` on every bench at every corner |
| `make vco`, `make phases` | one bench at the typical corner |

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
| benches/ | the vco, phases and loop benches, the block benches (pump, preset, pfd, divider), and the behavioural VCO, divider and phase generator of the fallback loop route |
| src/ | the measurement code (edges, spacing, duty, frequency, phase error, spur, power) and the loop calibration, in C++ |
| tests/ | tests of the measurement code, with their inputs in tests/cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the design failures |
