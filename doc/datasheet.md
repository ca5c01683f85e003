# Leyphase datasheet

Leyphase is an eight-phase sampling-clock PLL for an 8-way time-interleaved ADC, built in SKY130 for a 1.8 V supply (±5 %) and -40 to 125 °C. A 32 MHz reference and an integer N of 16 to 31 set a three-stage current-starved ring VCO at 512 to 992 MHz. A Johnson counter of four TSPC stages divides the VCO by 8 into eight phases at 64 to 124 MHz, each rising one VCO period after the one before. The spacing of the phases is therefore one VCO period at every N, and only the skew of the counter and its buffers adds to it. You get the phases with no trim.

```
 ref 32 MHz ──► pfd ──up/dn──► pump ──► loopfilter ──vctrl──► v2i ──► ring + capbank ──► clkbuf ──► clk
                 ▲ pfd_rstb     ▲ iref     ▲ preset                       band[2:0]             │
                 │ fb           │ icp, gear│ hold, tap[4:0], gear                               │
                 └──── divider (4 divcell, p[3:0] = N-16, div_rstb) ◄───────────────────────────────┤
                                                                                                ▼
      logic (ref domain) ◄── fb, pcnt ─────────────────────── phasegen: Johnson + 8 buffers ── ph[7:0]
```

The loop is an integer-N charge-pump PLL with a passive second-order filter (R = 33 kOhm, C1 = 50 pF, C2 = 1 pF). The VCO has eight bands, chosen by a capacitor bank on one ring node, and a V-to-I converter between the filter and the ring. The analog blocks are hand-written SPICE, and the phase generator is drawn in Magic.

The loop keeps its bandwidth over N, band and corner by one calibration, which the logic runs at every start and after every write of N. The pump unit current is a fraction of the supply across a res_high_po resistor of the same type as the filter resistor, so the product of pump current and filter resistance does not move with the resistor corner or the supply. The logic picks the band by counting the VCO at the top of the control window, counts the gain of that band at both ends of the window, and sets the pump code so that 12 + icp = 80 N / (count_high - count_low). The preset tap that starts the acquisition is interpolated between the same two counts. You do not have to set any of this by hand, but the override registers let you fix the band and the pump code.

The logic is synthesisable SystemVerilog, clocked by the reference. It holds the registers, the start-up sequencer, the band search, the gain counts, the pump code and tap, and the lock detector. You place it next to the analog block and join the two by the nets of the port tables below.

## Ports

### Analog block

The analog top level is the subcircuit `pll` in spice/pll.spice. Every digital input is a 1.8 V CMOS level from the logic, and every output swings from vss to vdd.

| port | direction | domain | description |
|---|---|---|---|
| ref | in | 32 MHz reference | reference clock into the pfd |
| bias_en | in | logic | enables the bias generator |
| hold, tap[4:0] | in | logic | preset, which drives vctrl and vint while hold is high to one of 32 taps from 0.25 vdd (tap 0) to 0.70 vdd (tap 31) |
| gear | in | logic | wide gear for acquisition, with four times the pump current and half of R shorted |
| icp[3:0] | in | logic | pump code, (12 + icp) unit currents |
| pump_en | in | logic | enables the pump |
| band[2:0] | in | logic | capacitor bank band, band 7 is the fastest |
| p[3:0] | in | logic | divider setting, N - 16 |
| div_rstb | in | logic | divider reset, low holds the divider |
| pfd_rstb | in | logic | pfd reset, low holds both pfd flops cleared |
| phase_rstb | in | logic | phase generator reset, released into the VCO clock domain inside the block |
| ph[7:0] | out | VCO / 8 | the eight phases, ph[k] rising on VCO edge k, each buffer sized for 100 fF |
| pcnt | out | VCO / 8 | count tap of the phase generator, to the logic only |
| fb | out | reference | divider output, to the logic |
| clk | out | VCO | full-swing VCO clock, internal net, leave unloaded |
| vctrl, vint | inout | analog | filter nodes, leave unloaded |
| vdd, vss | supply | analog | 1.8 V supply and ground of every analog block |

### Logic

The top module is `leyphase_logic` in rtl/. Every register input is taken on a rising edge of ref_clk.

| port | direction | domain | description |
|---|---|---|---|
| ref_clk | in | reference | the 32 MHz reference, the same net as ref of the analog block |
| rstb | in | asynchronous | reset, active low, released through a two-flop synchronizer |
| fb, pcnt | in | own clocks | divider output and count tap, counted by Gray-code counters in their own domains |
| write, address[2:0], wdata[15:0] | in | reference | register write |
| rdata[15:0] | out | reference | the register at address, combinational |
| bias_en, hold, tap[4:0], gear, band[2:0], icp[3:0], pump_en, p[3:0] | out | reference | controls of the analog block, by the same names |
| div_rstb | out | reference, rising edge | divider release, one cycle after pump_en |
| pfd_rstb | out | reference, falling edge | pfd release, half a cycle after div_rstb |
| phase_rstb | out | reference | phase generator release |
| locked, lost, cal_fail, busy, refused | out | reference | status bits, also in the status register |

Every output comes from a flop that is reset, so all of them have a known value while rstb is low.

Each phase buffer is sized for 100 fF, the load that the phases and loop benches put on every phase, and pcnt for a counter input with its wire (20 fF). The jitter estimate takes the reference at a floor of -150 dBc/Hz, so a noisier reference raises the reference part of the jitter table under Results.

## Registers

| address | register | field | bits | access | reset | description |
|---|---|---|---|---|---|---|
| 0 | ctrl | enable | 0 | read/write | 1 | runs the sequence, and clearing it powers every block down |
| 0 | ctrl | auto_band | 1 | read/write | 1 | band from the band search, else from the band register |
| 0 | ctrl | auto_pump | 2 | read/write | 1 | pump code from the gain counts, else from the icp register |
| 0 | ctrl | relock | 3 | read/write | 0 | a loss of lock starts the calibration again |
| 1 | ndiv | N | 4:0 | read/write | 16 | divide ratio from 16 to 31, any other value being refused |
| 2 | band | band | 2:0 | read/write | 3 | band override, used when auto_band is clear |
| 3 | icp | icp | 3:0 | read/write | 8 | pump code override, used when auto_pump is clear |
| 4 | status | locked | 0 | read only | 0 | four lock windows in a row held exactly 32 fb edges |
| 4 | status | lost | 1 | read only | 0 | lock was lost, the reference stopped, or lock did not come within 10 us of the pump enable; held until the next write of N or the next enable |
| 4 | status | cal_fail | 2 | read only | 0 | calibration could not meet its rules, and the nearest band was kept |
| 4 | status | busy | 3 | read only | 0 | calibration or acquisition in progress |
| 4 | status | refused | 4 | read only | 0 | the last write of N was outside 16 to 31 |
| 5 | result | band | 2:0 | read only | 0 | band in use |
| 5 | result | icp | 7:4 | read only | 0 | pump code in use |
| 5 | result | tap | 12:8 | read only | 31 | preset tap in use |
| 6 | count_low | count | 9:0 | read only | 0 | gain count at the bottom of the window, band in use |
| 7 | count_high | count | 9:0 | read only | 0 | gain count at the top of the window, band in use |

