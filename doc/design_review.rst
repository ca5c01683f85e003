Design review
=============

The plan was reviewed before design by reading and hand calculation, with the failing case of each finding worked through with numbers. A second set of cases was then raised against the plan, and the changes made for them were reviewed again by a reviewer given only the specification and the plan as changed. The tables below keep each finding, its severity, the fix and the run that covers it. A run marked *not built* does not exist yet, and the finding stays open on the pending list until it does.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - After release from the nearest of three presets the slow mode starts near 80 degrees, and cold start takes 14 to 17 us against 10 us.
     - blocking
     - 32-tap preset from the two gain counts, divider released on a reference edge, acquisition in a wide gear. Budget 8.6 us at the slow corner.
     - Model rows lock_time and retune, with the Verilated logic, at every corner.
   * - 2
     - R = 33 kOhm, C1 = 50 pF and 12 uA give 1.18 MHz nominal and 0.98 MHz at the fast corner, under the 1.0 MHz row.
     - serious
     - 14.5 uA at lock and a 19 % gain-spread budget, giving 1.14 to 1.82 MHz.
     - Model rows bandwidth_low, bandwidth_high and peaking at every corner.
   * - 3
     - A vmid search with 16-cycle divider counts keeps band 5 for N = 30, whose top is 947 MHz, so the loop never locks and cal_fail stays clear.
     - blocking
     - Search at vhi with pcnt counts for the lowest band reaching 1.04 x 2N, check the target against both gain counts with a 2 % guard, step one band.
     - The loop bench calibrates with the Verilated logic on its transistor counts at every corner. Logic bench band-step cases and the calibration-fault case.
   * - 4
     - 8 fC a cycle into C2 gives -33.8 dBc at a band near 1140 MHz, and -32.7 dBc at the fast corner.
     - serious
     - Ripple at most 1.5 mV (5 fC a cycle), sized at the largest VCO gain any band can be chosen with.
     - spur_loop at N = 16 and 31 on transistors at tt. Model row spur at every corner.
   * - 5
     - Skew terms scale about 1.7 x at the slow corner, so 13 ps at tt becomes 22 ps at slow.
     - serious
     - The spacing budget is set at the slow corner at 992 MHz with 3-sigma mismatch, and tt must show 8.5 ps or less.
     - The phases bench, run first at the slow corner and 992 MHz with 20 samples.
   * - 6
     - A source-degenerated lvt NMOS converter sits in weak inversion at vlo, so its slope is 0.44/R against 0.70/R at vhi.
     - serious
     - OTA-forced converter, so the resistor sees vctrl itself.
     - The vco bench prints the largest deviation of the local slope from the two-point slope for each band.
   * - 7
     - A 0.1 % difference between the VCO bench and the loop deck is 2.2 mV of preset, 15 % of the agreement figure.
     - serious
     - The model starts from the frequency and phase measured in the same transistor run before the pump is enabled.
     - The loop bench prints the frequency and phase offsets measured before the pump is enabled, and row agreement runs the model from the first cycles of the transistor run, before the pump acts.
   * - 8
     - A 10 mV preset gap adds 4.8 us of settling at slow, about 28 CPU minutes a run.
     - serious
     - A short open-loop run of the same deck trims the preset, and each loop run is budgeted at 15 CPU minutes.
     - Every loop run prints cpu_min and the CPU of each part. The values are in the README.
   * - 9
     - vhi = 0.70 x 1.89 V = 1.32 V lies above a matched range ending at 1.3 V.
     - minor
     - The pump's matched range is 0.22 to 0.73 vdd.
     - The pump bench prints the worst up/down mismatch over that range.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - While the divider is held for calibration, reference edges set UP and nothing clears it. At release the pump drives a whole period of UP, and acquisition starts near 360 degrees.
     - serious
     - The pfd has an rstb input, driven with the divider's rstb, which clears both flops.
     - Row pfd_hold at every corner. In the ten transistor cycles of every loop run, a reference edge reaches the held pfd 0.2 to 2.8 ns before the pfd and the divider are released.
   * - A2
     - A locked feedback edge coincides with the rising reference edge that bounds the lock window, so a window reads 15 or 17 and a locked loop reports lost.
     - serious
     - Capture the feedback count on the falling reference edge.
     - Logic bench cases with reference and fb jitter and the fb-to-ref delay swept through zero, and the planted fault lock_capture_rising.
   * - A3
     - Calibrated cold with the top of the band 4 % above target, the ring slows 7 % when hot and vctrl must leave the window.
     - serious
     - Measure the drift from -40 to 125 C and reserve it in threshold, guard and overlap, with the overlap rule of B1 below. Run the full search on every write of N.
     - Drift measured from -40 to 125 C on the redesigned VCO (up to 22 %). The overlap rule is met only at fast, and the logic keeps d = 0.03, so the finding stays open (vco-drift on the pending list).
   * - A4
     - Calibration counts pcnt near 1.3 GHz at the slow corner while the phases bench stops at 992 MHz.
     - serious
     - clkbuf, phasegen and divider must count exactly at the highest band frequency that the vco bench finds at each corner.
     - Rows divider_exact (1.4 GHz, every corner, N = 16 and 31), divider_exact_top and phases_top (2 GHz and 1.8 GHz at the fast corner, whose top band reaches 1.73 GHz). Each count runs at two step ceilings, and rows divider_step_agreement and divider_step_agreement_top require the two counts to agree.
   * - A5
     - Spacing and duty bind on the extracted layout, but the phases deck only reads the schematic.
     - serious
     - A configuration of kind analog runs the phases deck on the extracted phasegen. Spacing and duty stay pending until it passes.
     - signoff/phasegen.toml (DRC, LVS, extraction and row drawn_spacing at every corner), and the spacing and duty rows of signoff/leyphase.toml, which simulate the extracted phasegen with 20 mismatch samples since phasegen has its layout key there. Closed by the clean-clone sign-off run named in the README.

