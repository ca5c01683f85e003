# Design failures

Each entry gives what failed, its cause and its fix. Figures are from schematic simulations at the corner named.

## Loop and benches

- **Transistor loop over its CPU budget.** The open-loop trim run of the whole transistor deck took 408 CPU seconds for 250 ns at N = 31, tt (5660 equations, 4.8 Newton iterations a time point at 20 ps steps), and ten transistor cycles took 0.78 to 1.16 CPU seconds a nanosecond in a clean-clone CI run with eight cores busy. The loop bench therefore took the fallback route. The whole loop on transistors (`make loop-transistor` on commit b8c6873, 1.75 us from the preset with the reference 1 ns early) later took 0.34 and 0.47 CPU seconds a nanosecond at N = 16 and 31, tt, with the machine shared by other runs, which is 9.9 and 13.7 CPU minutes, so both N of the typical corner fit in the 30 minutes a corner beyond which the specification allows the two-run route. The same runs took 22 CPU minutes for both N at slow and 43 at fast (0.27 to 0.84 CPU seconds a nanosecond), so the route holds at fast only. The loop bench now runs the whole loop on transistors at tt and slow and takes the two-run route at fast, fixed by corner.
- **Loop bench over its CPU budget on the fallback route.** The whole bench took 19.9 to 34.0 CPU minutes a run in the clean-clone CI run (eight cores busy), against 15 minutes. The eight band counts and the band sweep ran on the whole VCO, divider and phase generator, and the settling run lasted 1.6 us after enable although every run settled within 0.32 us of it. The counts now run on a deck of bias and VCO alone with 35 fF on clk for the divider and phasegen inputs (27 fF of charge a rising edge at 1 GHz, tt, plus the 8 fF wire), which moved the counted frequencies by less than 0.02 %. The settling run stops 0.45 us and 33 reference cycles after enable, and the trim run lasts 60 ns. A 100 ps step bound in the behavioural run saved 40 % of its CPU but moved the phase errors by up to 3 % of the initial error, so the 39 ps bound was kept.
- **Settle time read from the start of the run.** The bench printed the lock time of the settling run from t = 0 as the settle time after enable, so the tables gave 0.38 to 0.47 us where the loop settled 0.22 to 0.32 us after the pump was enabled. It now subtracts the enable time.
- **Settling run stopped before fast N = 16 settled.** With the redesigned VCO and K = 80 the two-run route's settling run at fast, N = 16 (band 0, code 0) overshot to -110 ps and came back inside 87 ps only about 1.1 us after enable, so a stop 0.45 us and 33 cycles after enable judged it unlocked in a clean-clone CI run. The settling run now stops 1.2 us and 33 cycles after enable.
- **Transistor check too weak.** The ten transistor cycles passed when the first error was positive and the last one smaller, so a V-to-I converter with a pole inside the loop bandwidth, which the behavioural run never sees, or a divider that counts 17 at N = 16 still gave locked = 1. The ten transistor errors must now follow the settling run's first ten after enable within 20 % of the initial error, and every interval between feedback edges must hold exactly N clock edges.
- **Spur taken from the behavioural clock.** spur_loop came from the settling run, whose behavioural VCO puts no v2i load on vctrl, and gave -62.2 and -56.9 dBc at N = 16 and 31, tt. At tt the bench now adds a transistor run started in lock from the settled vctrl and vint with no phase error, and takes the spur and power over its last eight reference cycles. It gives -54.8 and -49.2 dBc, 7 to 8 dB worse (loop bench at tt, schematic).
- **N passed as 31.0.** `signoff sim --at n=31` passes SIGNOFF_N = 31.0, which the bench's shell arithmetic rejected after the counts. The bench now takes N as a whole number and fails on anything else.
- **Calibration counts read low at the bottom of the window.** Band 0 at vlo gave 340 MHz over the first 14 ns against 372 MHz settled, because the ring's first edge after the start-up kick comes only at 11 ns there. The gain sweeps now run 30 ns and measure from 18 ns, while the band search at vhi, where the ring starts at once, keeps 16 ns runs.
- **Bypass gave a wrong VCO.** With `.options bypass=1` the sweep deck found a wrong operating point at vctrl = 1.0575 V (pstarve 0.84 V against 0.90 V), and the ring ran at 221 MHz instead of 537 MHz, so the calibration table did not rise with vctrl. Bypass is no longer used, and the loop bench fails when a swept band does not rise monotonically.
- **Behavioural divider ignored its reset.** The settling run's divider was a d_fdiv with 1 ps delays and no reset, so its first feedback edge came on the first VCO edge of the run, and each edge came about 27 ps after its VCO edge against 134 to 226 ps on transistors. It is now a down counter preset to N while rstb is low, so fb is high in reset, falls on the first VCO edge after release and rises on the N-th, as on transistors. Its delay is the deck's fit_div_delay, measured by the divider delay deck at the loop frequency and corner. In a scratch deck at tt with both dividers on one fin and a second reset in mid-count, the model's first edge after each release came 4.9 ps (N = 31, 992 MHz) and 11.6 ps (N = 16, 512 MHz) after the transistor divider's.
- **VCO bench CPU with its real load.** With the transistor divider (N = 31) and phase generator (100 fF a phase) on clk in place of 40 fF, one sweep point took about 13 CPU seconds, and ten points a band about 17 minutes a corner. Six points a band, runs of 20 cycles measured over 7 and each band started from 1.15 times the band below gave 8.4 minutes at tt, 7.8 at slow, 8.4 at ss, -40 C and 11.6 at fast. Two causes remained. Every operating point of the loaded deck took about 800 to 2500 Newton iterations of gmin stepping (1 to 3 CPU seconds), and every run was about twice as long as the count needs. The operating points are now seeded by .nodeset from one point solved mid-window, which brings each one to the same solution in under 200 iterations. Each run counts 6 periods from the third rise at 55 steps a cycle of a frequency extrapolated along the band, and KLU takes about a fifth off the time a step. Holding the divider in reset was tried and dropped, because it left the frequency within 0.01 % but took 14 % off the supply power at 928 MHz. The bench now takes 3.65 CPU minutes at tt, 3.78 at slow, 3.90 at ss, -40 C and 8.30 at fast (the previous bench took 14.9 there in the same conditions, with other runs sharing the cores), and its figures moved by at most 0.2 % in frequency and gain and 0.75 points in slope deviation (benches/vco.sh at each corner against the previous bench on the same circuits). At fast every seeded operating point still falls back to gmin stepping, which is most of the remaining time there. Not fixed yet. The next step is a seed solved in the kicked state, with the .ic applied.
- **Kick sets the charge of the floating bank units.** A kick from n1 at mid-rail, which starts band 0 at once instead of after 12 ns, moved the upper bands by up to -1.9 % at tt (band 7 at 0.25 vdd). A unit that is switched out floats on its bottom plate, so the charge that the operating point leaves on it holds for the whole run and sets how far the plate swings below vss. Band 0 has no floating unit and now starts from mid-rail, while bands 1 to 7 keep the kick from n1 = 0. In silicon that charge is set by the switch leakage, so the upper bands of this bench depend on the start-up state by up to about 2 %. Not fixed.
- **Kick on a missing node.** The start-up `.ic` named the ring's own node (xvco.xring.n1), which does not exist because ngspice names a port net after the parent's net (xvco.n1). ngspice only warned, so the bench now fails on that warning.
- **Calibration kept a band it had not counted.** The gain search stepped a band after its third count as well, so a target lying between the guards of two bands left band 4 printed with the counts, tap and pump code of band 5. The known-answer tests of the calibration (tests/test_calibrate.cpp) found it. The third count now ends the search, and the band counted last is kept with cal_fail set.
- **Scratch runs disagreed with signoff by 2 to 4 %.** signoff runs ngspice in HSPICE compatibility mode (`set ngbehavior=hsa`). Scratch runs now take the same .spiceinit.
- **Model VCO table read before the ring settled.** The first VCO deck of the model bench stepped vctrl down the window in one transient, 15 ns a level. At tt the second half of each level ran 2.5 to 3 % slower than the first half, because the V-to-I converter and the starve lines settle in about 8 to 21 ns. Each point is now a transient of its own from the operating point, measured over its last 6 cycles, which matches the vco bench's band ends (354.6 and 1375.6 MHz against 354.3 and 1375.8 MHz) in 0.9 CPU minutes.
- **Model bandwidth over 2 MHz at slow once the V-to-I lag is in.** The model bench on the schematic gives 2.04 MHz at slow (N = 29, band 7), against 1.77 MHz without the lag. An ac run of the VCO deck shows the starve lines 11.5 to 21.3 ns behind vctrl at slow (8.2 to 15.2 ns at tt, 5.7 to 10.7 ns at fast), and that lag adds phase near the loop's crossover. With the pump constant K at 50 in place of 52 the same parameter files give 1.21 to 1.94 MHz at all three corners and at most 0.92 dB of peaking. Fixed by K = 49, now one constant of the logic (PUMP_K) and of src/calibration.hpp, which the model and the loop bench's calibration share. The model bench on the same circuits then gives 1.27 to 1.59 MHz at tt, 1.47 to 1.84 MHz at slow and 1.21 to 1.68 MHz at fast, with at most 0.92 dB of peaking (fast, N = 25, band 2).
- **Model lock time over 10 us at slow.** The model's cold starts around the Verilated logic took 9.82 to 10.85 us at slow (worst N = 23) and 10.29 us for the worst N step, against 8.01 to 9.32 us at tt and 7.63 to 8.23 us at fast. The runs used the model bench's parameters at each corner, with the logic of the main line merged into a scratch copy of this version. At slow, N = 23, the calibration ends 6.14 us after reset release, and the divider, released half a reference period after the pump, gives its first fb edge about 15 ns from the reference edge, because its latency is N VCO cycles. The wide gear brings that to -178 ps by the gear drop at 8.95 us, and the slow mode then needs 1.9 us more to stay within 87 ps. Fixed in the logic by three changes. The divider is now released on a rising reference edge, one cycle after the pump enable, and the pfd by a falling-edge flop half a cycle later, so the first fb edge lands within a VCO period and the divider delay of a reference edge. The preset tap now allows for the bow of the ring's curve, which had put it up to 2 taps high at mid-window and left a slow mode of 0.9 ns at N = 23. The gear dwell went from 90 to 150 cycles, because the drop doubles the error that is left and the pump's static offset of about +55 ps leaves only 30 ps of the tolerance. On the same parameter files the worst cold start became 8.13 us at slow (N = 20), 7.85 us at tt and 7.20 us at fast, and with K = 49 (below) the model bench gives 8.23, 7.88 and 7.23 us.
- **Pump code below its range at fast on the redesigned VCO.** With K = 49 the model bench at fast failed calibration at 9 of the 16 N, because the wider bands of the new ring asked for 12 + icp below 12 on band 0, and no K from 46 to 54 cleared it. K is now 80, which keeps icp between 0 and 13 on the chosen bands at tt, slow and fast. The iref resistor went from 8 to 13 loop-filter segments (about 71.5 kOhm, 0.499 uA a unit in the pump bench at tt) so that K times the unit current, and with it the bandwidth, stays where K = 49 had it. The model bench (commit 8c67826, schematic) then gives 1.20 to 1.57 MHz at tt, 1.27 to 1.57 MHz at slow and 1.20 to 1.53 MHz at fast with no calibration failure and at most 0.90 dB of peaking (fast, N = 25, band 0). A band that the calibration does not choose but a retune can keep reaches 2.01 MHz at slow (N = 24, band 6, near the bottom of the window), so a lower K times unit would trade that against the peaking at fast.
- **Pump code out of range at ss with low passives.** At ss, 1.71 V, 125 C with res and cap low, calibration failed at 14 of the 16 N in the model bench, each time at code 15, and at -40 C at 3 of them. There the bands are narrower for their frequency (band 3 spans 629 to 907 MHz, against 493 to 853 MHz at ss, 1.71 V, -40 C, high), because the lower v2i resistor runs the ring at a higher current, where its frequency follows the current less (slope deviation 26 to 27 % on every band). 80 N / (count_hi - count_lo) then reaches 28 to 31 on the chosen bands, above the 27 that 12 + icp can give. The clamped code still gives 1.017 MHz and 0.97 dB in the same run and every cold start locks, but the Verilated logic raises cal_fail at 12 of the 16 N. At ff, 1.89 V, -40 C, high, N = 16 on band 0 asks for a code below 0. Not fixed. It needs a wider pump DAC or a pump constant that follows the band, which is a change of the logic and of the calibration, not of a circuit.
- **Transistor loop from the hold state.** The loop bench started from the trimmed preset with the pfd and the divider released together, while the logic holds the filter on the preset tap, enables the pump in the wide gear, releases the divider on the next rising reference edge and the pfd on the falling edge after it. LOOP_START=hold (make loop-hold) now follows that sequence, with every logic output 0.5 ns after its clock edge. In the run of commit 5e3a115 (transistors, extracted phasegen, a machine loaded with other simulations) and its 0.4 us start runs, no pfd pulse came before the first compared reference edge at tt, slow or fast, the first pulse had the sign of the first phase error, and the clock counts were exact, so the release sequence has no race. The first errors ran from -852 to +564 ps, because the preset tap leaves the VCO -4945 to +5262 ppm off target and dropping hold moves vint by -1.5 to +1.4 mV. From there tt, N = 31 came within 87 ps 1.66 us after the pump enable but held only 28 of the last 32 cycles when the 2.5 us run ended (locked 0), with agreement 18.7 % (73.6 CPU minutes under load), and the start runs at tt and slow, N = 16 gave 48 and 265 % against the model. Every transistor run sat on the down side of the model: the model adds the reset-event charge measured in the normal gear, while a scratch pump deck in the wide gear gave -2.13 fC at tt and -1.91 fC at slow (code 7, mid-window). Not fixed. CI keeps the preset start, and the hold start waits for a gear-dependent event charge in the model and a run long enough for the wide gear. With the model taking the pump's charge per compare in each gear and the 15-segment unit current, the same run (make loop-hold at tt, N = 31, commit 2d9a731) locked 1.59 us after the pump enable and agreed with the model within 8.17 %, with spur -52.0 dBc and power 8.40 mW, so the hold start is no longer open. CI still keeps the preset start, because that run took 40.1 CPU minutes.
- **Fast, N = 16 settles after the end of the run.** In the clean-clone CI on ec62e5f, with the rebuilt pump, the bank bleed and the phase generator with its own next-state gates, the fast corner's settling run at N = 16 (band 0, code 1, two-run route) overshot to -95.5 ps, came back inside 87 ps 1.6 us after the pump enable, and ended at 2.35 us with about 24 of the 32 held cycles that locked needs, so the lock row failed there. Its ten transistor cycles followed it within 4.07 %, and the model agreed within 11.9 %. A loop bench run at fast on the rebuilt pump alone had come inside at 1.0 us with an overshoot to -111 ps. The loop bench at fast, N = 16 on commit 8e23cdc shows the tail: the settling run's error holds between -90 and -96 ps from 0.94 to 1.47 us after its start, then comes inside within 0.3 us. The whole loop on transistors at the same corner and N (loop bench with LOOP_ROUTE=transistor on commit 1e8d352) settled 0.22 us after the pump enable with no such hold, so the hold belongs to the behavioural settling run and not to the circuit; its cause in the behavioural VCO fit has not been traced. Fix: the settling run now stops 2.4 us and 33 cycles after enable, and at fast, N = 16 it locked 1.35 us after enable; its CPU rose from about 3.5 to 6.1 CPU minutes.
- **CI over 200 CPU minutes.** The clean-clone CI on ec62e5f took more than 200 CPU minutes on an Intel Xeon at 2.0 GHz (phases about 115, vco 53.1, flow 51.7, loop 34.5 to 44.6 a run), and on this machine (AMD EPYC) the whole transistor loop took 46.9, 42.2 and 61.3 CPU minutes a corner at tt, slow and fast (both N, loop bench with LOOP_ROUTE=transistor on commit 1e8d352). Cause: at tt, N = 16 a 0.3 us cut of the whole deck took 214 CPU s, and 102 CPU s with the behavioural phase generator in place of the extracted one, so the phase generator costs half of every whole run; the step bound of a fiftieth of the VCO period also binds (52004 points in 1.757 us, 33.8 ps on average against a 39 ps bound). Attempt 1: the KLU solver in the phases deck and in the block and model decks gave the same spacing, duty and model figures to the sixth digit, at 35 % less CPU for a phases run (15 to 17 s against 22 to 30 s at tt) and 10 % less for the model bench. Attempt 2: the divider counts over 10 N input cycles in place of 20 N (note under Divider and PFD). Attempt 3: slow takes the two-run route as fast does, which the measurement above allows: 11.3 and 14.4 CPU minutes at N = 16 and 31 against 17.2 and 25.0 on the whole route, both locked, agreement 6.6 and 5.5 %. Tried and not kept: a phases step of a 62nd of the VCO period in place of a 124th saved 35 % but moved the spacing of one tt sample at 512 MHz from 3.74 to 5.07 ps, and a whole-loop step bound of a 35th of the VCO period saved 33 % but moved the phase error by about 200 ps over eight reference cycles against a 50th, because the ring's simulated frequency follows the step. With all three, the clean-clone CI on 6348ee5 took 241.4 CPU minutes in 44.3 minutes of wall time (loop 116.5, phases 41.0, flow 27.3, vco 21.3, divider 13.1, model 12.1), so the item stays open. The next cuts would have to come from the cost of the extracted phase generator in the whole loop and from the flow's detailed routing.
- **Session and CI ran different ngspice builds.** The machine's `ngspice` runs a faster build when FARM_NGSPICE=1 is set, as it is in development sessions, and the stock build otherwise, which is what CI runs. The same decks took 2.7 to 4.5 times the CPU in the stock build (vco bench at tt and fast, divider deck at tt). On commit aa036be the whole transistor loop took 10.2, 6.5 and 9.5 CPU minutes a corner at tt, slow and fast in the faster build (both N, with other runs on the machine), against 46.9, 42.2 and 61.3 in the stock build on commit 1e8d352. A whole run at every corner looked possible until that was found. The route stays fixed from the stock build's figures, and every CPU figure of the project now names its build.
- **Every vector saved.** The loop decks saved every node of the netlist, about 3000 vectors, and held up to 2.3 GB a run. They now save only what they write. A 600 ns cut of the whole deck at tt, N = 16 took 12 % less CPU with six copies running at once, and 7 % less alone.
- **Gear drop kicked the pump's bias lines.** At tt, N = 16 the whole transistor run that starts in the wide gear moved from about 0 to -134 ps after the drop and came back inside 87 ps some 40 cycles later. This was first read as two static offsets, -40 to -70 ps in the normal gear and a quarter of it in the wide gear, but the settled zero-charge point is the same in both gears. The cause is the gear edge itself. The pump's gear groups (36 units and the 3/6/12/24 bits) and the dump follower's gear tails and folding sources (90 + 90 + 135 + 135 units) stopped conducting, and their gate charge on pbias_cp and nbias_cp changed. Those lines are held only by the iref diodes and 1 pF each, so they jumped by +37 and -40 mV at tt (code 8) and +45 and -49 mV at slow (code 11), and crept back with a time constant of about 1 us. The charge of a compare with ref and fb aligned stayed 0.25 to 0.8 fC above its settled value for microseconds (scratch deck of bias, iref, pfd and pump at 0.475 vdd, schematic). With the logic's drop from lock the loop bench gave -170.9 and -192.1 ps at slow, N = 16 and 31, outside 87 ps for 1.47 and 1.56 us (divider on transistors, 150 cycles of wide gear, commit 0fc7970), and -172.1 and -199.5 ps with the settling run's divider and 16 cycles. The model bench now measures each compare's charge across the drop through the real pfd and pump, and the model adds it in its cold starts and N steps, so its lock and retune times hold the drop. On the pump of 0fc7970 that excess peaked near 1.24 fC at code 15 and died away over about 1 us (model bench run by hand, outside sign-off). Two attempts were made, and both are kept.
  - Attempt 1, in the pump. A group that is not selected is parked into the dump node through a switch of its own, so every unit source conducts while the bias runs, and the follower runs at its gear current in both gears. The lines now move under 0.1 mV at the edge, and the charge of the first compare after it is within 0.01 fC of settled at tt, slow and fast (same deck). The loop bench gave -62.4 and -54.8 ps at slow, N = 16 and 31 (divider on transistors, 150 cycles), and 29.2, 48.6, 60.5, 41.6, 87.7 and 24.0 ps at tt, slow and fast, N = 16 and 31 with the settling run's divider. pump_match is unchanged and pump_charge moved by at most 0.03 fC (pump bench at tt, slow and fast, and at ss, 1.71 V, -40 C and ff, 1.71 V, 125 C). The pump's idle power rose from 0.11 to 0.45 mW at tt, because the parked groups and the follower's full current now run in the normal gear, and powerdown_current at slow went from 1.70 to 1.73 uA. The typical run's 100 ps reference step in lock (row agreement_small_step) moved from 5.25 to 16.92 % against the model, and that change is not traced. At fast, N = 16 (band 0, code 0) the error still rose from +8 to +87.7 ps after the drop, 0.7 ps outside.
  - Attempt 2, in the loop filter. A scratch deck of the filter alone, with vctrl held by a source, showed the gear switch leaving -22 to +17 fC net on C1 and C2 at the edge (fast at 0.6 V, slow at 1.2 V), a step of the integrator whose sign follows vctrl. Dummy switches of the switch's own size on vint, driven from the other phase, leave within 0.5 fC over 0.45 to 1.2 V at tt, slow and fast, with -4 to +7 fC still moved from vint to the vctrl side and back. Half-size dummies on both sides left 4 to 13 fC on the vctrl side and moved fast, N = 16 to -77 ps. With the dummies the loop bench gives 28.5, 37.1, 63.1, 52.4, 57.6 and 23.6 ps at tt, slow and fast, N = 16 and 31 (settling run's divider). The error now dips for about ten cycles after the drop and settles at the normal gear's static offset. What is left has not been traced. The gear falls 0.5 ns after the reference edge, near the end of that compare's pump pulses, and in the scratch pump deck that compare delivers -1.6 fC at slow (code 10) and +0.5 to +0.8 fC at fast and tt against a compare in the wide gear, while a drop 10 ns after the edge moves it by under 0.15 fC. At slow that charge has the opposite sign to the dip, so it is not the whole cause.