Unused bits read as 0. ndiv compares the whole 16-bit write with 16 to 31, so a write of 48 is refused, not taken as 16.

## Start-up and calibration

Enable is set at reset, so the loop starts by itself when you release rstb. The usual sequence for you is:

1. Hold rstb low until the supply and the reference are stable, then release it.
2. Write N to ndiv within the first 17 reference cycles, or leave the reset value of 16. A write during this wait is taken without a restart.
3. Wait for busy to clear. It clears when locked asserts, or when the pump is enabled after a failed calibration. Ignore the phases while busy is set.
4. Read status. With cal_fail set the loop still runs, but on a band or pump code outside the rules, so treat the part as out of its specification at that N.

The logic runs these steps, in reference cycles of 31.25 ns.

| step | reference cycles | what happens |
|---|---|---|
| bias wait | 17 | bias on, filter held at tap 31 (vhi), phase generator held |
| band search | 3 x (4 + 16), or 3 x (4 + 32) below N = 24 | binary search for the lowest band whose pcnt count at vhi reaches (1.04 + 0.03) x 2N per 16 cycles |
| gain at vhi | 4 + 32 | both pcnt edges counted, skipped below N = 24 where the search has counted the band |
| gain at vlo | 11 + 32 | both pcnt edges counted at tap 0 |
| check, code and tap | 9 | at most one band step, which repeats both gain counts |
| preset | 11 | filter held at the computed tap |
| acquisition | | pump enabled in the wide gear, divider released on the next rising edge, pfd half a cycle later |
| gear drop | 150 after the pump enable | normal gear |
| lock detect | 32-cycle windows | locked after four windows of exactly 32 fb edges, the first window after the pump enable dropped |

The target lies within the two gain counts less a guard of 5 % (2 % plus the drift reserve of 3 %). If it does not, the band is stepped once towards the target and counted again, and the band with the larger margin is kept. The pump code is round(80 N / (count_high - count_low)) - 12, and the tap starts from the target's place between the two counts, bent back for the bow of the ring's curve. cal_fail is set when a step would leave band 0 or band 7, when no edge is counted or count_high does not exceed count_low, when the kept band does not contain the target, or when the code falls outside 0 to 15. The code and tap are then clamped and the loop is started anyway, so cal_fail does not stop the clocks.

Without a band step the calibration takes 176 reference cycles from N = 24 and 188 below (5.5 and 5.9 us), and a band step adds both gain counts again. Acquisition and the gear drop take the rest of the lock time. The time from the release of rstb to lock at each N and corner comes from the model with the Verilated logic, and is listed under Results (Cold start by N). That time is counted to the phase error staying within one degree of the reference (87 ps at the pfd), as the specification counts it. The lock detector needs five windows after the pump enable (160 cycles, 5 us), so locked asserts later than the phase error settles.

### Changing N

A write of N from 16 to 31 clears lost and refused and runs the whole calibration again from the band search, with the pump off and the filter back at vhi. busy is set until locked asserts again. The worst N step of the model is the retune row under Results. A write of any other value sets refused and leaves N and the running loop alone.

### Loss of lock and power down

locked clears on any window whose fb count differs from 32, and lost is then set. If locked has not asserted 320 reference cycles (10 us) after the pump enable, lost is set and busy cleared. A watchdog clocked by pcnt clears locked and sets lost when no reference edge has come for 16 pcnt cycles, which is about two reference periods at the fastest band, so a stopped reference is flagged without a reference edge. With relock set, each of these starts the calibration again.

Clearing enable turns off the bias, the pump and the preset, holds the phase generator in reset and clears busy. bias_en then also switches off the vir string and the V-to-I divider, clamps every amplifier output and gate line that the bias leaves floating, and parks the ring with clk high. The last clk edge comes at most 16 ns after bias_en falls, and the analog block then draws under 2 uA at the three sign-off corners (power-down rows under Results), though leakage at fast transistors and 125 °C reaches about 50 uA (scratch runs at ff, 1.71 and 1.89 V). Setting enable again starts the sequence from the bias wait.

### Supply sensitivity

The VCO runs from vdd without a regulator, so its frequency follows the supply. The vco bench prints the pushing at DC at the lock points of 512 and 992 MHz, on the band that the band search picks, with vctrl held and every supply, the enable and the band pins stepped together by ±20 mV (schematic, commit 0e4efa4).

| condition | 512 MHz | 992 MHz |
|---|---|---|
| tt, 1.8 V, 27 °C | 151 MHz/V (band 0) | 452 MHz/V (band 3) |
| tt, 1.8 V, -40 °C | 237 MHz/V (band 0) | 494 MHz/V (band 3) |
| slow, 1.71 V, 125 °C | 218 MHz/V (band 1) | 414 MHz/V (band 6) |
| slow, 1.71 V, -40 °C | 436 MHz/V (band 1) | 789 MHz/V (band 5) |
| fast, 1.89 V, -40 °C | -172 MHz/V (band 0) | 180 MHz/V (band 2) |

Ripple on vdd becomes phase modulation of the phases. For a sinusoidal ripple of amplitude A at a frequency fm above the loop bandwidth, the integrated jitter is about K A / (√2 fm) / (2π f_vco) rms, with K the pushing. At tt and 992 MHz, 2 ps rms then takes a ripple of about 0.04 mV at 1 MHz, 0.12 mV at 3 MHz, 0.39 mV at 10 MHz and 1.25 mV at 32 MHz (peak). This is an estimate, which leaves out the loop's rejection near its bandwidth and the supply sensitivity of the clock buffer and the phase generator. Feed every analog block from a supply that meets it.

### Overrides

With auto_band clear, the band register is used instead of the band search, and with auto_pump clear, the icp register is used instead of the computed code. The tap is still computed from the gain counts of the band in use. Both take effect at the next calibration, which a write of N starts. The divider and the phase generator are run at the top of band 7 at tt and fast (rows divider_exact_tt_top, divider_exact_top, phases_tt_top and phases_top), so a band override stays within the tested speed there.

