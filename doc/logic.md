# Loop logic

The loop logic is synthesisable SystemVerilog in rtl/, one module a file, with leyphase_logic at the top. It runs on the 32 MHz reference and holds the registers, the start-up sequencer, the band search, the gain counts, the pump code and preset tap, and the lock detector. pcnt and fb are counted in their own clock domains by Gray-coded counters and read in the reference domain through two-flop synchronizers, so no running binary count is ever sampled. A window count is the difference of two synchronized samples, so it may read one edge more than the floor of the ideal count.

| module | contents |
|---|---|
| leyphase_logic | top level, and the release flops of the divider (rising edge) and the pfd (falling edge) |
| registers | register file, with the refusal of N outside 16 to 31 |
| sequencer | start-up, band search, gain counts, band step, pump code and tap, gear dwell |
| pcnt_count | rising and falling pcnt counters and their synchronizers |
| lock_detect | fb counter, its falling-edge synchronizer and the window compare |
| reference_watchdog | reference toggle, its pcnt-domain synchronizer and the count of quiet pcnt cycles |
| gray_counter, gray_sync, reset_sync | clock-domain crossing and reset release |
| round_divide | rounding divider, one quotient bit a cycle |

## Pins

| pin | direction | meaning |
|---|---|---|
| ref_clk, rstb | in | reference clock, and asynchronous reset (low) released through a synchronizer |
| fb, pcnt | in | divider output, and the phase generator's count tap (VCO / 8) |
| write, address[2:0], wdata[15:0] | in | register write, taken on a rising reference edge |
| rdata[15:0] | out | register at address, combinational |
| bias_en, hold, tap[4:0] | out | bias enable, preset hold and preset tap (31 is vhi) |
| gear, band[2:0], icp[3:0], pump_en | out | wide gear, capbank band, pump code and pump enable |
| div_rstb | out | divider release, from a rising-edge flop one cycle after pump_en |
| pfd_rstb | out | pfd release, from a falling-edge flop half a cycle after div_rstb, and cleared half a cycle before it |
| phase_rstb, p[3:0] | out | phase generator release, and N - 16 for the divider |
| locked, lost, cal_fail, busy, refused | out | the status bits |

Every output is driven from flops that are reset, so all of them have a known value while rstb is low. lost is the one output with a gate after its flops, because it must rise while the reference is missing (see Supervision).

## Registers

| address | register | bits | reset |
|---|---|---|---|
| 0 | ctrl | 0 enable, 1 auto_band, 2 auto_pump, 3 relock | 0x7 |
| 1 | ndiv | 4:0 N, 16 to 31 | 16 |
| 2 | band | 2:0 band override, used when auto_band is clear | 3 |
| 3 | icp | 3:0 pump code override, used when auto_pump is clear | 8 |
| 4 | status (read only) | 0 locked, 1 lost, 2 cal_fail, 3 busy, 4 refused | 0 |
| 5 | result (read only) | 2:0 band, 7:4 pump code, 12:8 tap in use | 0x1F00 (tap 31, vhi) |
| 6 | count_low (read only) | 9:0 gain count at vlo of the band in use | 0 |
| 7 | count_high (read only) | 9:0 gain count at vhi of the band in use | 0 |

A write of N outside 16 to 31 sets refused and leaves N and the running loop alone. The next accepted write of N clears refused and runs the whole calibration again, from the band search, because the drift reserve is only kept by a fresh search. lost is set on a loss of lock, on an acquisition that does not lock in time and on a gap in the reference, and it is sticky until the next write of N or the next enable. With relock set, each of these also starts the calibration again. busy is set from the start of a calibration until locked asserts, until the pump is enabled when cal_fail is set, or until the acquisition times out, and the ADC must ignore its clocks while busy is set.

## Sequence

The logic starts by itself when reset is released, because enable is set at reset. A write of N during the bias wait is taken without a restart.

| step | reference cycles | notes |
|---|---|---|
| bias wait | 17 | bias on, hold at tap 31 (vhi), phase generator held |
| band search | 3 x (4 + 16), or 3 x (4 + 32) below N = 24 | binary search for the lowest band whose count at vhi reaches (1.04 + d) 2N per 16 cycles |
| gain at vhi | 4 + 32 | both pcnt edges; skipped below N = 24 when the search has counted the band |
| gain at vlo | 11 + 32 | both pcnt edges |
| check, code and tap | 9 | at most one band step, each step repeating both gain counts |
| preset | 11 | hold at the computed tap |
| acquisition | | pump enabled in the wide gear, the divider released on the next rising edge, the pfd half a cycle after that |
| gear drop | 150 after the pump enable | fixed dwell, ending before the earliest locked (160) |
| acquisition timeout | 320 after the pump enable | lost set and busy cleared if locked has not asserted, and with relock set the calibration again |