Review of the changes
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - With a 5 % drift reserve, a target of 640 MHz fails the top guard of band 4 and the bottom guard of band 5, so the search steps between them for ever. One extra step costs 2.6 us and takes cold lock to 11.2 us.
     - blocking
     - The overlap must be at least (1.04 + d)(1.02 + d) - 1 of the band top for drift d. Allow one step at most, then keep the better-centred band or set cal_fail. Use a 32-cycle band count below N = 24.
     - Logic bench band-step cases and the model rows lock_time and retune. The overlap rule with the measured drift is open (vco-drift).
   * - B2
     - With capture on the falling edge, the window count is exact for any phase error under 15.6 ns, so the gear drops with 9 degrees left and normal-gear settling takes acquisition to 10.2 us.
     - serious
     - Drop the gear after a fixed dwell, and state the window length. The dwell is 150 reference cycles, because 90 left the model's cold starts at up to 10.9 us at the slow corner.
     - Logic bench and model rows lock_time and retune.
   * - B3
     - The pfd release by a flop on the reference clock races the reference through its own analog path, so UP can still be set for a whole period.
     - serious
     - Release the pfd from a falling-edge flop, half a reference period from both edges. The divider keeps a release of its own on the rising edge before, so that its first feedback edge still lands near a reference edge.
     - Logic bench, and the model test of a held pfd with the divider running. A loop run from the hold state is *not built*.
   * - B4
     - The first feedback edge after release lands up to one VCO period plus the divider latency late, about 42 degrees at N = 16 at the slow corner, against a 15 degree budget.
     - minor
     - Budget the worst start error, or shorten the first divider cycle.
     - Model rows lock_time and retune, whose divider gives its first edge N VCO cycles after its release.
   * - B5
     - In closed loop vctrl can overshoot vhi by 80 mV on band 7, above every frequency the count tests use.
     - minor
     - Test the divider at the pump's upper compliance on the chosen band.
     - Rows divider_exact and divider_exact_top. With the redesigned VCO the top bands at tt and fast exceed the tested frequencies, and a test at the pump's upper compliance is *not built* (top-speed-count on the pending list).
   * - B6
     - The drawn phasegen is re-read only by the phases deck, not in the loop or in the top-speed count test.
     - minor
     - Use the extracted phasegen in the loop deck and in the count test.
     - The loop bench (its ten transistor cycles, and its runs in lock at tt) and row phases_top take the extracted phasegen from the layout key. The vco bench keeps the schematic phasegen as its clock load (D3 below). Closed by the clean-clone sign-off run named in the README.
   * - B7
     - A full search on every write of N runs the phases up to 167 MHz at tt for about 8 us.
     - minor
     - The ADC ignores its clocks while busy is set.
     - Datasheet note (*not written*).