## Results

Every figure below is generated from one sign-off run (`signoff run` on signoff/leyphase.toml and signoff/phasegen.toml), which the first line of the generated part names. Each figure says where it comes from:

| source | meaning |
|---|---|
| model | the C++ loop model around the Verilated logic, with every block parameter simulated on the schematic at the same corner |
| schematic | ngspice on the hand-written SPICE with estimated wire loads |
| extracted phasegen | ngspice on the Magic extraction of the drawn phase generator (capacitance only), with the other blocks on the schematic |
| transistors | the whole loop in ngspice, every analog block on the schematic and the phase generator extracted |
| transistors in lock, ten transistor cycles against the model | a run of the whole transistor loop started in lock from the settling run's held control voltages, and the ten transistor cycles of the two-run route compared with the model |
| two-run route | a settling run with the behavioural VCO, divider and phase generator fitted to the transistor benches, and ten reference cycles on transistors that must follow it |
| RTL, routed logic | Verilator and Icarus on the SystemVerilog, and the OpenROAD flow on sky130hd |
| layout | DRC, LVS and extraction of the drawn phase generator |

The jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. It is built from the ring's impulse sensitivity function and from .noise of each source, shaped by the loop. The divider and the pfd are not simulated for noise, and the phase generator enters with its budget.

Power is measured only where a bench has a supply of its own for the block. The pfd and iref are not measured on their own, and the loop filter draws no supply. Of the analog blocks only the phase generator is drawn, so it is the only analog area.

To regenerate this part and the plots from a sign-off run in build/signoff, run `make plots RUN="commit, kind of run"`. It calls benches/plots.sh, which needs build/bin/model and $PYTHON_EXE with numpy and the klayout module, and then doc/datasheet.py, which needs only the Python standard library.

<!-- datasheet.py: begin -->
Generated by doc/datasheet.py from the sign-off run b7decb2, clean clone, 8 cores (build/signoff/leyphase and build/signoff/phasegen). Edit the script, not this part.

### Specification rows

Each row is given at every corner that it names, at its worst point (N, frequency or mismatch sample in the run column). The margin is the distance to the nearest limit, negative where the row is missed. A stretch row gates nothing.