- **CI still over its CPU figure.** The target is about 85 CPU minutes on the AMD EPYC (200 on the Intel Xeon at 2.0 GHz). Attempts this release, each with its own measurement: the phases deck writes one settled cycle (36 to 48 % less a corner), the vco sweeps stop at their last counted edge (2.03 against 2.66 CPU minutes at tt), the divider's CPU is counted once (the report was about 40 % high), the flow pads its cells and reuses global routing's pin access (9.2 against 23.3 minutes), the jitter estimate runs once, the loop's model runs measure only what a step run reads (0.26 to 0.41 against 0.43 to 0.57 minutes, faster build), loop decks save only what they write, the pfd and pump transfer compares every 10 ns (a third of its CPU), and the power-down bench bounds its step at 100 ps. The clean-clone CI on fe7789a took 238.6 CPU minutes (stock build, 53.2 minutes of wall time, with other runs on the machine), on e70c3f5 221.5 and on c477b96 203.9, against 225.9 to 241.4 before, because the typical loop runs grew with the wide-gear and small-step comparisons (31.3 and 32.1 minutes against 20.7 and 27.7), the model bench gained the pfd and pump transfer, and the power-down and start-up benches are new. The two-run route's settling run (5.1 to 6.8 minutes) and ten transistor cycles (4.0 to 7.3) are what is left to cut, and each run of the whole deck spends about 9 s of the faster build expanding its subcircuits. At slow, N = 16 (faster build, scratch copies of the clean-clone decks) the settling run costs more than the ten cycles because it simulates 3.59 us against 0.41 us: 128674 time points (10065 rejected) against 12712, at 2.5 against 4.9 Newton iterations and about an eighth of the load time a point. Its 39 ps bound alone asks for 92000 points, and the behavioural clock's edges add the rest as breakpoints. Its length is set by fast, N = 16, which settles 1.6 to 1.85 us after the enable, while slow settles within 0.35 us.
- **CI over its CPU figure on two cores.** The clean-clone CI on ca7ad72 under `taskset -c 0,1` took 182.8 CPU minutes and 93.4 minutes of wall time (AMD EPYC, stock build), so it lands on a 2-core machine within 100 minutes but stays over the 85 CPU minutes that match 200 on the Intel Xeon. Attempts this release: tt takes the two-run route, which the typical whole runs' 56.4 CPU minutes on c477b96 allow (loop runs at tt 13.1 and 22.3 against 28.8 and 27.6); the settling run streams its results and ends at the first fixed check that finds lock, with the verdict and record of the full run (1.4 to 2.8 of 3.6 us simulated; at tt, N = 31 the full run took 324 CPU s and the ended one 147 to 153 under the same load); the model's step runs measure the pump in the gear of the comparison only and leave out the bias deck (0.45 to 0.55 minutes less a run); the pump bench skips the direct Newton attempt that every point failed, and the start-up bench ends its runs after their last counted edge. The loop fell from 108.3 to 78.6 CPU minutes. What is left: the ten transistor cycles (3.5 to 7.1 minutes) and the runs in lock at tt (3.8 and 9.6) are whole-deck runs at a fiftieth of the VCO period, half of whose cost is the extracted phase generator; the phases bench is 122 runs set by the rows' samples; the vco sweeps at fast fall back to gmin stepping at every operating point. The cuts tried there moved the figures and were not kept (notes under VCO and Phases and clock buffer).
- **Spur run kicked at its enable.** With the typical corner on the two-run route, the transistor run in lock that gives the spur and the power is made at tt again. Its reference started one cycle before the first feedback edge, so the pfd's up output stayed high until that edge, through the pump enable, and kicked vctrl. The first run of the route at tt gave errors of -1.3 ns and a spur of -31 dBc, against the -35 dBc of the row. The reference now starts on the first feedback edge, and the run holds the static offset of the normal gear (-39.9 and -42.2 ps at N = 16 and 31, loop bench at tt on commit 3adae61).