Review of the first closed loop
-------------------------------

The landed design was reviewed once the loop locked at every corner, with a clean-clone CI run and scratch simulations of the failing cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - C1
     - A .noise run of v2i with bias at tt and vctrl = 0.828 V (band 6, 992 MHz) gives 73 nV/rtHz on nstarve at 1 MHz, a third from the nstarve diode mirrored 4 x and 12 x into the ring and most of the rest from the 30 uA floor. Through Kvco R = 459 MHz/V x 20 kOhm that is about -74 dBc/Hz at 1 MHz against -91 dBc/Hz, and about 67 ps rms in the calibrated loop.
     - serious
     - The v2i forces vctrl across 5 kOhm with an 80 um lvt device whose gate line drives the ring PMOS directly, the NMOS starve line comes from a W = 96, L = 12 diode at 1:1, and the floor current is a tenth of vdd across a res_high_po, low-pass filtered near 50 kHz. The current path then gives -98.5 dBc/Hz at 1 MHz.
     - Jitter estimate in the model bench at tt (row jitter), with its table by source in the README.
   * - C2
     - The kit's MIM model has no bottom-plate parasitic. The seven bank plates hold about 72 fF, 65 fF of which stays on n1 in band 7, so at the slow corner band 7 tops out near 1025 MHz, under the 1032 MHz that the search needs at N = 31.
     - serious
     - Every bank unit carries its estimated bottom-plate capacitance to vss, the two largest units grew to 5 pF and 2.3 pF, and the v2i's line capacitor has its bottom plate on vdd.
     - vco rows at every corner and the project's row vco_high_cold.
   * - C3
     - The divider bench ran with bypass and loose truncation and charge tolerances and a 71 ps step ceiling at 1.4 GHz, where a TSPC evaluate at ff takes 40 to 50 ps. Its miss at the fast corner came from the bench, and its passes proved nothing.
     - serious
     - The option line is gone, the step ceiling is a fortieth of the input period, and the deck counts again at an eightieth. The miss was the bench's, not a race in the cell.
     - Rows divider_exact and divider_exact_top, and the project's rows divider_step_agreement and divider_step_agreement_top, at every corner.
   * - C4
     - The two-run route was justified by a 250 ns trim run that the bench no longer makes. The ten transistor cycles cost 0.78 to 1.16 CPU s/ns, so a whole run takes 23 to 34 CPU minutes and a corner's two runs 48 to 59. spur_loop came from the behavioural clock, which has no v2i load on vctrl.
     - serious
     - The whole transistor loop was measured at every corner (25, 22 and 43 CPU minutes a corner at tt, slow and fast), so tt and slow ran the whole loop on transistors and only fast took the two-run route. With the drawn phasegen and the rebuilt pump it took 46.9, 42.2 and 61.3 CPU minutes a corner on the present machine, so slow took the two-run route too, and later tt as well (F1 of the third table). The spur at tt comes from a transistor run in lock.
     - Loop bench at every corner (rows lock_typical, lock, spur_loop, power), `make loop-transistor`, and the route table in the README.
   * - C5
     - The transistor check needed only a positive first error and a smaller last one, so a v2i pole inside the loop bandwidth or a divide-by-17 at N = 16 still gave locked = 1.
     - serious
     - On the two-run route the ten transistor errors must follow the settling run's first ten within 20 % of the initial error, and every interval between feedback edges must hold exactly N clock edges. The whole route counts the clock the same way.
     - Loop bench (locked, follow_deviation_pct, clock_count_min and clock_count_max) and the tests of the loop check.
   * - C6
     - Every spacing test skewed one phase, which gives an equal and opposite pair, so a signed spacing error passed every test and read 4.5 ps where ph1 at +9 ps and ph2 at +4.5 ps give 9 ps. The calibration code had no test.
     - serious
     - Spacing cases with two skews of one sign, lock, power and threshold cases, and hand-worked calibration tables for calibrate and for the logic.
     - `make test` (test_measure, test_calibrate, test_logic) and the logic bench.
   * - C7
     - A hand estimate gives 0.84 dB of peaking at the fast corner, and 0.91 to 0.97 dB at N = 23 on band 1, where the local slope at lock is 0.86 of the two-point slope.
     - minor until measured
     - Measured by the model with the local Kvco at lock: 0.90 dB at fast (N = 25, band 0), a margin of 0.10 dB, under the 0.2 dB that asks for a fix. The gain count at two taps either side of the target is not built yet and stays on the pending list.
     - Row peaking in the model bench at every corner.
   * - C8
     - At ss, 1.71 V and -40 C the vco bench gave 1015 MHz at the top of band 7, under the 1032 MHz that the search needs at N = 31, before the bottom plates of C2. The ring is slower cold than hot at ss and low supply.
     - serious
     - The redesigned VCO was sized at ss, 1.71 V and -40 C, where band 7 now reaches 1371 MHz.
     - The project's row vco_high_cold (slow corner at -40 C, at least (1.04 + 0.22) x 992 MHz).
   * - C9
     - The loop table gave absolute times as settle time after enable. The behavioural divider ignored rstb and had 1 ps delays against 145 to 251 ps on transistors. The vco bench loaded clk with 40 fF instead of the divider and phasegen. A simulator log was committed.
     - minor
     - The loop table gives settle time from the pump enable. The behavioural divider is held by rstb and takes its delay from a transistor divider deck at the corner. The vco bench loads clk with the transistor divider and phasegen. The log is removed.
     - Loop bench (divider_delay_ps, settle_time_us) and vco bench.