| row | limit | corner | figure | margin | source | run | status |
|---|---|---|---|---|---|---|---|
| vco_low | at most 512 MHz | tt | 366 MHz | 146 MHz (29 %) | schematic | vco, tt | met |
| vco_low | at most 512 MHz | slow | 283.9 MHz | 228.1 MHz (45 %) | schematic | vco, slow | met |
| vco_low | at most 512 MHz | fast | 453.2 MHz | 58.8 MHz (11 %) | schematic | vco, fast | met |
| vco_high | at least 992 MHz | tt | 1622.7 MHz | 630.7 MHz (64 %) | schematic | vco, tt | met |
| vco_high | at least 992 MHz | slow | 1226.3 MHz | 234.3 MHz (24 %) | schematic | vco, slow | met |
| vco_high | at least 992 MHz | fast | 2169.1 MHz | 1177.1 MHz (119 %) | schematic | vco, fast | met |
| band_overlap | at least 10 % | tt | 59.7 % | 49.7 % | schematic | vco, tt | met |
| band_overlap | at least 10 % | slow | 56.1 % | 46.1 % | schematic | vco, slow | met |
| band_overlap | at least 10 % | fast | 64.4 % | 54.4 % | schematic | vco, fast | met |
| spacing | at most 15 ps | tt | 4.096 ps | 10.9 ps (73 %) | extracted phasegen | phases, tt fvco=992000000.0 sample 15 | met |
| spacing | at most 15 ps | slow | 5.431 ps | 9.569 ps (64 %) | extracted phasegen | phases, slow fvco=992000000.0 sample 15 | met |
| spacing | at most 15 ps | fast | 3.021 ps | 11.98 ps (80 %) | extracted phasegen | phases, fast fvco=992000000.0 sample 15 | met |
| duty_low | at least 48.5 % | tt | 49.87 % | 1.371 % | extracted phasegen | phases, tt fvco=992000000.0 sample 7 | met |
| duty_low | at least 48.5 % | slow | 49.91 % | 1.412 % | extracted phasegen | phases, slow fvco=992000000.0 sample 7 | met |
| duty_low | at least 48.5 % | fast | 49.87 % | 1.37 % | extracted phasegen | phases, fast fvco=992000000.0 sample 7 | met |
| duty_high | at most 51.5 % | tt | 49.97 % | 1.527 % | extracted phasegen | phases, tt fvco=512000000.0 sample 4 | met |
| duty_high | at most 51.5 % | slow | 50.03 % | 1.466 % | extracted phasegen | phases, slow fvco=992000000.0 sample 4 | met |
| duty_high | at most 51.5 % | fast | 49.96 % | 1.535 % | extracted phasegen | phases, fast fvco=512000000.0 sample 10 | met |
| bandwidth_low | at least 1 MHz | tt | 1.58 MHz | 0.58 MHz (58 %) | model | model, tt, N 22, band 1 | met |
| bandwidth_low | at least 1 MHz | slow | 1.644 MHz | 0.644 MHz (64 %) | model | model, slow, N 23, band 3 | met |
| bandwidth_low | at least 1 MHz | fast | 1.519 MHz | 0.519 MHz (52 %) | model | model, fast, N 25, band 0 | met |
| bandwidth_high | at most 2 MHz | tt | 1.945 MHz | 0.0551 MHz (3 %) | model | model, tt, N 19, band 1 | met |
| bandwidth_high | at most 2 MHz | slow | 1.942 MHz | 0.0583 MHz (3 %) | model | model, slow, N 27, band 5 | met |
| bandwidth_high | at most 2 MHz | fast | 1.982 MHz | 0.0177 MHz (1 %) | model | model, fast, N 20, band 0 | met |
| peaking | at most 1 dB | tt | 0.607 dB | 0.393 dB | model | model, tt, N 22, band 1 | met |
| peaking | at most 1 dB | slow | 0.494 dB | 0.506 dB | model | model, slow, N 23, band 3 | met |
| peaking | at most 1 dB | fast | 0.756 dB | 0.244 dB | model | model, fast, N 25, band 0 | met |
| lock_time | at most 10 us | tt | 7.414 us | 2.586 us (26 %) | model | model, tt, N 17 | met |
| lock_time | at most 10 us | slow | 8.352 us | 1.648 us (16 %) | model | model, slow, N 17 | met |
| lock_time | at most 10 us | fast | 7.695 us | 2.305 us (23 %) | model | model, fast, N 19 | met |
| retune | at most 10 us | tt | 7.32 us | 2.68 us (27 %) | model | model, tt, N 16 to 17 | met |
| retune | at most 10 us | slow | 8.039 us | 1.961 us (20 %) | model | model, slow, N 16 to 17 | met |
| retune | at most 10 us | fast | 7.164 us | 2.836 us (28 %) | model | model, fast, N 16 to 17 | met |
| jitter | at most 15 ps | tt | 7.893 ps | 7.107 ps (47 %) | model | model, tt | met |
| jitter_stretch | at most 12 ps | tt | 7.893 ps | 4.107 ps (34 %) | model | model, tt | stretch, printed only |
| spur | at most -35 dBc | tt | -80 dBc | 45 dBc | model | model, tt, N 31, band 7 | met |
| spur | at most -35 dBc | slow | -81.91 dBc | 46.91 dBc | model | model, slow, N 26, band 7 | met |
| spur | at most -35 dBc | fast | -75.13 dBc | 40.13 dBc | model | model, fast, N 31, band 5 | met |
| spur_stretch | at most -40 dBc | tt | -80 dBc | 40 dBc | model | model, tt, N 31, band 7 | stretch, printed only |
| spur_stretch | at most -40 dBc | slow | -81.91 dBc | 41.91 dBc | model | model, slow, N 26, band 7 | stretch, printed only |
| spur_stretch | at most -40 dBc | fast | -75.13 dBc | 35.13 dBc | model | model, fast, N 31, band 5 | stretch, printed only |
| lock_typical | at least 1 | tt | 1 |  | two-run route: behavioural settling, transistor follow-up | loop, tt n=16 | met |
| lock | at least 1 | tt | 1 |  | two-run route: behavioural settling, transistor follow-up | loop, tt n=16 | met |
| lock | at least 1 | slow | 1 |  | two-run route: behavioural settling, transistor follow-up | loop, slow n=16 | met |
| lock | at least 1 | fast | 1 |  | two-run route: behavioural settling, transistor follow-up | loop, fast n=16 | met |
| agreement | at most 20 % | tt | 4.521 % | 15.48 % | ten transistor cycles against the model | loop, tt n=16 | met |
| agreement | at most 20 % | slow | 2.608 % | 17.39 % | ten transistor cycles against the model | loop, slow n=16 | met |
| agreement | at most 20 % | fast | 6.131 % | 13.87 % | ten transistor cycles against the model | loop, fast n=16 | met |
| spur_loop | at most -35 dBc | tt | -49.75 dBc | 14.75 dBc | transistors in lock, extracted phasegen | loop, tt n=16 | met |
| spur_loop_stretch | at most -40 dBc | tt | -49.75 dBc | 9.754 dBc | transistors in lock, extracted phasegen | loop, tt n=16 | stretch, printed only |
| power | at most 18 mW | tt | 8.438 mW | 9.562 mW (53 %) | transistors in lock, extracted phasegen | loop, tt n=31 | met |
| logic_bench | at most 0 | tt | 0 |  | RTL (Verilator) | logic, tt | met |
| logic_cases | at least 17 | tt | 41 | 24 | RTL (Verilator) | logic, tt | met |
| calibration_fault | at least 1 | tt | 1 |  | RTL (Verilator) | logic, tt | met |
| reset_test | at most 0 | tt | 0 |  | RTL (Icarus) | logic, tt | met |
| route | at most 0 | tt | 0 |  | routed logic (OpenROAD) | flow, tt | met |
| setup_slack | at least 0 ns | tt | 0.346 ns | 0.346 ns | routed logic (OpenROAD) | flow, tt | met |
| hold_slack | at least 0 ns | tt | 0.124 ns | 0.124 ns | routed logic (OpenROAD) | flow, tt | met |
| logic_power | reported only | tt | 1.934 mW |  | routed logic (OpenROAD) | flow, tt | stretch, printed only |
| phasegen_area | reported only | the bounding box of phasegen | 11186.7 um2 |  | layout | phasegen, the bounding box of phasegen | stretch, printed only |
| agreement_wide | at most 20 % | tt | 4.521 % | 15.48 % | ten transistor cycles against the model | loop, tt n=16 | met |
| agreement_small_step | at most 20 % | tt | 16.92 % | 3.08 % | ten transistor cycles against the model | loop, tt n=31 | met |
| gear_drop_error | at most 87 ps | tt | 37.11 ps | 49.89 ps (57 %) | gear drop from lock, transistor pump, pfd and filter with behavioural VCO and divider | loop, tt n=31 | met |
| gear_drop_error | at most 87 ps | slow | 63.12 ps | 23.88 ps (27 %) | gear drop from lock, transistor pump, pfd and filter with behavioural VCO and divider | loop, slow n=16 | met |
| gear_drop_error | at most 87 ps | fast | 57.63 ps | 29.37 ps (34 %) | gear drop from lock, transistor pump, pfd and filter with behavioural VCO and divider | loop, fast n=16 | met |
| vco_high_cold | at least 1250 MHz | slow | 1359.2 MHz | 109.2 MHz (9 %) | schematic | vco, slow temp=-40 | met |
| band_drift_guard | at least 56 % | tt | 44.1 % | -11.9 % | schematic | vco, tt | **missed**, open item leyphase:spec:band_drift_guard |
| band_drift_guard | at least 56 % | slow | 37.8 % | -18.2 % | schematic | vco, slow | **missed**, open item leyphase:spec:band_drift_guard |
| band_drift_guard | at least 56 % | fast | 57 % | 1 % | schematic | vco, fast | met |
| pump_match | at most 5 % | tt | 1.602 % | 3.398 % | schematic | pump, tt | met |
| pump_match | at most 5 % | slow | 1.468 % | 3.532 % | schematic | pump, slow | met |
| pump_match | at most 5 % | fast | 1.858 % | 3.142 % | schematic | pump, fast | met |
| pump_charge | -5 to 5 fC | tt | 0.0524 fC | 4.948 fC (99 %) | schematic | pump, tt | met |
| pump_charge | -5 to 5 fC | slow | -0.0528 fC | 4.947 fC (99 %) | schematic | pump, slow | met |
| pump_charge | -5 to 5 fC | fast | -0.00968 fC | 4.99 fC (100 %) | schematic | pump, fast | met |
| preset_settle | at most 2 mV | tt | 0.0248 mV | 1.975 mV (99 %) | schematic | preset, tt | met |
| preset_settle | at most 2 mV | slow | 0.72 mV | 1.28 mV (64 %) | schematic | preset, slow | met |
| preset_settle | at most 2 mV | fast | 0.000438 mV | 2 mV (100 %) | schematic | preset, fast | met |
| pfd_reset_short | at least 150 ps | tt | 243.5 ps | 93.5 ps (62 %) | schematic | pfd, tt | met |
| pfd_reset_short | at least 150 ps | slow | 319.6 ps | 169.6 ps (113 %) | schematic | pfd, slow | met |
| pfd_reset_short | at least 150 ps | fast | 194.2 ps | 44.2 ps (29 %) | schematic | pfd, fast | met |
| pfd_reset_long | at most 400 ps | tt | 243.5 ps | 156.5 ps (39 %) | schematic | pfd, tt | met |
| pfd_reset_long | at most 400 ps | slow | 319.6 ps | 80.4 ps (20 %) | schematic | pfd, slow | met |
| pfd_reset_long | at most 400 ps | fast | 194.2 ps | 205.8 ps (51 %) | schematic | pfd, fast | met |
| pfd_hold | at most 0 | tt | 0 |  | schematic | pfd, tt | met |
| pfd_hold | at most 0 | slow | 0 |  | schematic | pfd, slow | met |
| pfd_hold | at most 0 | fast | 0 |  | schematic | pfd, fast | met |
| powerdown_edges | at most 200 ns | tt | 7.371 ns | 192.6 ns (96 %) | schematic | powerdown, tt | met |
| powerdown_edges | at most 200 ns | slow | 15.6 ns | 184.4 ns (92 %) | schematic | powerdown, slow | met |
| powerdown_edges | at most 200 ns | fast | 4.119 ns | 195.9 ns (98 %) | schematic | powerdown, fast | met |
| powerdown_current | at most 2 uA | tt | 0.726 uA | 1.274 uA (64 %) | schematic | powerdown, tt | met |
| powerdown_current | at most 2 uA | slow | 1.733 uA | 0.267 uA (13 %) | schematic | powerdown, slow | met |
| powerdown_current | at most 2 uA | fast | 0.608 uA | 1.392 uA (70 %) | schematic | powerdown, fast | met |
| startup_first_count_pct | at most 0.2 % | tt | 0.0355 % | 0.165 % | schematic | startup, tt | met |
| startup_first_count_pct | at most 0.2 % | slow | 0.0492 % | 0.151 % | schematic | startup, slow | met |
| startup_first_count_pct | at most 0.2 % | fast | 0.0459 % | 0.154 % | schematic | startup, fast | met |
| startup_after_step_pct | at most 0.2 % | tt | 0.46 % | -0.26 % | schematic | startup, tt | **missed**, open item leyphase:spec:startup_after_step_pct |
| startup_after_step_pct | at most 0.2 % | slow | 0.0641 % | 0.136 % | schematic | startup, slow | met |
| startup_after_step_pct | at most 0.2 % | fast | 0.623 % | -0.423 % | schematic | startup, fast | **missed**, open item leyphase:spec:startup_after_step_pct |
| divider_exact | exactly 0 | tt | 0 |  | schematic | divider, tt ndiv=16 | met |
| divider_exact | exactly 0 | slow | 0 |  | schematic | divider, slow ndiv=16 | met |
| divider_exact | exactly 0 | fast | 0 |  | schematic | divider, fast ndiv=16 | met |
| divider_exact_top | exactly 0 | fast | 0 |  | schematic | divider, fast fdiv=2170000000.0 ndiv=16 | met |
| divider_step_agreement | exactly 0 | tt | 0 |  | schematic | divider, tt ndiv=16 | met |
| divider_step_agreement | exactly 0 | slow | 0 |  | schematic | divider, slow ndiv=16 | met |
| divider_step_agreement | exactly 0 | fast | 0 |  | schematic | divider, fast ndiv=16 | met |
| divider_step_agreement_top | exactly 0 | fast | 0 |  | schematic | divider, fast fdiv=2170000000.0 ndiv=16 | met |
| divider_exact_tt_top | exactly 0 | tt | 0 |  | schematic | divider, tt fdiv=1630000000.0 ndiv=16 | met |
| divider_step_agreement_tt_top | exactly 0 | tt | 0 |  | schematic | divider, tt fdiv=1630000000.0 ndiv=16 | met |
| phases_top | at least 48.5 | fast | 49.88 | 1.379 | extracted phasegen | phases, fast fvco=2170000000.0 | met |
| phases_tt_top | at least 48.5 | tt | 49.91 | 1.41 | extracted phasegen | phases, tt fvco=1630000000.0 | met |
| lock_time_cold | at most 10 us | slow | 9.008 us | 0.992 us (10 %) | model | model, slow temp=-40, N 19 | met |
| retune_cold | at most 10 us | slow | 8.664 us | 1.336 us (13 %) | model | model, slow temp=-40, N 17 to 18 | met |
| preset_settle_cold | at most 2 mV | slow | 1.029 mV | 0.971 mV (49 %) | schematic | preset, slow temp=-40 | met |
| peaking_hot_low_supply | at most 1 dB | fast | 0.804 dB | 0.196 dB | model | model, fast temp=125 vdd=1.71, N 28, band 2 | met |
| bandwidth_low_cold | at least 1 MHz | slow | 1.623 MHz | 0.623 MHz (62 %) | model | model, slow temp=-40, N 21, band 2 | met |
| bandwidth_high_cold | at most 2 MHz | slow | 1.788 MHz | 0.212 MHz (11 %) | model | model, slow temp=-40, N 22, band 3 | met |
| peaking_cold | at most 1 dB | slow | 0.519 dB | 0.481 dB | model | model, slow temp=-40, N 21, band 2 | met |
| bandwidth_low_hot_low_supply | at least 1 MHz | fast | 1.31 MHz | 0.31 MHz (31 %) | model | model, fast temp=125 vdd=1.71, N 28, band 2 | met |
| bandwidth_high_hot_low_supply | at most 2 MHz | fast | 1.831 MHz | 0.169 MHz (8 %) | model | model, fast temp=125 vdd=1.71, N 16, band 0 | met |
| lock_time_hot_low_supply | at most 10 us | fast | 8.039 us | 1.961 us (20 %) | model | model, fast temp=125 vdd=1.71, N 16 | met |
| retune_hot_low_supply | at most 10 us | fast | 7.758 us | 2.242 us (22 %) | model | model, fast temp=125 vdd=1.71, N 31 to 16 | met |
| wireload_spacing | at most 15 ps | slow | 7.648 ps | 7.352 ps (49 %) | extracted phasegen, wiring doubled | wireload, slow fvco=992000000.0 sample 15 | stretch, printed only |
| wireload_duty_low | at least 48.5 % | slow | 50.05 % | 1.552 % | extracted phasegen, wiring doubled | wireload, slow fvco=992000000.0 sample 11 | stretch, printed only |
| wireload_duty_high | at most 51.5 % | slow | 50.23 % | 1.27 % | extracted phasegen, wiring doubled | wireload, slow fvco=992000000.0 sample 15 | stretch, printed only |
| drawn_spacing (phasegen) | at most 15 ps | tt | 0.673 ps | 14.33 ps (96 %) | extracted phasegen | phases, tt fvco=992000000.0 | met |
| drawn_spacing (phasegen) | at most 15 ps | slow | 0.841 ps | 14.16 ps (94 %) | extracted phasegen | phases, slow fvco=992000000.0 | met |
| drawn_spacing (phasegen) | at most 15 ps | fast | 0.564 ps | 14.44 ps (96 %) | extracted phasegen | phases, fast fvco=992000000.0 | met |

