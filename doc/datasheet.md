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
| 4 | status | lost | 1 | read only | 0 | lock was lost, held until the next write of N or the next enable |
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

locked clears on any window whose fb count differs from 32, and lost is then set. With relock set, a loss of lock also starts the calibration again. Clearing enable turns off the bias, the pump and the preset, holds the phase generator in reset and clears busy. Setting it again starts the sequence from the bias wait.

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
| two-run route | a settling run with the behavioural VCO, divider and phase generator fitted to the transistor benches, and ten reference cycles on transistors that must follow it |
| RTL, routed logic | Verilator and Icarus on the SystemVerilog, and the OpenROAD flow on sky130hd |
| layout | DRC, LVS and extraction of the drawn phase generator |

The jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. It is built from the ring's impulse sensitivity function and from .noise of each source, shaped by the loop. The divider and the pfd are not simulated for noise, and the phase generator enters with its budget.

Power is measured only where a bench has a supply of its own for the block. The pfd and iref are not measured on their own, and the loop filter draws no supply. Of the analog blocks only the phase generator is drawn, so it is the only analog area.

To regenerate this part and the plots from a sign-off run in build/signoff, run `make plots RUN="commit, kind of run"`. It calls benches/plots.sh, which needs build/bin/model and $PYTHON_EXE with numpy and the klayout module, and then doc/datasheet.py, which needs only the Python standard library.

<!-- datasheet.py: begin -->
The tables of this part have not been generated from a sign-off run yet. `make plots RUN="..."` writes them here.
<!-- datasheet.py: end -->

## Open items

The open items of the project are listed word for word in the pending list at the end of Results. For an integrator they come down to the following.

- The ring slows as the die warms at the same band and control voltage. The band search keeps a drift reserve of 3 %, and the guard between bands that a reserve for the full temperature range would need is met only at the fast corner (row band_drift_guard, out of reach with this ring after three recorded attempts). If the die temperature moves over a wide range after lock, watch lost, and set relock or write N again so that the loop is calibrated anew.
- Started from the hold state with the logic's own release sequence, the whole transistor loop shows no race at the pfd, but it has not been shown to lock within the bench's run, and the model does not yet follow it, because the model adds the reset-event charge of the normal gear in the wide gear too. The sign-off loop runs start from the trimmed preset.
- The local slope of each band deviates from its two-point slope by more than the loop-gain budget allows for. The model takes the local slope at lock, and its bandwidth rows hold with it.
- At the crossings of transistor and passive corners, the counted gain can ask for a pump code outside 0 to 15. The logic then sets cal_fail, clamps the code and still locks in the model. The lock time at the crossings of fast transistors with high passives has not been run again since the pump's static phase offset was removed.
- A band override can select any band. The divider and the phase generator are run at the top of band 7 at tt and fast, so leave auto_band set unless you have checked the frequency at your corner.

## Known limits

The specification's ranges allow corners that the three sign-off corners do not reach: slow transistors at the low supply and -40 °C, fast transistors at the low supply and 125 °C, and passives of one spread against transistors of the other. Each block's shortest bench was run once at seven such crossings, outside CI, on the schematic (Design failures, Corner crossings, which gives every figure with its command). At every crossing the VCO range and band overlap, the spacing and duty of the phases, the divider count, the pump match and charge, the preset settling and the pfd reset hold their rows. With the pump as it was then, the model missed the lock time and the retune at the slow and cold crossing and at the crossings of fast transistors with high passives, from the pump's static phase offset, and the calibration raised cal_fail at three of the passive crossings. With the rebuilt pump the model bench ran again at all seven crossings: every cold start and N step locked, the worst lock time was 9.79 us (fast transistors with high passives, 1.89 V, -40 °C) and the worst retune 8.98 us, and the calibration failures stayed as they were. The loop bench was not run at any crossing, and no crossing was run with mismatch.

The crossings that a corner reaches by supply and temperature are held as rows of their own (lock_time_cold, retune_cold, preset_settle_cold and the bandwidth, peaking, lock and retune rows at fast, 1.71 V, 125 °C), so they appear in the generated table. The crossings of passives against transistors can't be rows, because the resistor and capacitor spread belong to a corner, and their calibration failures stand as the open item crossing-calibration.