Findings of the drawn phase generator and the corner crossings
--------------------------------------------------------------

These came from runs, not from a review: the extracted phasegen in the benches, and each block's shortest bench at the corner crossings of Design failures, Corner crossings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The drawn next-state nets carry 10 to 20 fF against the 1 to 2 fF that the schematic estimated, so the extracted counter divided by 9, 10 or 14 at slow, 992 MHz and miscounted at fast, 1.8 GHz.
     - blocking
     - Three cell rows with the next-state gates between the stages they join, and the tap inverters, nextb inverters and nor and aoi gates at four times their first width.
     - Rows spacing, duty_low, duty_high and phases_top on the extracted phasegen, and drawn_spacing in signoff/phasegen.toml.
   * - D2
     - With the drawn wire on the flop outputs the phases stayed high longer, 50.94 % at slow and 51.45 % with the wiring doubled, because z fell through a 2 um stack.
     - serious
     - XM8 and XM9 of the flop are 4 um wide.
     - Rows duty_low and duty_high, and the project's stretch rows wireload_duty_low and wireload_duty_high.
   * - D3
     - With the extracted phasegen as the clock load, the vco bench's sweep at fast found no operating point and its transient operating point had not finished after 30 minutes.
     - serious
     - The vco bench loads clk with the schematic phasegen and the 3 fF that the extraction puts on clk. The loop bench and the phases rows keep the extracted phasegen.
     - vco rows at every corner.
   * - D4
     - At ss, 1.71 V, -40 C and at ff with res and cap high, the model's cold start and retune take 11.7 to 13.4 us or do not lock, because the pump leaves about -0.8 fC a reset event, a static offset of 63 to 83 ps against the 87 ps window.
     - serious
     - Four attempts on the pump's switches and their drive, recorded in Design failures, Pump, iref, filter and preset, cut the charge at mid-window only, because it followed the dump follower's offset from vctrl. The fifth, a folded-cascode follower within 1.3 mV of vctrl and one input for each switch pair, leaves +0.07 to -0.06 fC (lock_time_cold 9.20 us, retune_cold 8.95 us in the model bench).
     - The project's rows lock_time_cold and retune_cold, and a scratch run of the model bench at the seven crossings on the new pump (Design failures, Corner crossings), where every cold start and step locked within 9.79 us.
   * - D5
     - At ss, 1.71 V with res and cap low the counted gain asks for pump codes above 15, and at ff, 1.89 V, -40 C with res and cap high N = 16 asks for one below 0, so cal_fail is raised although the clamped code locks.
     - minor
     - A wider pump code range or a constant that follows the band. *Not built*.
     - The pending item crossing-calibration.
   * - D6
     - With every wiring capacitor of the drawn phasegen doubled, the spacing at slow, 992 MHz reaches 6.4 to 23.5 ps over 20 mismatch samples, against 0.8 to 4.8 ps as drawn. Without mismatch the error sits at ph0, which comes from the complement flop of stage 1, whose data passes through q4, the nor gate and the nextb inverter, and keeping those nets at their drawn wire while the rest doubles gave 2.0 ps (scratch run on the extraction with those gates at twice their first width).
     - minor
     - Each complement flop has a next-state gate of its own in place of the nextb inverter, and stage 3 reads four minimum inverters so that every one of the 256 states returns to the cycle (E4).
     - The project's stretch rows wireload_spacing, wireload_duty_low and wireload_duty_high.
   * - D7
     - The drawn bench of phasegen drove it through a clkbuf with no layout, so drawn_spacing was never measured.
     - minor
     - The phasegen configuration lists phasegen alone, and the phases deck includes clkbuf's schematic where the configuration does not list it.
     - Row drawn_spacing in signoff/phasegen.toml.