### Goals and checks

| goal | formula | limit | figure | status |
|---|---|---|---|---|
| ip_power_mw | spec.power + spec.logic_power | at most 18 | 10.37 | pass |

| configuration | check | status | items |
|---|---|---|---|
| leyphase | lock | pass | 2 of 2 items passed |
| leyphase | logic | n/a | no Liberty is given, and [[spec]] rows judge the model: the IP is judged by its own benches and its loop model, not by Liberty timing views |
| leyphase | liberty | n/a | no Liberty is given, and [[spec]] rows judge the model: the IP is judged by its own benches and its loop model, not by Liberty timing views |
| leyphase | arcs | n/a | no Liberty is given, and [[spec]] rows judge the model: the IP is judged by its own benches and its loop model, not by Liberty timing views |
| leyphase | reference | n/a | no Liberty is given, and [[spec]] rows judge the model: the IP is judged by its own benches and its loop model, not by Liberty timing views |
| leyphase | rebuilt | n/a | no [[rebuilt]] view is listed |
| leyphase | faults | pass | 4 of 4 items passed |
| phasegen | lock | pass | 2 of 2 items passed |
| phasegen | drc | pass | 1 of 1 items passed |
| phasegen | lvs | pass | 1 of 1 items passed |
| phasegen | pex | pass | 1 of 1 items passed |
| phasegen | lef | n/a | no block is handed over with a LEF |
| phasegen | rebuilt | n/a | no [[rebuilt]] view is listed |
| phasegen | faults | pass | 1 of 1 items passed |