The target is 8N on the gain counts. The target passes the guard when it lies within (2 % + d) of both counts. Otherwise the band is stepped once towards the target, and if the new band fails the guard too, the band with the larger margin (in counts, from the target to the nearer end) is kept. cal_fail is set when a step would leave band 0 or band 7, when no edge is counted or count_high does not exceed count_low, when the kept band does not contain the target, or when 12 + icp = round(K N / (count_high - count_low)) falls outside 12 to 27. The tap starts from the target's place in the window, u = round(128 (8N - count_low) / (count_high - count_low)). Because the ring's frequency bows above the straight line between the two counts, u is bent back to u - b u (128 - u) / 128 with b = TAP_BOW / 64, and the tap is round(31 / 128 of that). A tap from the straight line lay up to 2 taps (about 50 mV) high at mid-window, and b = 11/64 is the middle of the bow measured on the model bench's VCO tables at tt, slow and fast (0.11 to 0.27). After a failed calibration the nearest band is kept, the code and tap are clamped, and the loop is started anyway.

The divider is released on a rising reference edge, so its first fb edge comes N VCO cycles later, within one VCO period and the divider delay of the next rising edge. The pfd is released on the falling edge between them. It therefore never sees the reference edge of the divider release, and its first pair of edges is that next reference edge and the first fb edge. A release of the pfd on a rising edge would race the reference through the pfd, and a release of the divider on a falling edge would start acquisition half a period (180 degrees) off, which cost 1.6 us of lock time at N = 23 in the model at the slow corner (schematic parameters). On a restart the pfd is held half a cycle before the divider.

The gear is dropped after a fixed dwell of 150 cycles. The drop halves the proportional path, so the phase error left at that moment doubles and then decays with the slow time constant of the normal gear (about 2.2 us at the slow corner). The pump's static phase offset (about +55 ps in the model at every corner, from the net charge of the reset event) moves from a quarter of that value to all of it at the drop, so only about 30 ps of the one-degree tolerance are left above it. The dwell must therefore leave less than about 20 ps of error at the drop. In the model on the slow corner's parameters (model bench, schematic), a dwell of 90 or 120 cycles left some cold starts and N steps at 10.0 to 10.9 us, and from 130 cycles on none took over 8.2 us.

The lock detector counts fb over windows of 32 reference cycles, sampled on the falling reference edge, half a period from a locked fb edge. It drops the first window after the pump is enabled, asserts locked after four windows of exactly 32, and clears it on any other count.

## Supervision

The acquisition is given 320 reference cycles (10 us) from the pump enable to assert locked. This is the specification's lock time from cold start, counted from the pump enable instead of from the release of reset. locked can't assert before 160 cycles (five windows), and on the model it asserts at exactly 160 in every cold start and band step of the logic bench, so half of the time is left for a slow acquisition. An acquisition that is still unlocked at 320 cycles has missed the lock time by the length of its calibration. The sequencer then sets lost and clears busy, and with relock set it runs the calibration again from the band search. A VCO that runs 15 % slow from the pump enable at N = 26, as after a temperature step, parks vctrl at the pump's ceiling and is caught this way.

The reference watchdog runs in the pcnt domain, because no reference-domain flop can act once the reference has stopped. Each rising reference edge toggles a flop, which is synchronized into the pcnt domain by two flops and compared with a third. The watchdog fires after 16 pcnt cycles without a toggle. pcnt reaches 273 MHz at the fast corner's band 7 top, which is 8.6 cycles a reference period, and the synchronizer and compare add 3, so the watchdog keeps more than 4 cycles of margin. It is held in reset with the phase generator (phase_rstb), because pcnt is stopped then and an old count must not carry into the next start.

The watchdog's flag drives a reset synchronizer (present), which holds the lock detector in reset and raises lost at once, with no reference edge. When the reference returns, the flag clears within the 3 pcnt cycles of the synchronizer, and the lock detector leaves reset on the second reference edge after that and drops its first window. The sequencer sees the gap through two more flops and makes lost sticky before the pin could drop. While the loop tracks, relock set starts the calibration again. A gap during a calibration spoils the counts in progress, so the calibration is started again whether relock is set or not. At N = 23 with the reference held low for 5 us (logic bench, bench loop, VCO table at tt, schematic), locked clears and lost sets 250 ns into the gap, while the VCO falls from 736 to 485 MHz.

The reference toggle and phase_rstb cross into the pcnt domain under a bound of one pcnt period in the flow's constraints, and the flag returns under the existing bound from pcnt to the reference.