Findings of the routed logic, the planted faults and the release
----------------------------------------------------------------

These came from the flow, the fault and the loop runs, not from a review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The kit's half-adder mapping made the increment of the pcnt Gray counters a ripple carry, 0.27 ns short of the 3.65 ns pcnt period at the slow corner after the clock tree.
     - serious
     - Adders are left to ABC in the flow's configuration. The RTL is unchanged.
     - Rows route, setup_slack and hold_slack of the flow bench.
   * - E2
     - A designer draws the pfd's first UP pull-down at the 0.5 um length of the weak latch devices beside it. UP then rises 17 to 43 ps late, the reset pulse at the pump falls to 140 ps at tt and 115 ps at fast, and a dead zone returns.
     - serious
     - The device stays at minimum length and is weakened by its width.
     - Row pfd_reset_short and the planted fault pfd_long_up_pulldown.
   * - E3
     - A switched-out bank unit floated on its bottom plate, so the tops of bands 1 to 7 moved by up to 2.1 % with the ring's start-up state.
     - minor
     - An NMOS across each unit, on while the unit is out, sets the plate within about 10 ns at tt.
     - The vco rows at every corner. The kick comparison was a scratch run at tt.
   * - E4
     - With per-flop next-state gates fed by the taps alone, the true and complement halves of a stage could disagree for ever, and 220 of the 256 states never returned to the cycle.
     - blocking
     - Stage 3 also reads minimum inverters on q2, qb2, q3 and qb3, and every state returns within nine clocks.
     - A scratch enumeration of the logic, and a scratch phases run started with every flop output high. No bench starts the counter from an illegal state.
   * - E5
     - Started from the hold state with the logic's release sequence, the transistor loop at tt, N = 31 had not locked after 2.5 us and agreed with the model only to 18.7 %, because the model adds the reset-event charge of the normal gear while the wide gear's event charge is about -2 fC.
     - serious
     - The model takes the pump's charge per compare in each gear (F3 and F5 of the third table). make loop-hold at tt, N = 31 on commit 2d9a731 then locked 1.59 us after the pump enable and agreed within 8.17 %. CI keeps the trimmed preset start for its CPU.
     - make loop-hold, outside CI.
   * - E6
     - The ring slows by up to 22 % from -40 to 125 C at the same band and control voltage, so the band guard that the drift rule asks (56 %) is met only at fast.
     - serious
     - Three attempts on the ring's devices and the floor current are recorded in Design failures, VCO. *Out of reach* with this ring, and the logic keeps a drift reserve of 3 %.
     - The project's row band_drift_guard (out of reach, pending).
   * - E7
     - The model gives 0.90 dB of peaking at fast (N = 25, band 0), 0.10 dB inside the peaking row.
     - minor
     - None. The figure is inside the plan's budget of 0.92 dB.
     - Row peaking at every corner.
   * - E8
     - CI took more than 200 CPU minutes. The extracted phasegen costs half of every whole transistor loop run (214 against 102 CPU s for 0.3 us at tt, N = 16), and the 121 runs of the phases bench took 22 to 30 s each.
     - serious
     - KLU in the phases, block and model decks, the divider counted over 10 N cycles, and the two-run route at slow. A coarser step in the phases deck or in the loop moved the figures and was not kept.
     - The CPU report of .ci/run, and the pending item ci-cpu while CI stays over 200 CPU minutes.
   * - E9
     - On the two-run route at fast, N = 16 the settling run's error held near -95 ps for about 0.5 us before it came inside 87 ps at 1.35 us, while the whole transistor loop at the same corner settled 0.22 us after the pump enable.
     - minor
     - The settling run lasts 2.4 us and 33 cycles after enable. The hold is the behavioural route's and is not traced.
     - Rows lock_typical and lock at fast, and `make loop-transistor`.