## VCO

- **v2i input range.** A PMOS-input OTA had no headroom at vctrl = 0.70 vdd (Vsg of 0.58 to 0.66 V plus the tail). It was replaced by a complementary input (lvt NMOS pair for the upper window, lvt PMOS pair for the lower) summing into one node at 0.75 to 0.95 V.
- **v2i output mirror.** Regular pfet_01v8 at L = 1 um left no room at the top of the window. The forced device, its diode and the copy are now pfet_01v8_lvt, W = 32 um, L = 1 um.
- **v2i mirror load at slow.** A W = 1 um load put the input device into triode at 0.43 V. It is now W = 4 um.
- **v2i floor lost.** ib_v2i was not connected inside the cell. It now feeds an NMOS diode and a 1:2 PMOS mirror into the starve diode.
- **Ring frequency barely followed the current.** Very wide starve devices at the rails acted as charge reservoirs (f about I^0.3). Moderate starve widths, four times lower currents and a minimum-length PMOS switch fixed it.
- **One-node bank saturates.** Above about 0.5 pF the loaded node stops swinging fully, so the first unit moved the frequency by 45 % and the next two by 15 %. A fixed preload and 280 fF units gave the binding rows, but the bands stayed uneven (see the band plan below).
- **Bias current in compatibility mode.** Tuned in plain ngspice to 10 uA, the core gave 9.3 uA under signoff. The degeneration resistor was shortened from 56 to 52 um.
- **Band plan too uneven for the pump code.** At tt the bands spanned 51 to 64 % of their centre and Kvco reached 759 MHz/V on band 7, so at N = 31 the calibration asked for 12 + icp = 10.5, below the DAC's range, and failed. A sweep of capacitance on n1 showed why: once the loaded stage is the slowest, n1 stops swinging fully and the frequency falls only as about C^-0.25, so binary units can't give even steps. The three band bits are now decoded inside capbank into seven geometric units (130 fF to 3.3 pF), the stage that drives n1 carries three times the current, and the v2i floor was raised from 9 to 30 uA with R from 16 to 20 kOhm. The band tops now step by 1.13 to 1.18 at every corner and the pump code lies in 0 to 15 for every N.
- **Bank switches too narrow.** Switches sized at 0.6 kOhm um let an on unit's bottom plate swing by 0.34 V, so the units acted at two thirds of their value and band 6 ran above band 7. They are now sized for 45 ps with their unit (7 to 77 um).
- **Current-path noise 17 dB over its budget.** A .noise run of bias and v2i with the ring's starve devices held at their mean drain voltages (tt, band 6, vctrl = 0.828 V, 992 MHz) gave 27 pA/rtHz at 1 MHz in a stage-1 NMOS starve device. Through the measured df/dI of 1.03e13 Hz/A that is -74 dBc/Hz at 1 MHz (schematic), against about -91 dBc/Hz for ring, v2i and bias together. The nstarve diode (W = 3, L = 0.5, mirrored 4x and 12x) gave 30 % of it, and the 30 uA floor with the bias core behind it 58 %. The resistor is now 5 kOhm, so the forcing device and its copy carry four times the signal current for the same noise. The ring PMOS hang on the forcing device's own gate line, the NMOS diode is W = 96, L = 12 and feeds the ring 1:1, and the floor is sunk at the resistor head from a gate filtered near 50 kHz. The same run at the new lock point (tt, band 3, vctrl = 1.11 V) gives -98.5 dBc/Hz at 1 MHz from v2i, bias and the starve lines. The probe's own noise adds 82 % of the total on top, -91.0 dBc/Hz in all, and is left to the ring's own budget.
- **Current path over the jitter limit in the loop.** The jitter estimate (benches/jitter.sh, tt, schematic, 992 MHz) gave 66.1 ps rms over 10 kHz to 16 MHz from v2i and bias with the first current path (band 6), and 66.7 ps in all against the 15 ps limit, while the ring's own devices gave 8.9 ps. nstarve alone carried 162, 71 and 37 nV/rtHz at 0.1, 1 and 10 MHz. With the rebuilt current path above (band 3) the same bench gives 3.0 ps from v2i and bias and 7.9 ps in all.
- **Bank bottom plates missing.** The MIM model has no bottom-plate parasitic, and the bank carried 1 fF a plate. The met3 plates hold about 72 fF to substrate (12.4 aF/um2 and 41 aF/um), and about 65 fF of it stays on n1 in band 7 with every switch open, which took band 7 at ss below the 1032 MHz that the search needs at N = 31. Each plate now carries its estimate as a capacitor, and the stronger ring of the new current path sets the band tops (1238 MHz at ss, 125 C, and 1372 MHz at ss, -40 C, 1.71 V).
- **Ring slower cold at ss and low supply.** With regular PMOS in all three stages, band 7 at ss, 1.71 V and 0.46 vdd ran at 870 MHz cold and 1044 MHz hot. lvt PMOS (L = 0.35 um) in all stages reversed the drift to -10 %, and in stage 1 alone it leaves +4 % at mid-window and -1.4 % at the top, with the top band faster at both ends.
- **Amplifier headroom at the window top.** Long loads (L = 8 um) on the v2i pairs left the NMOS pair in triode at ss, 125 C and vctrl = 0.70 vdd, so the resistor head stopped 37 mV short and the pole from vctrl to the starve lines fell to 12 MHz. W = 8, L = 4 um loads keep the head within 1 mV and the pole at 33 MHz or more at every corner.
- **Slope deviation of the lightly starved ring.** With the new current path the frequency followed the control current ever less toward the top of each band, and the local slope deviated by up to 33 % from the two-point slope. A square-law NMOS (W = 4, L = 3 um) from the resistor head, gated by vctrl, adds current toward the top and leaves 12.6 to 14.0 % at tt, 15.6 to 19.1 % at slow 12.0 to 15.2 % at fast and 4.3 to 7.3 % at ss, -40 C. This is still above the 8 % that the loop-gain budget allows, and not fixed.
- **Drift and band spread from the floor current.** The first floor of the new current path was a copy of the beta-multiplier current and rose by about 55 % from -40 to 125 C. Read at the same band and vctrl, the VCO at ss, 1.71 V ran 27 % faster hot at the bottom of the window and 6 % slower at the top, so each band narrowed when hot. N / (count_hi - count_lo) then ran from 0.147 (fast, N = 16) to 0.392 (slow, N = 31), a ratio of 2.7 against the 2.25 that 12 + icp = 12 to 27 can hold. The floor is now a tenth of vdd forced across a res_high_po by a small amplifier and copied 10:1, so it tracks the window and the resistor as the signal current does. The bias current only feeds that amplifier's tail. The two largest bank units were enlarged to keep band 0 below 512 MHz at the fast corner with the larger floor there.
- **Drift of the ring itself.** With the floor fixed, the VCO read at the same band and vctrl runs slower hot at every corner, by up to 16 % at tt and 18 % at ff, 1.89 V, band 7, vctrl = 0.70 vdd (schematic, bands 0, 3 and 7 at 0.25, 0.475 and 0.70 vdd, -40 against 125 C, every process at 1.71, 1.8 and 1.89 V). The band search must therefore keep a reserve of d = 0.22 (0.17 at ss, 0.20 at tt). Band 7 still reaches (1.04 + d) x 992 = 1250 MHz at ss, -40 C (1372 MHz), but only 1238 MHz at ss, 125 C, and the least ratio of a band top to the next band bottom (35.0 % at ss, -40 C, 37.8 % at slow, 44.1 % at tt, 56.9 % at fast) is short of the (1.04 + d)(1.02 + d) - 1 = 56 % that the rule asks. With regular PMOS in stage 1 the ss corner drifted the other way by up to 31 %, so no single choice of that stage cancels it at every process. Not fixed.
- **Attempt records that sign-off could not read.** The row band_drift_guard named its three attempts in out_of_reach by the titles of their notes here, and `signoff run` read each entry as a file, so the clean-clone CI on 6348ee5 gave an error on the row (the verdict stayed OPEN only because the row is pending). The three records are now short files of their own that the row names, and the release run on f758895 notes the row as unmet and recorded as out of reach.
- **Band tops followed the ring's start-up state.** A switched-out bank unit floated on its bottom plate, so its charge was whatever the ring's first cycles left there. In a scratch copy of the vco bench's sweep deck at tt, a kick of n1 from mid-rail against one from 0 V moved the tops of bands 1 to 7 by -0.15 to -2.08 %, and a step from band 0 to band 7 settled 2.5 % low, with the plate held near -0.5 V by its switch conducting backwards. Each unit now has an NMOS across it, from n1 to its bottom plate, turned on by the complement of the unit's decode line while the unit is out. A bleed to vss would need about 4 kOhm to settle unit 1 in 20 ns, close to the reactance of the bottom plate, and would hold the plate at 0 V. Three sizes were tried in a scratch step from band 0 to band 7 at tt: a 3 um PMOS gated by the decode line settled in about 42 ns and cost 0.9 % of the band 7 top, a 3 um NMOS settled in 20 ns and cost 1.3 %, and the 1.5 um NMOS that was kept settles in about 10 ns (20 ns at slow, against 125 ns before the count starts) and costs 0.9 %. The kick now moves every point by -0.07 to +0.04 %. The vco bench gives vco_high 1622.0 / 1225.8 / 2168.2 MHz (tt / slow / fast) against 1636.9 / 1237.3 / 2187.9 before, and every vco row holds (signoff sim of the vco bench, schematic).
- **Scratch decks read high without the kit's start-up file.** A copy of a vco deck run outside signoff without its .spiceinit (ngbehavior=hsa, ng_nomodcheck) stopped at fast on a BSIM4 check of a bank switch, and at tt read 0.9 to 1.2 % high on every band, which at first looked like a remaining kick effect. Scratch decks now take the same start-up file through SPICE_USERINIT_DIR.
- **VCO and divider bench CPU.** Each vco sweep run went on 1.5 periods, a fifth of its run-in and 0.5 ns past the ninth rise, which is the last that the count reads. The sweep decks now stop at that rise by ngspice's autostop on a measure of it, with tstop and the step bound as before, and save only the measured vectors. Every figure and table row came out the same at tt, slow, fast, ss 1.71 V -40 C and tt -40 C, and the stock build took 2.03 against 2.66 CPU minutes at tt and 5.95 against 6.29 at fast. At fast every operating point still fails dynamic gmin stepping before true gmin stepping succeeds, which is about half of that bench. A seed from each point's own operating point converged at once but moved band 1 by up to 160 ppm, because the floating bank plates follow the solver's path. The divider deck printed ngspice's session-summed analysis time after each of its two runs, so the CPU report counted the first run twice (about 40 % high). It now prints it once.
- **Ring parking moves the VCO.** The power-down switches that park the ring (s1 to vss, p2 and p3 to vdd) add junction capacitance on the stage rails, and raised the VCO by 0.1 to 1.3 per mille at tt (vco bench before and after). Minimum switches were kept, since a clamp on n3 slowed the ring by 1.3 to 2.3 per mille.
- **Slow floor gate at start-up.** The VCO counted 9.2 to 9.4 % slow when the first band count opened, 0.66 us after bias_en (start-up bench on the old v2i, tt, slow and fast), because the floor gate starts at 0 V from its clamp and settles through about 300 kOhm and 10 pF in about 3 us. A pulse of about 0.5 us after each enable, from an RC-delayed copy of en, now bypasses the filter resistor while a second amplifier with an 80 uA tail charges the 10 pF, then hands over to the floor amplifier and is disconnected, since its idle pair moved the on-state by 0.33 mV. The first count is now within 0.05 % at tt, slow and fast. The vco bench at tt moved bands 0 to 2 by up to 0.43 per mille and bands 3 to 7 by under 0.01 per mille.
- **vctrl step moves the floor gate.** After the step of vctrl from vhi to vlo the floor gate drops about 3 mV within 20 ns at tt and recovers only with its 3 us filter. At vlo the VCO moves about 0.13 % a mV of floor gate, so the count 344 ns after the step reads 0.46 % slow at tt and 0.62 % at fast against 0.2 %. A probe deck of bias and v2i (ring replaced by a source, tt, fast and slow) showed the cause: XNF2 stays saturated at vlo (vds 0.25 to 0.28 V against a vdsat of 0.14 to 0.19 V), and its drain, the resistor head, couples into the gate through about 47 fF of its overlap, 4 mV a volt of the step. Holding that drain at a fixed voltage removed the drop. The probe also showed a second error: when the start-up precharge ends, the gate sits -0.7 mV from its final value at tt, -1.1 mV at fast and +2.6 mV at slow, where the precharge amplifier still carries about 30 uA because its tail switch is not yet off, and slow meets the row only because the step's drop cancels that. A cascode on XNF2 has no headroom (its source sits at 0.18 V), and pinning the drain would move the floor current, which rises 2 % over the window. A larger filter capacitor (20 pF with 150 kOhm) left the gate 14 to 32 mV low at the step, because the precharge can't charge it in time. Attempt 2, a 175 fF capacitor from the floor gate to pstarve, which moves about 0.2 V the other way for each volt of the resistor head, cancelled the drop (-0.9 mV at tt) but left the precharge error, so the row read 0.19, 0.20 and 0.32 % at tt, slow and fast. Attempt 3, 370 fF with the precharge mirror widened from 4 to 8 um so that its error has one sign at every corner, met the row (0.11, 0.04 and 0.16 %) but moved the lowest band bottom by 0.9 % at tt (vco bench), and fits only the bench's early step: 4 us after enable it left the gate +1.4 mV after a step down and -3.6 mV after a step up. Neither was kept (start-up bench at tt, slow and fast, and vco bench at tt, on scratch copies of commit ca7ad72). Not fixed. The next step is a precharge that is off before its pulse ends at slow, and a replica of the gate line, which the ring does not load, to drive the cancelling capacitor.
- **Band seeds from the band below.** At fast every operating point of the vco sweeps falls back from dynamic to true gmin stepping, about 4 CPU seconds each and 60 % of that run. Seeding each band's deck from the operating point of the band below removed the gmin stepping at every corner and took fast from 6.12 to 3.99 CPU minutes, but each extra deck added 0.3 to 0.6 minutes at the other runs, a net saving of 1 to 3 minutes in CI (vco bench on a scratch branch against commit 443b42a, a loaded machine). The counts moved by up to 0.05 %, because a new operating point or step sequence moves the ninth rise by a few picoseconds (rounding the seed to six digits alone moved 11 of 42 counts at tt by up to 318 ppm), and the pushing at fast moved from -160.3 to -169.1 MHz/V at 512 MHz. Not kept.