| parameter | default | meaning |
|---|---|---|
| DRIFT_PCT | 3 | drift reserve d in percent, until the VCO drift is measured |
| PUMP_K | 80 | K of the pump code, which keeps the code within 0 to 15 on the chosen bands; the iref unit current then sets the bandwidth |
| TAP_BOW | 11 | bow b of the tap in 1/64 |
| GEAR_DWELL | 150 | reference cycles in the wide gear |
| LOCK_WINDOW, LOCK_WINDOWS | 32, 4 | window length, and exact windows to assert locked |
| BIAS_WAIT, BAND_SETTLE, PRESET_SETTLE | 16, 3, 10 | waits in reference cycles (the table above adds one cycle to each) |
| LONG_SEARCH_BELOW | 24 | N below which the search counts 32 cycles |
| ACQUIRE_TIME | 320 | reference cycles from the pump enable to locked before the acquisition is given up |
| QUIET_CYCLES | 16 | pcnt cycles without a reference edge before the watchdog fires |

PUMP_K and TAP_BOW have their C++ twins, pump_constant and tap_bow, in src/calibration.hpp, to which the logic bench holds the logic. The logic bench fails on any pump code or tap that differs from those rules, so a change must be made in both places. The model and the loop bench take band, code and tap from the Verilated logic itself.

## Benches and tools

build/bin/logic_calibrate takes a VCO table, N and vdd (TABLE N VDD) and prints band, code, tap and the counts of the Verilated logic, with pcnt at the table's frequency for the band and held tap. It exits with status 3 and need_band = B when the logic holds band B at vlo and the table lacks that point.

The logic bench (`signoff sim signoff/leyphase.toml logic --corner tt`) runs the Icarus reset test and 41 closed-loop cases of the Verilated logic. It prints each failure as it happens and then failures, cases, calibration_fault_flagged and reset_unknown_outputs. Its input is the parameter file that the model bench measured at tt on the schematic, committed with the command that made it. Every case but the delay sweep and the reference gaps runs on the loop model. The model feeds one ref and one fb to both the pfd and the logic and never stops its reference, so the sweep of the fb-to-ref delay at the logic and the gaps run on the bench's own phase-domain loop, with the same VCO points.

The reset test starts with rstb high and drops it 2 ns later. A reset held low from time 0 gives the asynchronous resets no falling edge in simulation, which leaves the pcnt and fb counters unknown and the band at xxx from the band search on. The test holds reset for four cycles, releases it and runs a calibration and an acquisition at N = 16, with fb at the reference rate and pcnt at 50 + 4 band + tap MHz. It counts the unknown bits of every pin and register in reset, after the release, in the band search, in the gain counts, after the calibration, in acquisition and after lock, and it fails if the pump was never enabled.

| case | count | passes when |
|---|---|---|
| cold start at every N | 16 | band as the rules give it, pump code and tap as the rules give them from the logic's counts, counts within 2 of the ideal, locked asserted and held, phase error within one degree for the last 32 cycles |
| VCO 35 % slow at N = 31 | 1 | cal_fail set, band 7 kept, busy and locked clear |
| band step kept, band step taken back | 2 | band as the rules give it, lock, no cal_fail |
| ref and fb jitter of 30 ps rms, fb -3 to +3 ns from ref at the logic | 7 | locked asserts and never drops, lost stays clear |
| N written across a band edge (20 to 27, 27 to 20) | 2 | new band, lock, phase within one degree within 10 us of the write |
| VCO slowed or sped by 5 % over 40 us after lock at N = 28 | 2 | locked with the phase held, or lost set |
| N = 15 and N = 32 written while locked | 2 | refused set, N and lock kept, refused cleared by a good write |
| band 4 and code 9 from the override registers, taken by a write of N = 24 | 1 | band and code in use as written, tap from that band's counts, lock |
| enable cleared while locked, then set again | 1 | every pin off and locked and busy clear, then lock again |
| VCO 15 % slower at once while locked at N = 26, with relock clear and set | 2 | lost set, never locked with the phase adrift, and with relock a new calibration and lock |
| VCO 15 % slow from the pump enable at N = 26, with relock clear and set | 2 | lost set 320 cycles after the pump enable, busy and cal_fail clear, and locked clear, or with relock a faster band and lock |
| reference held low for 5 us while locked at N = 23, with relock clear and set | 2 | locked cleared and lost set within 0.5 us and held through the gap, never locked with the phase adrift, and with relock lock again |
| reference held low for 1 us in the band search at N = 20 | 1 | calibration run again after the gap, band as the rules give it, lost set, lock |

On the model with these parameters (logic bench, tt, schematic), the pump is enabled 6.07 us after the release of reset below N = 24 and 5.70 us from N = 24, the phase error comes within one degree 5.76 to 7.67 us after the release, and locked asserts 5.0 us after the pump enable (10.70 to 11.07 us). A write of N = 27 over N = 20 settles in 6.02 us and N = 20 over N = 27 in 6.83 us. The two band-step cases take 9.63 and 15.51 us, because a step repeats both gain counts and their edited bands are far from linear, and they are not held to 10 us.