Review of the built IP
----------------------

The third review read the netlists, the logic, the layout and the jitter estimate, and ran them at corners and in states that no row had used. Each line gives the run that now covers the finding. Figures of this table are from the runs named in Design failures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - CI took 225.9 CPU minutes on the AMD EPYC and 523 on an Intel Xeon at 2.0 GHz, so a 2-core machine would not finish within CI's 120 minutes. The loop's two-run route spent more on its behavioural settling run than on its ten transistor cycles, each loop run repeated the whole model bench, the phases runs wrote 42 VCO periods, the flow's detailed routing took 21 of 27 minutes, and the jitter estimate ran outside the one condition that judges it.
     - serious
     - Loop decks save only what they write, and the loop's model runs measure only what a step run reads. The phases deck writes one settled cycle, the vco sweeps stop at their last counted edge, the divider reports its CPU once, the flow pads its cells and reuses global routing's pin access, the pfd and pump transfer compares every 10 ns, and the jitter estimate runs once. Then tt took the two-run route, each settling run ends at the first fixed check that finds lock with the full run's verdict, and the model's step runs measure one gear. The clean-clone CI on ca7ad72 under `taskset -c 0,1` took 93.4 minutes of wall time and 182.8 CPU minutes (*CPU figure not met*).
     - The CPU report of .ci/run, by bench and with the processor, the README's CPU section with the 2-core run, and the pending item ci-cpu while CI stays over 85 CPU minutes on the AMD EPYC.
   * - F2
     - Clearing bias_en left the ring running at 587 MHz on 2.85 mA, and with vctrl at 0 still 111 to 124 uA flowed in the vir string, the v2i divider and the pump's dump follower.
     - serious
     - bias_en reaches iref, preset, v2i and ring. Every floating gate line is clamped, both resistor chains are switched, and the ring is parked with its output high.
     - The project's rows powerdown_edges and powerdown_current at every corner (power-down bench), and the planted fault v2i_clamp_on_wrong_node.
   * - F2b
     - The v2i floor gate, filtered near 50 kHz, starts from 0 V at power-up, so the first band count sees the VCO 9.1 % slow at tt and the floor arrives during acquisition.
     - serious
     - A pulse of about 0.5 us after each enable bypasses the filter while a faster amplifier charges the gate. The first count is within 0.05 %. After the step from vhi to vlo the gate still drops about 3 mV through the overlap capacitance of XNF2, and the count reads up to 0.62 % slow. Two cancelling capacitors were tried and not kept (*not fixed*, Design failures).
     - The project's rows startup_first_count_pct and startup_after_step_pct at every corner (start-up bench), the second pending.
   * - F3
     - Through the pfd the pump gives 1.36 times its DC current a picosecond near lock at tt, which the model and calibration did not take.
     - serious
     - Confirmed at every corner (1.27 to 1.42). The model bench measures the charge per compare against offset through the pfd and pump in each gear, and the model takes its gain from it. The unit current went from 0.50 to 0.43 uA (15 iref segments).
     - Rows bandwidth_low, bandwidth_high and peaking on the measured gain, and the project's row agreement_small_step (100 ps reference step in lock, tt, N = 31).
   * - F4
     - The model's calibration searched at 1.04 x 2N with a 2 % guard, while the logic searches at (1.04 + d) 2N with (2 % + d), so at tt, N = 19 and 23 the rows judged a band that the logic does not choose.
     - serious
     - The model takes band, code and tap at every N from the Verilated logic.
     - The model's analyze output prints band, code and tap for each N, and rows bandwidth_low, bandwidth_high and peaking judge them.
   * - F5
     - The agreement row compared only the normal gear, while every acquisition runs 150 cycles in the wide gear.
     - serious
     - The model bench measures the charge per compare in each gear, and the typical N = 16 whole run starts in the wide gear.
     - The project's row agreement_wide, and make loop-hold outside CI (locked at tt, N = 31, agreement 8.17 % on commit 2d9a731).
   * - F6
     - No acquisition timeout, lock claimed without a reference, and a reset test that gave its counters no reset edge.
     - serious
     - A 10 us acquisition timeout, a reference watchdog in the pcnt domain with its crossing constrained, and a reset test that drops rstb after time 0 and counts unknowns at seven points.
     - Rows logic_bench, logic_cases and reset_test (cases late_lock_flagged, late_lock_with_relock, reference_gap_flagged, reference_gap_with_relock, reference_gap_in_search), and the flow rows.
   * - F7
     - The phase generator's rails were one met1 strip a row fed from one end, so the RC extraction gave 5.17 ps of spacing at slow against 0.84 ps capacitance-only.
     - serious
     - Straps on met2, met4 and met5 with both ends fed, and MOS decoupling in the margins. RC at slow gives 2.41 ps. The wire-load doubling leaves the vdd-vss capacitor out.
     - `make phases-rc` outside CI, row drawn_spacing, and the project's stretch rows wireload_spacing, wireload_duty_low and wireload_duty_high.
   * - F8
     - The VCO moves 441 MHz/V with vdd at tt, 990.6 MHz, and the datasheet states no supply sensitivity.
     - serious
     - The vco bench prints the pushing at the lock points of 512 and 992 MHz at every corner (452 MHz/V at tt, 992 MHz), and the datasheet states it with the ripple that 2 ps of jitter allows. A regulator and a ring resized for its rail were built and run outside the IP, and cut the pushing at DC to 1.1 to 1.5 MHz/V at tt, but their noise, start-up and rejection above 1 MHz are not yet good enough for the IP (*not built*, Design failures).
     - The vco bench's pushing figures, and the pending item supply-pushing.
   * - F9
     - The jitter estimate dropped every kit resistor's noise, the 2 ps phase generator budget had no stated basis, and the second kick plan was said to interleave the first.
     - minor
     - The reader takes the onoise_r columns, the budget's basis stands beside it, and the text says that the second kick run repeats the first one's phases. The pump code range at the crossings is not widened.
     - Row jitter at tt, `make test` (test_jitter with a resistor case), and the pending item crossing-calibration.
   * - F10
     - The gear drop kicked the pump bias lines by 40 mV and the error to -192 ps (slow, N = 31).
     - serious
     - Idle pump groups park into dump, and the follower keeps its gear current.
     - Row gear_drop_error and the model's drop table.