## Regulated VCO supply

None of the notes below is in the IP. The regulator, the resized ring and the benches that use them were run on the schematic outside sign-off, and the IP keeps its VCO on vdd.

- **Ring too slow on a 1.5 V rail.** With the v2i, ring and bank on an ideal 1.50 V rail and the window scaled to it, band 7 reached 1011 MHz at slow and 1018 MHz at ss, 1.71 V, -40 C, against 1061 MHz and the 1250 MHz of vco_high_cold (scratch decks of the vco subcircuit). The frequency per current stayed near 0.63 GHz/mA on both rails, so the top was short because the v2i current fell with the window, and at ss, -40 C the ring itself set the top. The ring was widened 1.5 times, the ring's NMOS starve devices and the v2i's NMOS diode became lvt, the v2i resistor went from 5 to 3.7 kOhm with a larger square-law device, and the floor was cut to nine units. On a 1.47 V rail band 7 then reaches 1287 MHz at slow and 1303 MHz at ss, 1.71 V, -40 C, and band 0 stays at 486 MHz at fast on 1.53 V (scratch decks of the vco bench's circuit). At fixed vctrl the ring moves 586 to 1298 MHz per volt of its rail (tt at 512 and 992 MHz, slow and fast at 992 MHz).
- **Regulator noise and rejection, first pass.** A bandgap on the kit's PNP, a PMOS-pair error amplifier and a 3.6 mm PMOS pass device, whose gate is a mirror diode on vdd, gave 1.479 to 1.522 V, 39.5 to 48 dB of rejection at DC, but 16 to 21 dB at worst from 1 to 16 MHz with peaking near 3 to 7 MHz, 1.1 to 1.5 mV rms of rail noise over 10 kHz to 16 MHz, and 90 to 342 mV of start-up overshoot (regulator bench, tt, ss and ff at both temperature ends). Through the ring's rail sensitivity that noise is about -69 dBc/Hz at 1 MHz, against about -91 for the ring's own devices, so the jitter row would fail.
- **Regulator noise, second pass.** A 29 MOhm and 4 pF filter on the reference with a bypass pulse after enable, a larger compensation and 800 pF on the rail removed the overshoot and gave 27 to 30 dB from 1 to 16 MHz at 1 mA (20 to 25 dB at 5 mA) with 60 degrees or more of phase margin. The noise fell only to 407 to 531 uV rms, mostly flicker of the error amplifier's NMOS mirror, into whose diode node the compensation injects, and in a transient the rail never reached its operating point: the bypass pulse ends before the bandgap settles, so the reference is left about 50 mV low and recovers through the filter with about 100 us, and at tt the rail sat at 1.374 V against 1.496 V (120 mV low at tt, slow and fast; regulator bench with start-up timed against the operating point, commit 84dee84 on the regulator's branch). The 0.74 to 1.12 us first given for its start-up were timed against that low rail and are wrong. DC rejection at ss, 125 C, 5 mA was 38.4 dB. Not fixed.
- **Sideband from supply ripple.** With the first-pass regulator in the vco bench, 10 mV at 32 MHz on vdd gave -35.6 dBc at tt, 992 MHz, against the -55 dBc that the project set itself (106 MHz/V at 32 MHz, while the pushing at DC was 1.5 MHz/V at 512 MHz and 1.1 MHz/V at 992 MHz). First attempt. The run's window also starts 62.5 ns after the ring, while the rail still recovers from the ring's start, which the linear fit of the edges does not remove.
- **Rail transient at the ring's start.** The loop bench's calibration failed at tt, N = 16, because band 0 counted 627.5 MHz at vhi in the 16 ns search run and 611.5 MHz in the 30 ns sweep at the same vctrl. The ring's start loads the regulator away from the operating point that the transient starts from, and in a 400 ns run at tt, band 3, the VCO read 981.5 MHz over the first 50 ns and 973.1 MHz from 100 ns on. Every short count of the vco and loop benches then reads up to about 1 % high. Not fixed; the counts need a settled rail or a rail that recovers within a few nanoseconds.
- **Tap string on the rail.** With the tap string's top switch driven only to the rail, tap 31 fell to 0.692 of the rail, 12 mV low at tt. The top end resistor is shortened from 20.52 to 19.64 um, which leaves 2.1, 10.7 and 4.8 mV of tap level error at tt, slow and fast (preset bench), against 4.0, 9.1 and 4.6 mV on vdd.