### Closed loop on transistors

| corner | N | route | locked | band | code | settle after enable | follow | model error | spur | power | CPU minutes |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 16 | two-run | 1 | 0 | 6 | 0.16 us | 4.28 % | 4.52 % | -49.8 dBc | 5.79 mW | 15.3 |
| tt | 31 | two-run | 1 | 3 | 10 | 0.35 us | 6.36 % | 2.06 % | -51.3 dBc | 8.44 mW | 22.2 |
| slow | 16 | two-run | 1 | 1 | 10 | 0.32 us | 6.83 % | 2.61 % |  | 4.95 mW | 11.3 |
| slow | 31 | two-run | 1 | 6 | 12 | 0.29 us | 3.91 % | 1.39 % |  | 6.54 mW | 14.9 |
| fast | 16 | two-run | 1 | 0 | 0 | 1.97 us | 1.89 % | 6.13 % |  | 6.26 mW | 15.7 |
| fast | 31 | two-run | 1 | 2 | 5 | 0.72 us | 3.88 % | 1.97 % |  | 9.57 mW | 18.8 |

### Cold start by N

Time from the release of reset until the phase error at the pfd stays within 87 ps, in the model with the Verilated logic, with the band and pump code that the logic chose.

| N | tt | slow | fast |
|---|---|---|---|
| 16 | 6.20 us, band 0, code 7 | 7.60 us, band 1, code 10 | 6.98 us, band 0, code 0 |
| 17 | 7.41 us, band 0, code 8 | 8.35 us, band 1, code 12 | 7.38 us, band 0, code 1 |
| 18 | 7.41 us, band 0, code 9 | 6.29 us, band 2, code 9 | 7.57 us, band 0, code 2 |
| 19 | 6.76 us, band 1, code 7 | 7.26 us, band 2, code 10 | 7.70 us, band 0, code 3 |
| 20 | 6.51 us, band 1, code 8 | 7.20 us, band 2, code 12 | 6.76 us, band 0, code 4 |
| 21 | 6.73 us, band 1, code 8 | 8.10 us, band 3, code 10 | 7.26 us, band 0, code 4 |
| 22 | 7.41 us, band 1, code 9 | 6.38 us, band 3, code 11 | 6.88 us, band 0, code 5 |
| 23 | 7.16 us, band 2, code 7 | 8.10 us, band 3, code 12 | 6.60 us, band 0, code 6 |
| 24 | 7.04 us, band 2, code 8 | 6.88 us, band 4, code 10 | 6.91 us, band 0, code 6 |
| 25 | 6.88 us, band 2, code 9 | 6.51 us, band 4, code 11 | 6.32 us, band 0, code 7 |
| 26 | 5.91 us, band 2, code 9 | 8.10 us, band 4, code 12 | 5.91 us, band 1, code 5 |
| 27 | 6.32 us, band 3, code 8 | 5.88 us, band 5, code 11 | 6.01 us, band 1, code 6 |
| 28 | 6.98 us, band 3, code 8 | 7.48 us, band 5, code 12 | 5.76 us, band 1, code 6 |
| 29 | 7.01 us, band 3, code 9 | 7.85 us, band 5, code 12 | 5.85 us, band 1, code 7 |
| 30 | 5.76 us, band 3, code 10 | 5.82 us, band 6, code 11 | 6.57 us, band 1, code 8 |
| 31 | 7.01 us, band 3, code 11 | 7.60 us, band 6, code 12 | 6.45 us, band 2, code 5 |

### Retune

Time from the write of the new N until the phase error stays within 87 ps, in the same runs.