## Phases and clock buffer

- **Spacing at slow.** The first phasegen cut gave 14.6 ps at slow, 992 MHz, 20 mismatch samples. The rising-edge path (flop evaluate pair 8 um, output PMOS 12 um, first buffer inverter 3/6 um) was widened, which gave 3.8 ps.
- **Too few measured cycles.** The phases measurement used the second half of the written data and failed with 2 cycles there. The deck then wrote 84 VCO periods.
- **Phases bench CPU.** Writing 84 periods after a lead of 8, of which the post read only the second half, took 21.5 to 40.4 CPU seconds a run (tt and slow, 992 and 512 MHz), and CI runs the bench 121 times. The counter settles in its first cycle after release, since the per-cycle spacing of those records stays within 0.1 ps of the later cycles from the first one. The deck now releases reset after 4 periods and writes 42 from 2 periods later, and the post measures the whole record. A run takes 10.7 to 20.0 CPU seconds, and spacing and duty moved by at most 0.03 ps and 0.001 % at nominal and on three mismatch samples at slow, 992 MHz.
- **clkbuf rise time.** 66 ps at slow against 60 ps, from a 10 um output PMOS on about 45 fF. A 3/1.5, 8/4, 16/8 um taper gives 51 ps at slow.
- **Operating point failed on one fast sample.** The bench sine started at vdd/2, which put every clkbuf and phasegen stage at mid-rail, a high-gain point closed through the counter. The sine now starts at its low peak.
- **Mismatch runs flooded the machine.** `signoff sim` on the phases bench starts 20 samples on every core. Pass `-j 2` and `--samples 0` while designing.
- **Phases record held the counter's first cycle.** The deck wrote 42 periods from two periods after the reset release, so the average took in the counter's first cycle, which runs up to 1.5 ps off in spacing (wireload at slow, 992 MHz, sample 2: 4.91 against 5.22 ps settled). The deck now releases reset after 2 periods and writes 17 periods from 11 periods after it, one whole settled cycle of every phase, and saves only what it writes. The row figures moved by at most 0.02 ps and 0.0005 %, and the stock build's analysis time fell by 36 to 48 % a corner.
- **Coarse step at 512 MHz.** At 512 MHz the step bound of a 124th of the period (15.75 ps) reads the spacing up to 0.8 ps high against a 2 ps step at fast, and single cycles scatter as much. An 8 ps step reads within 0.03 ps. Not changed, since every row is far inside 15 ps, and a bound of 8 ps would add about 1.4 s to each 512 MHz run.
- **Phases run from a set state.** Starting the phases deck with reset released and the eight flop outputs and both retiming flops set by initial conditions simulates 22 periods in place of 30 at the same step bound, with 27 to 34 % fewer Newton iterations. Nodes that float between clock edges keep their start values, so the repeating cycles differ from those after a reset, and over 20 mismatch samples the spacing moved by up to 0.18 ps at 992 MHz and 0.88 ps at 512 MHz (worst 4.10, 5.43 and 3.02 ps at tt, slow and fast became 4.13, 5.51 and 2.84 ps; phases bench on a scratch branch against commit 443b42a). Not kept, because that start state is not one that the counter reaches.

## Phasegen layout

Figures in this section are from the extracted layout unless they say otherwise. The scratch runs used the phases deck of `signoff sim` with the extracted netlist and probes on the counter's inner nets.