| N step | tt | slow | fast |
|---|---|---|---|
| 16 to 17 | 7.32 us, band 0, code 8 | 8.04 us, band 1, code 12 | 7.16 us, band 0, code 1 |
| 17 to 18 | not run | 6.04 us, band 2, code 9 | not run |
| 18 to 17 | not run | 7.35 us, band 1, code 11 | not run |
| 18 to 19 | 6.82 us, band 1, code 6 | not run | not run |
| 19 to 18 | 7.10 us, band 0, code 9 | not run | not run |
| 24 to 23 | 6.98 us, band 2, code 7 | 7.82 us, band 3, code 12 | 6.29 us, band 0, code 6 |
| 25 to 26 | not run | not run | 5.54 us, band 1, code 5 |
| 26 to 25 | not run | not run | 6.41 us, band 0, code 7 |
| 16 to 31 | 6.66 us, band 4, code 8 | 7.29 us, band 6, code 12 | 6.26 us, band 2, code 5 |
| 31 to 16 | 6.35 us, band 0, code 7 | 7.57 us, band 1, code 10 | 6.88 us, band 0, code 0 |

### Jitter

Estimate at a phase output, 10 kHz to 16 MHz, VCO at 992 MHz, N = 31, tt, from the model bench on the schematic.

| source | jitter (ps rms) |
|---|---|
| ring | 6.56 |
| v2i, bias and starve lines | 3.09 |
| filter resistor | 2.17 |
| pump and iref | 1.00 |
| reference floor (-150 dBc/Hz) | 0.31 |
| phasegen (a budget: device noise about 0.1 to 0.2 ps by estimate, -0.21 ps per mV of its supply simulated) | 2.00 |
| total, root sum of squares | 7.89 |

The free-running VCO gives -92.4 dBc/Hz at 1 MHz in the same run.

### Power by block

| block | power (mW) | condition | source | run |
|---|---|---|---|---|
| analog IP, locked | 8.44 | N = 31, every analog block and 100 fF on each phase | transistors, extracted phasegen | loop, tt_n_31 |
| VCO with bias (bias, v2i, ring, capbank, clkbuf) | 4.28 | band point nearest 992 MHz (986 MHz) | schematic | vco, tt |
| divider, N = 31 | 0.20 | band point nearest 992 MHz (986 MHz) | schematic | vco, tt |
| divider, 1.4 GHz | 0.28 | N = 31 | schematic | divider, tt_ndiv_31 |
| phasegen with 100 fF loads | 2.42 | band point nearest 992 MHz (986 MHz) | schematic | vco, tt |
| phasegen with 100 fF loads | 3.35 | 992 MHz, mean of the mismatch samples | extracted phasegen | phases, tt_fvco_992000000.0 |
| clkbuf into phasegen | 0.41 | 992 MHz, mean of the mismatch samples | schematic | phases, tt_fvco_992000000.0 |
| pump, idle | 0.45 | enabled, no UP or DN | schematic | pump, tt |
| preset, hold low | 0.06 | locked | schematic | preset, tt |
| preset, hold high | 2.31 | calibration | schematic | preset, tt |
| logic | 1.93 | routed, typical corner | routed logic (OpenROAD) | flow |

The whole IP, analog blocks and routed logic: 10.37 mW.

### Area

| block | area (um2) or count | state | run |
|---|---|---|---|
| phasegen (Johnson counter, 8 buffers) | 11187 | drawn in Magic | leyphase, phasegen_area |
| logic, logic_area_um2 | 42396.9 | routed by the flow on sky130hd | flow |
| logic, logic_cells | 5162 | routed by the flow on sky130hd | flow |
| other analog blocks | not drawn | schematic only |  |

### Plots

benches/plots.sh draws these from the same run (b7decb2, clean clone, 8 cores).

![Model cold start](plots/model_lock.png)

Cold start in the model with the Verilated logic at the worst N of each corner, from the model bench's parameters (schematic blocks).

![Loop bench settling](plots/lock.png)

Phase error at the pfd in the loop bench's behavioural settling runs (two-run route, transistor pfd, pump and filter), each ended at the check that found lock.

![VCO tuning](plots/tuning.png)

VCO tuning curves of the eight bands from the vco bench (schematic).

![Phase noise by source](plots/phase_noise.png)

Phase noise by source at a phase output, with the integrated jitter of each, estimate from the model bench at tt (schematic).

![Spacing with doubled wiring](plots/spacing_wireload.png)

Spacing error of each mismatch sample at slow, 992 MHz, extracted phasegen as drawn (phases bench) and with every wiring capacitor doubled (wireload bench).

![Power by block](plots/power.png)

Power by block, from the power table above.


### Pending list

The project's pending list (signoff/pending) as it stood when this part was generated.