- **Counter divided by 14 on the first drawn cut.** The first layout placed every cell in one row, 359 um long, with the reset flops and next-state gates at one end and one routing channel under the row. The next-state nets carried 23 to 50 fF of wire (q4 43 fF, next4 50 fF), against the 1 to 2 fF that the schematic estimated, so at tt the minimum tap inverter took 400 ps to drive q4 and the nor gate 330 ps to drive next1. next1 then settled 150 ps before the clock edge, stage 1 sampled a cycle late and the phases repeated every 14 clocks (`signoff sim` of the phases bench at tt, 992 MHz). Two rows with the gates between the stages brought these nets to 18 to 24 fF, which counted right at tt and fast but not at slow. The layout now has three rows, with stages 1 and 2 below, stages 4 and 3 upside down above them, and the gates, reset flops and clock driver in the middle row between the stages that they join. On commit 20e9b4a the next-state nets carried 11 to 20 fF, and the drawn_spacing row gave 1.64 ps at tt and 0.28 ps at fast. Wiring only the channel end of single-finger gates, ordering the tracks of each cell so that its ports face their channel and the nodes of a series stack lie next to their row, and a 0.6 um channel pitch then took them to 10 to 17 fF, and the row to 1.73 ps at tt and 0.46 ps at fast (`signoff run signoff/phasegen.toml`).
- **Extracted netlist slow to simulate.** Magic extracts every finger as a device, so fingers of 2 um gave 446 transistors against 176 in the schematic, and the phases deck took about 32 s of analysis at tt, 992 MHz. Fingers of up to 4 um (NMOS) and 6 um (PMOS) in taller rows give 238 transistors and 15.7 s, with 1.76 ps at tt and 0.32 ps at fast (`signoff run signoff/phasegen.toml`).
- **Counter still miscounts at slow.** At ss, 1.71 V, 125 C and 992 MHz the path from a flop output through the tap inverter and the next-state gate settles too late for the next clock edge. In the scratch run, q4 fell 224 ps after zt4 rose and next1 rose 328 ps after that, and the complement flop of stage 1, which sees next1 through the nextb inverter, took its input a cycle late. Each phase then repeated every 10 clocks, and the bench found 3 cycles in its record. Two scratch runs of the extracted netlist of commit 20e9b4a counted right at slow: one with the wire capacitance on the q, qb, next and nextb nets scaled to 0.7 (0.8 still failed), and one with the tap inverters and the nor and aoi gates at twice their width. The later 10 to 15 % cut of those nets still miscounts there, while the final extracted netlist counts right at slow with either the tap inverters alone or the nor and aoi gates alone at twice their width (scratch runs). The extracted counter also miscounts at fast, 1.8 GHz, where the phases_top row of the leyphase configuration runs (`signoff sim signoff/phasegen.toml phases --corner fast --at fvco=1.8e9`). Twice the width of the tap inverters, the nextb inverters and the nor and aoi gates made the extracted counter count at slow, 992 MHz (1.56 ps, no mismatch) and at fast, 1.8 GHz (0.53 ps), but with its wiring doubled (wireload bench) it still miscounted at slow. These gates are now four times their first width (taps 1.68 and 3.36 um, nextb 2.4 and 4.8 um), and the counter counts at slow with doubled wiring too (`signoff sim` of the phases and wireload benches on the extracted netlist).
- **Duty rose with the drawn wire.** The flop output z falls through XM8 and XM9, which were 2 um wide because the falling edge sets only the duty. With the drawn wire on z (about 14 fF) and the wider taps, the phases stayed high longer: 50.89 to 50.94 % at slow, 992 MHz, and 51.31 to 51.45 % with the wiring doubled, against 51.5 %. XM8 and XM9 are now 4 um, which gives 49.94 to 49.96 % and 50.04 to 50.11 % (no mismatch, `signoff sim` of the phases and wireload benches).
- **drawn_spacing not measured.** The phasegen configuration listed clkbuf as a cell without a layout, and signoff measures no row of a drawn block through a bench that holds an undrawn cell. The configuration now lists phasegen alone, and the phases deck includes clkbuf's schematic itself, which the leyphase configuration replaces with its own copy of the cell.
- **vco bench hung at fast.** With the extracted phasegen as the clock load, the sweep deck at fast found no operating point by gmin or source stepping, and the transient operating point that followed had not finished after 30 minutes (clean-clone run on commit 4ea834d). The schematic phasegen had converged there by gmin stepping. The vco bench now loads clk with the schematic phasegen and the 3 fF that the extraction puts on clk, and gives the same band edges as before within 0.4 MHz (452.9 against 452.5 MHz at fast).
- **Top cell placed 0.2 um off.** Magic's `getcell` places a cell by its bounding box, which starts at the well, 0.2 um left of the cell's origin. Every via2 of the top level then sat 0.2 um from its track end (via2.4a, 312 errors in Magic's full rules). Cells are now placed 0.2 um left of their origin.
- **Tap and well ends.** The tap contacts ran to the cell edge (licon.7) and the n tap reached the row end with no well beyond it (diff/tap.10). The contacts now stop 0.15 um inside each cell and the well runs 0.2 um past both cell edges. The gate's mcon had 0.045 um of met1 on two sides (met1.5, 1003 errors), and the stubs now start 0.07 um beyond it.
- **Old cells painted over.** A second `make layout` loaded the .mag files of the first from build/layout and drew over them, so the ports were labelled twice and LVS reported them open. The target now empties the folder first.
- **via3 enclosure.** The met3 riser held each via3 by 0.02 um (via3.5). A met3 pad 0.06 um longer than the via now sits under every via3.
- **Complement flops late with the wiring doubled.** Each complement flop took its data through the nextb inverter, one gate after the true flop, and with every wiring capacitor of the extraction doubled the spacing at slow, 992 MHz reached 6.4 to 23.5 ps (8 of 20 mismatch samples over 15 ps, wireload bench). Each complement flop now has a next-state gate of its own, fed by the complement taps and sync2, in place of the nextb inverter. With inputs from the taps alone, the two halves of a stage could disagree for ever: the counter then has 256 states, and 220 of them never returned to the cycle, among them all eight outputs high alternating with all low. Stage 3 therefore also reads minimum inverters on q2, qb2, q3 and qb3, and a scratch enumeration of the logic brings every state back to the cycle within nine clocks and every state to state 0 under reset. The doubled-wire spacing is now 2.13 to 6.21 ps with duty 49.995 to 50.194 % (signoff sim of the wireload bench, slow, 20 samples, extracted, commit 727acc2). The block grew to 147.3 x 74.2 um of cell rows with 204 devices, and a scratch phases run at tt, 992 MHz put phasegen's power 0.13 mW higher (3.27 against 3.14 mW with the 100 fF loads).
- **Supply rails fed from one end.** Each row's vdd and vss was one 0.5 um met1 rail of 147 um, tied at one end. The RC extraction gave 5.17 ps of spacing at slow against 0.84 ps capacitance-only, with the upper row about 3 ps late, and merging the supply resistors alone brought it to 2.50 ps. Every rail now has met2 and met4 straps with via stacks, seven met5 pairs tie them at both ends and between, and MOS decoupling (about 8.2 pF at tt) fills the row margins. RC at slow is now 2.41 ps (`make phases-rc`, slow nominal). The rest, about 1.6 ps, is signal wire resistance.
- **Decoupling placement.** The first decoupling cells gave 100 met1 spacing errors, because the kit generator's PMOS is bounded by its n-well and not by its poly as the NMOS is, and 14 met5 enclosure errors of via4 at the top strap. Per-model offsets and a 0.2 um inset cleared both.
- **Mismatch samples renumbered.** The 34 new devices take their own mismatch draws in netlist order, which moves every later draw, so a sample number before and after the change is a different draw. Samples 1 to 4 at slow were compared instead.

## Divider and PFD

- **Divider missed at 1.4 GHz, slow.** The modulus loop took about 750 ps against a 714 ps period. modout is now driven straight from the M flop's node, two inverters were dropped and the second and third TSPC stages widened.
- **Divider miscounts at the fast corner at 1.4 GHz.** The clean-clone CI run gave the first feedback edge after 14 and 24 input cycles instead of 16 and 31 (2 extra and 7 missing edges), while 2 GHz at the same corner and 1.4 GHz at tt and slow were exact. The fault was in the bench, not in the cell. The bench carried `.option bypass=1 trtol=14 chgtol=1e-13` and left the step ceiling at its default of a tenth of the input period (71 ps at 1.4 GHz), which lets the simulator step across a TSPC evaluate of 40 to 50 ps at ff. Scratch runs of that bench at fast, N = 31, gave a divide error of -7 as it stood, and exactly 0 both without the option line and with the options kept but the step bounded at a fortieth of the period. The bench now keeps the default tolerances and runs the transient twice, with the step bounded at a fortieth and at an eightieth of the input period. divide_error is the worse of the two counts, and rows divider_step_agreement and divider_step_agreement_top require both counts to be equal. Every count is exact at tt, slow and fast for N = 16 and 31 at 1.4 GHz, and at fast at 2 GHz (signoff sim of the divider bench on the schematic). The first feedback edge comes on the N-th input edge at every corner, 134 to 226 ps after it.
- **Divider bench CPU.** The bench took 2 CPU minutes for N = 31 at a step ceiling of a tenth of the period. Bypass and loose charge and truncation tolerances halved that and caused the miscount above, so they are not used in a bench that counts edges. The two bounded runs now take 69 to 73 CPU seconds for N = 16 and 121 to 145 CPU seconds for N = 31 at 1.4 GHz (tt and fast, signoff sim, one core). The KLU solver saves about a fifth against the sparse solver with the same counts and delays. The run ends 20.5 N plus 3 input cycles after release, which is the least that holds the 20 N counted cycles offset by half a division. The count now runs over 10 N input cycles and the run ends 10.5 N plus 3 cycles after release: the run has no noise, so every division after the first repeats the same states, and the six divider runs at tt (1.4, 1.63 and 2.17 GHz, N = 16 and 31, signoff sim on commit 8c5310d) fell from 12.1 to 5.1 CPU minutes with every count exact.
- **PFD reset pulse too long.** 790 ps at tt and 1058 ps at slow, because the reset NAND read the buffered outputs through delay inverters. The NAND now reads the flop outputs, and its 0.18 um length sets the pulse to 194 to 319 ps over the corners.
- **PFD complement skew.** Up to 20 ps at slow from unequal pass-gate and inverter paths. Resizing left at most 7 ps.
- **PFD bench stopped at some step ceilings.** With a step ceiling of 2, 6 or 10 ps the transient stopped with timestep too small at a reference edge, at the same time at tt, slow and fast. A run of equal steps ended 2.9e-21 s short of the corner of the input pulse, and the step that followed, of that length, did not converge. The bench now bounds the step at 12 ps, which runs at tt, slow and fast. The reset pulse at 12 ps is within 0.7 ps of a 4 ps ceiling at tt, slow and fast (schematic, pfd bench).

## Pump, iref, filter and preset

- **Pump unit current off by 37 %.** A W = 20 reference against W = 2 pump units gave 1.1 uA per unit, because the model bins do not scale with W. Every reference and source is now the same unit device repeated with m= on the kit device.
- **Down unit DIBL.** W = 1 L = 4 down units moved 4 % over the window. W = 2 L = 8 gives 2.7 %.
- **Dump follower.** A first draft fed back positively. It was rebuilt as two 5-transistor OTAs in unity gain, and their tails raised to 30 units (120 in gear) after the dump node collapsed with one-sided current.
- **Pump leakage when hot.** At ff, 125 C, 1.71 V the L = 0.15 um enable switches leaked 0.48 uA into vctrl and code 0 mismatched by 6 %. L = 0.5 um switches give 0.42 nA and 2.96 %.
- **Gear switch resistance.** W = 4/8 um added up to 13 % to the shorted half near 0.6 vdd. W = 20/40 um gives 3.3 %.
- **Preset leakage and settling.** The idle string floated near vdd and leaked 0.4 uA into vint at 125 C. It is now parked at mid-supply with L = 0.5 um switches. Tap 31 settled 25.6 mV short at ss, -40 C, fixed with lvt tap switches.
- **Preset dominated the loop's run time.** The first preset decoded each of the 32 taps with its own gate onto vint, 401 MOSFETs of which 66 touched vint or vctrl. It held 2258 of the 3536 equations of the behavioural loop deck and 80 % of its time, although it is idle in the loop. A two-level selection (32 first-level switches onto 8 group nodes, 8 onto a bus, one bus switch onto vint) has 147 MOSFETs, 4 of them on vint or vctrl, and runs 4.3 to 4.8 times faster on its own.
- **Two-level preset missed settling at slow.** Three switches in series with the 2 kOhm string left 2.3 mV at tap 31 after 0.3 us. A 1.43 kOhm string and wider switches give 0.71 mV.
- **vint jumped when hold fell.** The string switch opened before the slower bus switch, so the string pulled vint by up to 19 mV. The string switches now run from a delayed copy of hold, which leaves at most 3.9 mV.
- **Pump bench CPU.** The preset decoder tripled the run time, so the pump bench takes vir from a divider built like the vir string.
- **Pump charge followed the time step.** Without a ceiling of its own the pump transient was bounded only by its 20 ps print step. The net charge of a reset event is the difference of two packets of about 5 fC, and it moved by up to 0.28 fC between ceilings of 20 and 10 ps (tt gave -0.86 fC at 20 ps and -1.05 fC at 2 ps). The bench now bounds the step at 5 ps, which is within 0.03 fC of a 2 ps ceiling at tt, slow and fast (schematic, pump bench). The event was moved from 20 to 5 ns and the run ends 15 ns after it, which changed the charge by less than 0.001 fC and halves the time points at 5 ps.
- **Static phase offset from the pump's reset event.** The model bench missed lock_time and retune at three corner crossings (ss, 1.71 V, -40 C with res and cap high, 11.91 and 11.66 us; ff, 1.89 V, -40 C, high, 13.41 and 12.51 us; ff, 1.89 V, 125 C, high, no lock within 16 us at N = 26, 27 and 31) and retune at ff, 1.71 V, 125 C, high (11.88 us). In each of them the phase error settles at 63 to 83 ps in the normal gear, against the lock window of 87 ps, and at the first three the gear drop lifts it to 97 to 121 ps (model traces of N = 19, 16, 26 and 23). The pump deck of the model bench gives a net charge of -0.29 to -0.48 fC at code 0 and -0.70 to -1.01 fC at code 15 for one 250 ps reset event at the seven crossings, and that charge over a pump current of 5 to 12 uA is the offset. It is largest where the passives are high (unit current 0.39 to 0.47 uA) and the pump code is low. A copy of the pump deck with the steering currents split (ss, 1.71 V, -40 C, high, code 15) gave 2.48 fC from the up branch and 3.31 fC from the down branch, with peaks of 20.6 and 28.8 uA against 11.6 uA settled. With the event charge set to zero in the parameter files, the same model gives 9.23, 9.85 and 8.82 us for those three crossings. A scratch deck that drives the pump both from the bench's inverter chain and from the pfd itself, with the up and down steering currents split, found the cause at tt. The chain gives upb 38 ps ahead of up and dnb 34 ps ahead of dn. The up side steered on its earlier input and the down side on its later one, so the up window closed a stage early and the down window opened a stage early. The up branch delivered 1.21 and 2.80 fC at codes 0 and 15 against 1.50 and 3.37 fC of current times width (42 and 48 ps short), while the down branch was within 8 to 12 ps. Driven by the pfd's aligned outputs the same pump gave -0.50 and -0.66 fC, so the charge also depended on the drive. Five attempts were made, and the fifth is kept.
  - Attempt 1, NMOS steering switches at W = 6 um. Code 15 came to -0.45 to +0.01 fC at tt, slow and fast, but code 0 went to +0.54 to +0.74 fC, and the model bench at fast then did not lock at N = 16 (cold start and the step from 31). Not kept.
  - Attempt 2, switch sizes alone (scratch deck, tt): PMOS switches at W = 8 um, NMOS at W = 1 um, lvt PMOS at W = 4 to 12 um and L = 0.35 um, NMOS at L = 0.3 um, half-size dummy switches on vctrl, and 20 fF on nnode. The lvt PMOS cut the drop across the up switch from 158 to 13 mV, but with the bench's drive every variant left -0.16 to -0.46 fC at code 0 and -0.53 to -0.86 fC at code 15, because the skew of the drive was untouched. Not kept.
  - Attempt 3, each dump switch driven by a local inverter from its steering input (upb and dn), with lvt PMOS switches (W = 8 um, L = 0.35 um) and NMOS at W = 1 um. tt gave -0.14 and -0.21 fC from the bench's drive and -0.05 and -0.17 fC from the pfd. With the NMOS switches at L = 0.3 um tt came within 0.1 fC, but ss, 1.71 V, -40 C, high gave -0.40 and -0.60 fC, and -0.56 and -1.02 fC from the pfd. The steering gates still took the edges of the driver, and their loads differed by an order of magnitude (about 25 fF of lvt PMOS gate on upb against 2 fF of NMOS gate on dn). Not kept.
  - Attempt 4, every switch gate driven by local inverters of one size (W = 2 / 1 um), up through three and dn through two, so that on both sides the dump switch turns off one stage before its steering switch turns on, with upb and dnb carrying only a matching load. Each window then starts and ends on edges of the same direction. Driving the up side from upb through two inverters instead gave the same figures at tt, but the two drives differed by 0.23 fC at x1, because each window then mixed a rising and a falling edge. At mid-window the net charge from the bench's drive and from the pfd agreed within 0.16 fC at every corner in the normal gear (table below), and pump_match was unchanged (1.07 to 2.01 %). The model bench met every row at tt, slow, fast, x1, x4c, x4h and x2h (lock_time 7.76, 8.32, 7.73, 9.20, 9.85, 8.98 and 8.73 us, retune 7.13, 7.66, 7.32, 8.91, 9.10, 8.38 and 9.04 us, spur -54.3 dBc at worst). The loop bench at fast then failed at N = 16 (band 0, code 0): the settling run stayed between -128 and -166 ps from 0.44 us after the first reference edge to the end of the run 2.22 us after it, so locked = 0, while N = 31 locked (model_error_pct 5.10 and 1.40 %, 11.0 and 13.5 CPU minutes). Not kept, and the pump is as it was before the four attempts. The loop bench at fast on that pump locked at N = 16 and 31 in the same session (agreement 4.13 and 2.73 %, follow 2.44 and 7.05 %, 12.2 and 14.4 CPU minutes), as in the clean-clone run.
  - Attempt 5, a folded-cascode dump follower and one-input switch drivers. The follower offset (dump less vctrl) was +14 to +18 mV at 0.22 vdd and -19 to -36 mV at 0.72 vdd at tt, slow, fast and ss, 1.71 V, -40 C. A rail-to-rail folded cascode (the old tails and lvt pairs, 45-unit folding sources, 180 in gear, cascodes and a summing mirror) holds dump within 1.3 mV of vctrl over 0.22 to 0.73 vdd in the normal gear at those four corners (scratch deck operating point, schematic), and within +5.9 / -3.1 mV in gear at tt. With the follower alone the charge no longer followed vctrl (tt, code 0, +0.11 to -0.13 fC from 0.25 to 0.70 vdd), but the skew of the drive was left and the model still took 11.32 us at ss, 1.71 V, -40 C. Each switch pair is therefore driven from one input, up through three inverters and dn through two as in attempt 4, and a weak pull-up on the down dump gate turns that switch on together with its steering switch, since the early turn-on left up to +0.68 fC at 0.25 vdd. charge_per_cycle_fc is +0.07, -0.06, +0.02 and +0.02 fC at tt, slow, fast and ss, 1.71 V, -40 C (pump bench), pump_match is unchanged (1.07 to 1.73 %), and pump_idle_mw rose from 0.05 to 0.09 mW to 0.09 to 0.16 mW. The model bench gives 9.20 us for lock_time_cold and 8.95 us for retune_cold, 8.32 / 7.66 us at slow and 7.70 / 7.32 us at fast, and the loop bench at fast locks at N = 16 and 31 (agreement 8.35 and 1.27 %). Kept. At 0.70 vdd a reset event still leaves -0.45 and -0.57 fC at tt (codes 0 and 15, scratch deck), because the up window is about 30 ps short there, and the model's pump deck measures the charge at 0.475 vdd only.

The table gives the net charge of one 250 ps reset event at vctrl = 0.475 vdd, in fC, from the schematic. The pump bench columns are charge_per_cycle_fc (code 15, normal gear) of the pump as it is and of attempt 4. The other columns come from the scratch deck with the bench's inverter chain and 3 fF on each input, as in the model bench's pump deck, and the step bounded at 5 ps, for attempt 4 at codes 0 and 15 in the normal gear and in gear, and for the pump as it is at codes 0 and 15 in the normal gear. The scratch deck was not run for the pump as it is at x1l, x2 and x3h.

| corner | pump bench | pump bench, attempt 4 | code 0, attempt 4 | code 15, attempt 4 | code 0 in gear, attempt 4 | code 15 in gear, attempt 4 | codes 0 / 15, pump as it is |
|---|---|---|---|---|---|---|---|
| tt | -0.72 | -0.03 | -0.05 | -0.03 | +0.29 | -0.27 | -0.34 / -0.73 |
| slow | -0.60 | -0.09 | -0.05 | -0.09 | +0.22 | -0.32 | -0.29 / -0.59 |
| fast | -0.97 | -0.21 | -0.09 | -0.28 | +0.03 | -0.60 | -0.41 / -1.05 |
| slow at -40 C, x1 | -0.82 | +0.08 | +0.03 | +0.08 | +0.32 | -0.28 | -0.33 / -0.73 |
| x1l | -1.07 | +0.09 | +0.04 | +0.09 | +0.29 | -0.60 | |
| x2 | -0.78 | -0.23 | -0.09 | -0.24 | +0.15 | -0.60 | |
| x2h | -0.68 | -0.27 | -0.12 | -0.28 | +0.12 | -0.42 | -0.28 / -0.68 |
| x3h | -0.77 | -0.08 | -0.05 | -0.08 | +0.25 | -0.48 | |
| x4c | -0.82 | -0.26 | -0.10 | -0.33 | +0.01 | -0.30 | -0.32 / -0.88 |
| x4h | -0.92 | -0.62 | -0.22 | -0.64 | -0.12 | -0.97 | -0.33 / -0.96 |

The charge at mid-window is not the charge in lock. At fast, code 0, the same scratch deck with vctrl moved over the window gave, for the pump as it is, +0.47, +0.04, -0.36, -0.64 and -1.13 fC from the pfd at 0.25, 0.31, 0.40, 0.60 and 0.70 vdd, and +1.13, +0.63, +0.17, -0.33 and -1.09 fC for attempt 4. The loop at fast, N = 16 settles near 0.31 vdd (vctrl = 0.583 V), where attempt 4 leaves +0.63 fC against +0.04 fC. The slope matches the offset of the dump follower, which holds dump +11, +4, -2, -15 and -22 mV from vctrl at those five points (operating point of the same deck). Every switching event moves pnode and nnode by that offset, and about 50 fF on those nodes accounts for the slope. No change of the follower was tried. At x4h attempt 4 also left -0.64 fC at mid-window, because the up side's gap between dump-off and steering-on is 54 ps against about 30 ps on the down side. Not fixed. The next step is a dump follower that holds dump within about 2 mV of vctrl over 0.22 to 0.73 vdd, and the pump deck of the model bench must then measure the charge at the lock point, or over the window, rather than at 0.475 vdd alone.
- **Pump gain near lock.** The model and the calibration took the loop gain from the pump's DC current, but through the pfd the charge per picosecond within 20 ps of zero is 1.27 to 1.42 times that current, and 1.06 times between 100 and 300 ps. About 1.18 comes from the pfd, whose UP and DN widths differ by 1.17 to 1.19 times the input offset near zero, and about 1.17 from the pump, whose current has not settled 250 ps after its switch turns on. The typical N = 31 whole transistor run with the reference moved 100 ps late in lock responded faster than the model and missed it by 22.0 %. The model bench now measures the charge per compare against offset through the real pfd and pump in each gear, and the model takes its small-signal gain and per-compare charge from it. With the 13-segment unit of 0.50 uA, bandwidth_high then read 2.11 to 2.30 MHz at every corner.
- **Unit current re-centred.** With 17 iref segments (0.38 uA) the model gave 1.13 to 1.76 MHz, but the whole transistor run at fast, N = 16 overshot to -148 ps, came back inside 87 ps only 1.2 us after the enable and ended unlocked, and the typical N = 16 run after its wide-gear drop the same. 15 segments (0.43 uA) give 1.30 to 1.99 MHz and at most 0.81 dB in the model bench, and the small-step agreement 13.8 %. The bandwidth_high margin is 0.013 MHz at fast.
- **The IP did not power down.** With bias_en low and vctrl at 1.1 V the ring ran on at full current (3.6 mA at tt in the power-down bench), because the v2i amplifier output, the floor amplifier output and its gate, and the iref OTA output kept their charge when the bias stopped, and the vir string and the v2i divider were always on. bias_en now goes into iref, preset, v2i and ring, every floating line is clamped, and both resistor chains are switched, with the switch resistance taken out of a shortened resistor. vir moves -11 to -24 ppm and the v2i divider tap +12 to +54 ppm at tt, slow and fast.
- **Ring nodes floated after power-down.** With only the starve lines off, n3 crept through mid-rail about 1.2 us after the fall at slow, which gave a late clk edge and crowbar current in clkbuf, after the end of a 400 ns run. Minimum rail switches now park the ring with n3 high. A clkbuf gate on the enable was dropped because it stopped clk before the phase generator's retimed reset took effect, which left its TSPC nodes decaying at up to 1 mA at slow.
- **Enable nets clashed in the pump bench.** Tying the iref enable to the bench's net en fought the pump enable (icp_en_off_na went from 0.011 to 3082 nA). The bench now has a separate bias_en net.

## Logic

- **Relock over 10 us below N = 24.** With the 32-cycle band count that the second review asks for below N = 24, the first cut of the sequencer enabled the pump 6.9 us after a write of N = 20 over N = 27, and the phase error came within one degree 10.9 us after the write (logic bench, on the bench's own phase-domain loop before the model was merged). Each 32-cycle search probe now counts both pcnt edges as well, and that count at vhi is kept as the gain count of the chosen band, so only the vlo count follows the search. Every band but 7 has been probed by the end of the search, which saves 1.1 us. The same write now settles in 8.48 us on the model with the parameters of the model bench at tt.
- **Write of N lost at start-up.** The model writes N at the release of reset and ctrl one reference cycle later. The register file leaves reset only on the third rising edge after release, behind its synchronizer, and the first adapter held a single write, so the ctrl write replaced N before it was taken. The adapter now queues writes and presents one on each rising edge from the third on.
- **First feedback edge half a period from the reference.** The pfd and the divider are released together on the falling reference edge, and the divider gives its first edge N input cycles after release (16 and 31 in the model bench at tt), so the first phase error is about 15 ns (close to 180 degrees) at every N. On the model the wide gear pulls it under 1 ns within six reference cycles, and every cold start still settles within 9.26 us, so nothing was changed. A shortened first divider cycle would remove it.
- **No acquisition timeout.** At N = 26 with the VCO 15 % slow from the pump enable, vctrl sat at the pump's ceiling, and 40 us later locked, lost and cal_fail were 0 with busy still 1, because nothing bounded the time from the pump enable to locked. After 320 reference cycles (10 us) without locked, the logic now sets lost and clears busy, and with relock set searches again (logic bench cases late_lock_flagged and late_lock_with_relock).
- **Lock claimed without a reference.** At N = 23 with the reference held low for 5 us, locked stayed 1 while the VCO fell from 736 to about 500 MHz, because every status flop ran on the missing reference. A watchdog in the pcnt domain now fires after 16 quiet pcnt cycles, resets the lock detector and raises lost without a reference edge, and its crossing is constrained in the flow (cases reference_gap_flagged, reference_gap_with_relock and reference_gap_in_search).
- **Reset test blind to unknowns.** With rstb low from time 0 the asynchronous resets never saw an edge in simulation, and the test stopped 8 cycles after release. Run for 3 us it showed band = xxx. The test now drops rstb at 2 ns, runs a calibration and acquisition with fb toggling, and counts unknowns at 7 points. It finds none, so the RTL needed no change.
- **The model judged bands that the logic does not choose.** The model's own calibration searched at 1.04 x 2N over 16 cycles with a 2 % guard, while the logic searches at (1.04 + d) 2N, over 32 cycles below N = 24, with a (2 % + d) guard. At tt the model judged band 0 at N = 19 (1.221 MHz, 0.719 dB) where the logic takes band 1 (1.575 MHz, 0.618 dB), and likewise at N = 23 and 27. The model now runs the Verilated logic to the pump enable at every N and takes its band, code and tap.
- **Jitter estimate run more than once.** The model bench ran the jitter estimate wherever SIGNOFF_CORNER was tt, so also in the tt run of the iref_short_string fault copy, and at -40 C and 125 C under `signoff sim --corner tt`, although jitter_ps is judged only at tt, 1.8 V, 27 C. It now runs there alone.
- **Resistor noise dropped from the jitter estimate.** ngspice names a kit resistor's .noise output onoise_r.INSTANCE with _thermal and _1overf parts, and the reader kept only onoise. columns, so every res_high_po of the v2i, bias and iref was left out. The reader takes both namings now, and the v2i line went from 3.35 to 3.52 ps and the total from 8.70 to 8.76 ps at tt.

## Logic flow

- **pcnt counters missed 3.65 ns at slow.** The kit's half-adder mapping in synthesis turned the increment of the pcnt Gray counters into a ripple carry, which missed the 3.65 ns pcnt period at the slow corner by 0.27 ns after the clock tree. With adders left to ABC (ADDER_MAP_FILE empty in the flow's configuration) the worst setup slack became +0.35 ns, on the same RTL.
- **Lower density did not ease detailed routing.** The first detailed-routing iteration left about 2900 violations. CORE_UTILIZATION from 40 to 30 % and PLACE_DENSITY from 0.55 to 0.40 left the count where it was, and the router reaches 0 in five iterations (2899, 1497, 1447, 276, 0). Detailed routing takes about 38 of the flow's 52 CPU minutes (flow bench on a machine loaded with other simulations).
- **Pin access reuse stopped the router.** `detailed_route -no_pin_access`, which reuses global routing's access points and saves about 6 minutes, stopped with DRT-0218 on the diodes that the antenna repair inserts. The flow runs pin access again.
- **Power read 42 mW with propagated activity.** OpenSTA's propagation of a default activity through the sequencer's XOR trees gave 42 mW at tt, far above what 5169 cells at 32 MHz can draw. The power step sets 0.1 toggles a reference cycle on every net with -global, which in this OpenSTA also overrides the per-pin and per-port settings, so the pcnt counters read low and the quiet SoC inputs high. logic_power is therefore an estimate, and it is printed only.
- **Detailed routing took 21 of 27 CPU minutes.** The first pass left 2899 met1 shorts between pin pads of cells placed edge to edge and met1 runs that global routing laid through the pin tracks (met1 derated only 0.2), so four full passes followed, and pin access, about 3 CPU minutes a run, ran three times. Two sites of cell padding, a met1 derate of 0.8 in global routing and detailed routing on global routing's access points leave 1014 violations after the first pass, and the flow took 9.2 against 23.3 CPU minutes (`time flow/run.sh` on 2 cores, before and after).
- **Detailed routing aborted after an antenna diode.** With global routing's access points, the flow's antenna loop reran detailed routing and stopped in GuideProcessor::coverPins, because the new diode had no access point. The same loop now runs in a post-route hook that recomputes pin access. An antenna margin at global routing and a smaller die were tried and dropped (569 and 788 CPU s).

## Corner crossings

The specification's ranges (1.8 V ±5 %, -40 to 125 C, passives of either spread) allow corners that none of tt, slow and fast reaches. Each block's shortest bench was run once at seven of them, outside CI, on the schematic of commit a911e33. The command was `signoff sim CONFIG BENCH --corner x1,x1l,x2,x2h,x3h,x4c,x4h --samples 0 -j 3` for BENCH in vco, pump, preset, pfd, phases, divider and model, where CONFIG is a scratch configuration (not committed) that holds the cells and benches of signoff/leyphase.toml, the corners below and the rows of the vco, phases, model, pump, preset, pfd and divider benches. Phases ran at 512 and 992 MHz without mismatch, and the divider at 1.4 GHz with N = 16 and 31. Every figure below comes from those runs and from the schematic.

| crossing | process | vdd | temp | res and cap |
|---|---|---|---|---|
| x1, slow and cold | ss | 1.71 V | -40 C | high |
| x1l, slow and cold, passives low | ss | 1.71 V | -40 C | low |
| x2, fast and hot at low supply | ff | 1.71 V | 125 C | low |
| x2h, fast and hot at low supply, passives high | ff | 1.71 V | 125 C | high |
| x3h, passives against slow transistors | ss | 1.71 V | 125 C | low |
| x4c, passives against fast transistors | ff | 1.89 V | -40 C | high |
| x4h, passives against fast transistors | ff | 1.89 V | 125 C | high |

Crossing x1l is also the cold case of slow transistors with low passives, and x2h is also fast transistors with high passives at 1.71 V and 125 C. The pfd, phases and divider benches contain no resistor or capacitor of the kit, so x1l repeats x1, x2h repeats x2, x3h repeats slow and x4c repeats fast for them.

| row (limit) | x1 | x1l | x2 | x2h | x3h | x4c | x4h |
|---|---|---|---|---|---|---|---|
| vco_low (at most 512 MHz) | 299.4 | 382.0 | 400.8 | 274.1 | 372.0 | 289.8 | 261.2 |
| vco_high (at least 992 MHz) | 1371.4 | 1504.8 | 1603.6 | 1458.9 | 1341.7 | 1977.5 | 1614.7 |
| vco_high_cold (at least 1250 MHz) | 1371.4 | 1504.8 | 1603.6 | 1458.9 | 1341.7 | 1977.5 | 1614.7 |
| band_overlap (at least 10 %) | 52.0 | 39.0 | 55.7 | 63.9 | 43.7 | 73.0 | 66.3 |
| spacing, worst of 512 and 992 MHz (at most 15 ps) | 0.078 | 0.078 | 0.060 | 0.060 | 0.063 | 0.111 | 0.051 |
| duty_low / duty_high (48.5 to 51.5 %) | 50.03 / 50.09 | 50.03 / 50.09 | 50.13 / 50.27 | 50.13 / 50.27 | 50.20 / 50.41 | 50.06 / 50.11 | 50.12 / 50.24 |
| divider_exact, divider_step_agreement, N = 16 and 31 (0) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pump_match (at most 5 %) | 1.07 | 1.29 | 1.55 | 1.67 | 1.48 | 1.99 | 2.01 |
| pump_charge (within 5 fC) | -0.82 | -1.07 | -0.78 | -0.68 | -0.77 | -0.82 | -0.92 |
| preset_settle (at most 2 mV) | 1.02 | 0.09 | 0.003 | 0.15 | 0.02 | 0.03 | 0.08 |
| pfd_reset_short / long (150 to 400 ps) | 284.7 | 284.7 | 250.6 | 250.6 | 319.6 | 194.2 | 221.3 |
| pfd_hold (0) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| bandwidth_low (at least 1.0 MHz) | 1.355 | 1.113 | 1.148 | 1.248 | 1.017 | 1.294 | 1.336 |
| bandwidth_high (at most 2.0 MHz) | 1.580 | 1.458 | 1.623 | 1.478 | 1.605 | 1.786 | 1.520 |
| peaking (at most 1 dB) | 0.58 | 0.96 | 0.88 | 0.58 | 0.97 | 0.59 | 0.55 |
| lock_time (at most 10 us) | **11.91** | 7.66 | 7.95 | 8.66 | 7.66 | **13.41** | **16, no lock** |
| retune (at most 10 us) | **11.66** | 7.01 | 7.60 | **11.88** | 7.48 | **12.51** | **16, no lock** |
| spur (at most -35 dBc) | -52.8 | -47.2 | -48.0 | -52.5 | -51.1 | -52.2 | -50.8 |
| calibration failures of the 16 N (no row) | 0 | **3** | 0 | 0 | **14** | **1** | 0 |

Figures in bold miss. Every other figure meets its row. The lock and retune misses come from the pump's static phase offset and the calibration failures from the pump code range (both under their blocks above). At x4h the cold starts at N = 26, 27 and 31 and the step from 16 to 31 did not lock within the 16 us of the run. Besides its rows, the vco bench prints a largest slope deviation of 27 to 33 % at x2, x2h and x3h (7.5 % at x1, 16.2 % at x1l, 11.3 % at x4c and 18.1 % at x4h), against 12 to 19 % at the three corners, and a v2i pole of 23.4 MHz at x2h, the lowest of every run. The usable bands that the calibration does not choose reach 2.17 MHz at x2 and 2.25 MHz at x2h in the model bench. A row does not judge either figure.

| bench | x1 | x1l | x2 | x2h | x3h | x4c | x4h | all seven |
|---|---|---|---|---|---|---|---|---|
| vco | 3.51 | 3.25 | 3.08 | 3.58 | 3.08 | 8.19 | 3.48 | 28.3 |
| model | 1.38 | 1.39 | 1.22 | 1.27 | 1.27 | 1.69 | 1.14 | 9.4 |
| divider | | | | | | | | 22.7 |
| phases | | | | | | | | 3.6 |
| pump, preset, pfd | | | | | | | | 2.1 |

The table gives CPU minutes. The vco and model columns are the benches' own cpu_min, and the last column is the CPU time of each `signoff sim` command, 66.0 minutes in all. The loop bench was not run at any crossing, and no crossing was run with mismatch.

Crossings x1 and x2 can be held as rows of the slow and fast corners with `at` on temperature and supply, as vco_high_cold already does. The res and cap crossings (x1l, x2h, x3h, x4c and x4h) can't, because res and cap belong to a corner and `at` sets only supply, temperature and parameters, so their misses stand as open items.

A scratch copy of signoff/leyphase.toml with four such rows (lock time, retune and preset settling at slow with temp = -40, peaking at fast with vdd = 1.71 and temp = 125) gave 11.91 us, 11.66 us, 1.02 mV and 0.88 dB through `signoff sim ... model preset --corner slow,fast`, the same figures as x1 and x2 above, and the slow and fast figures of the clean-clone sign-off run.

With the rebuilt pump (folded-cascode dump follower) the model bench ran again at the seven crossings on commit 6348ee5, outside CI, with `signoff sim CONFIG model --corner x1,x1l,x2,x2h,x3h,x4c,x4h --samples 0 -j 2`, where CONFIG is a scratch configuration (not committed) with the cells of signoff/leyphase.toml, the model bench, copies of its rows and the seven corners above. phasegen was extracted from its layout and every other cell was the schematic. Every cold start and every N step locked, and every row below is met. The calibration failures did not change, and each failing N still locks with its code clamped to 15 (to 0 at x4c). The seven runs took 11.8 CPU minutes.

| row (limit) | x1 | x1l | x2 | x2h | x3h | x4c | x4h |
|---|---|---|---|---|---|---|---|
| bandwidth_low (at least 1.0 MHz) | 1.345 | 1.110 | 1.146 | 1.263 | 1.009 | 1.293 | 1.341 |
| bandwidth_high (at most 2.0 MHz) | 1.575 | 1.432 | 1.619 | 1.473 | 1.603 | 1.780 | 1.465 |
| peaking (at most 1 dB) | 0.59 | 0.96 | 0.88 | 0.58 | 0.98 | 0.59 | 0.55 |
| lock_time (at most 10 us), worst N | 9.23, 19 | 7.07, 17 | 8.01, 16 | 7.79, 22 | 7.73, 17 | 9.79, 16 | 8.95, 21 |
| retune (at most 10 us) | 8.98 | 7.01 | 7.76 | 8.54 | 7.51 | 8.66 | 8.41 |
| spur (at most -35 dBc) | -72.3 | -68.7 | -68.0 | -71.7 | -70.9 | -68.0 | -61.1 |
| calibration failures of the 16 N (no row) | 0 | **3** | 0 | 0 | **14** | **1** | 0 |

The thinnest margins are the lock time at x4c (0.21 us), and bandwidth_low (9 kHz) and peaking (0.02 dB) at x3h.

After phasegen was drawn and widened, the phases bench ran again at the crossings on its extracted netlist (commit a672844 and later, which change no circuit of phasegen), with `signoff sim signoff/leyphase.toml phases --corner slow --at temp=-40` and `--corner fast --at temp=125 --at vdd=1.71,1.89`, at 512 and 992 MHz without mismatch. The phasegen contains no resistor or capacitor of the kit, so these cover x1, x1l, x2, x2h and x4h, and slow and fast cover x3h and x4c.

| crossing | spacing, 512 / 992 MHz (at most 15 ps) | duty (48.5 to 51.5 %) |
|---|---|---|
| x1 and x1l (ss, 1.71 V, -40 C) | 0.76 / 0.75 ps | 49.74 to 49.85 % |
| x2 and x2h (ff, 1.71 V, 125 C) | 0.51 / 0.50 ps | 49.98 to 49.99 % |
| x4h (ff, 1.89 V, 125 C) | 0.42 / 0.42 ps | 49.99 to 50.00 % |