| item | reason |
|---|---|
| ci-cpu | the clean-clone CI on ca7ad72 under taskset -c 0,1 (2 cores of this machine's AMD EPYC, stock ngspice) took 182.8 CPU minutes (10839 s user, 131 s system) and 93.4 minutes of wall time, against about 85 (200 on the Intel Xeon at 2.0 GHz); by bench loop 78.6 (tt 13.1 and 22.3, slow 8.5 and 11.1, fast 12.4 and 11.2), phases 19.8, vco 19.1, model 14.0, flow 9.6, divider 6.3, start-up 4.9, power-down 4.0, wireload 2.6, the rest 1.9, and about 22 outside the benches (builds, planted faults, extraction); this release moved tt to the two-run route, ended the settling runs at the check that finds lock and cut the model's step runs to one gear; what remains is the ten transistor cycles and the runs in lock with the extracted phasegen (half of their cost), the 122 phases runs and the vco sweeps, none of which a cut of the same figures has reached (Design failures); the clean-clone run on 272fef4 under taskset -c 0-4 (five cores) took 141.4 CPU minutes and 34.4 minutes of wall time, with the same benches; this release adds the loop bench's gear drop run at every corner and N (4.1 to 5.5 CPU minutes a run, with other simulations on the machine) and the model bench's gear drop deck (0.6 to 1.0 minutes a model run), and the clean-clone CI on b7decb2 on eight cores took 204.3 CPU minutes (loop 98.1, model 19.5) and 35.1 minutes of wall time, so a 2-core run of it, not yet made, is estimated at about 105 minutes against 100 |
| crossing-calibration | at ss, 1.71 V with res and cap low the counted gain asks for pump codes above 15 (14 of 16 N at 125 C, 3 at -40 C), and at ff, 1.89 V, -40 C with res and cap high N = 16 asks for a code below 0, so the logic raises cal_fail although the clamped code still locks in the model (scratch crossing runs of the model bench on commit 6348ee5, the same counts as on a911e33) |
| leyphase:spec:band_drift_guard | the ring slows by up to 22 % from -40 to 125 C at the same band and vctrl (ff, 1.89 V, band 7 top; 20 % at tt, 17 % at ss, scratch runs of the vco deck), so the band guard that the search's drift rule asks, (1.04 + d)(1.02 + d) - 1 = 56 % with d = 0.22, is met only at fast (44.1, 37.8 and 35.0 % at tt, slow and ss 1.71 V -40 C, vco bench overlap_guard_pct); three recorded attempts (the row's out_of_reach), and the logic keeps d = 0.03 |
| leyphase:spec:startup_after_step_pct | the VCO counted 344 ns after the step of vctrl from vhi to vlo reads 0.46 % slow at tt and 0.62 % at fast against 0.2 % (0.06 % at slow; start-up bench, schematic); the floor gate drops about 3 mV within 20 ns of the step through the overlap capacitance of XNF2, which stays saturated, and the start-up precharge leaves -0.7 to +2.6 mV of its own (probe deck of bias and v2i); three recorded attempts: the start-up precharge (first count from -9.3 % to 0.05 %), a 175 fF cancelling capacitor to pstarve (0.19, 0.20 and 0.32 % at tt, slow and fast), and 370 fF with a wider precharge mirror (met, but the lowest band bottom moved 0.9 % and a step 4 us after enable left up to 3.6 mV) |
| lock-over-temperature | the model sweeps the die from one end of -40 to 125 C to the other and back at 1 C/us after a lock at either end, at N = 16, 23 and 31, with relock clear and set: 0 of 12 sweeps lost lock at tt, slow and fast and at the model bench's crossings (the model bench with the sweeps that make temperature-sweep runs, on the block simulations of the schematic, commits 8172379 to 65bc3c9; vctrl stayed at least 60 mV inside the pump's range and the tracking error reached 263 ps); the row is not in CI because CI is over its CPU budget (ci-cpu), about 0.8 to 1.3 CPU minutes a model run, and neither a current with a cancelling temperature coefficient nor a window detector with a band-step mode of the logic is built |
| supply-pushing | the VCO moves 452 MHz/V with vdd at tt, 992 MHz, and 151 MHz/V at 512 MHz (vco bench, schematic, printed at every corner), and the regulated supply with its pushing, sideband and supply-jitter rows, its planted fault and its review is not in the IP; a regulator (bandgap, error amplifier, PMOS pass device, 1.50 V) and a ring resized for the rail were built and run outside sign-off: band 7 reaches 1287 MHz at slow and 1303 MHz at ss, 1.71 V, -40 C on a 1.47 V rail, and with the first regulator the vco bench at tt gave 1.5 and 1.1 MHz/V of pushing at 512 and 992 MHz but a sideband of -35.6 dBc against -55 from 10 mV at 32 MHz; it was not put into the IP because the regulator's own noise (1.1 to 1.5 mV rms over 10 kHz to 16 MHz in the first pass, 0.41 to 0.53 mV in the second, against about 60 uV) through the ring's 590 to 1300 MHz/V of rail sensitivity would break the jitter row, the second pass never reaches its operating point in a transient (its filtered reference is left about 50 mV low when the start-up bypass ends, and the rail sits 120 mV low), and the loop bench's calibration failed at tt because the rail's response to the ring's start moves its first 50 ns by 0.9 % (Design failures, regulated supply) |
| vco-linearity | the local VCO slope deviates 12 to 19 % from the two-point slope of each band (vco bench, every corner), against 5 % for the v2i and 8 % in the loop-gain budget; the model takes the local slope at lock, and its bandwidth rows hold with it |
<!-- datasheet.py: end -->

## Open items

The open items of the project are listed word for word in the pending list at the end of Results. For an integrator they come down to the following.

- The ring slows as the die warms at the same band and control voltage. The band search keeps a drift reserve of 3 %, and the guard between bands that a reserve for the full temperature range would need is met only at the fast corner (row band_drift_guard, out of reach with this ring after three recorded attempts). If the die temperature moves over a wide range after lock, watch lost, and set relock or write N again so that the loop is calibrated anew.
- Started from the hold state with the logic's own release sequence, the whole transistor loop shows no race at the pfd, but it has not been shown to lock within the bench's run. The sign-off loop runs start from the trimmed preset.
- The drop from the wide gear to the normal gear moves the phase error by up to about 80 ps for some ten reference cycles before it settles at the normal gear's static offset, and the worst error through the drop stays within 64 ps at every corner and N (row gear_drop_error). The model's lock and retune times hold the pump's measured charge across the drop.
- After power-up and after every power-down the V-to-I converter's floor current comes up with a time constant of a few microseconds, so the first band count can see the VCO several per cent slow.
- The VCO follows its supply (Supply sensitivity), and there is no regulator yet, so the analog supply must be kept clean to well under a millivolt between 1 and 10 MHz.
- The local slope of each band deviates from its two-point slope by more than the loop-gain budget allows for. The model takes the local slope at lock, and its bandwidth rows hold with it.
- At the crossings of transistor and passive corners, the counted gain can ask for a pump code outside 0 to 15. The logic then sets cal_fail, clamps the code and still locks in the model. With the rebuilt pump every crossing locks within 9.79 us in the model (Known limits).
- A band override can select any band. The divider and the phase generator are run at the top of band 7 at tt and fast, so leave auto_band set unless you have checked the frequency at your corner.

## Known limits

The specification's ranges allow corners that the three sign-off corners do not reach: slow transistors at the low supply and -40 °C, fast transistors at the low supply and 125 °C, and passives of one spread against transistors of the other. Each block's shortest bench was run once at seven such crossings, outside CI, on the schematic (Design failures, Corner crossings, which gives every figure with its command). At every crossing the VCO range and band overlap, the spacing and duty of the phases, the divider count, the pump match and charge, the preset settling and the pfd reset hold their rows. With the pump as it was then, the model missed the lock time and the retune at the slow and cold crossing and at the crossings of fast transistors with high passives, from the pump's static phase offset, and the calibration raised cal_fail at three of the passive crossings. With the rebuilt pump the model bench ran again at all seven crossings (commit 6348ee5, outside CI, model with schematic blocks and the extracted phasegen): every cold start and N step locked, the worst lock time was 9.79 us (fast transistors with high passives, 1.89 V, -40 °C) and the worst retune 8.98 us, and the calibration failures stayed as they were. The loop bench was not run at any crossing, and no crossing was run with mismatch.

The crossings that a corner reaches by supply and temperature are held as rows of their own (lock_time_cold, retune_cold, preset_settle_cold and the bandwidth, peaking, lock and retune rows at fast, 1.71 V, 125 °C), so they appear in the generated table. The crossings of passives against transistors can't be rows, because the resistor and capacitor spread belong to a corner, and their calibration failures stand as the open item crossing-calibration.
