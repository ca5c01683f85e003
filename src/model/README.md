# Loop model

The loop model is an event-driven simulator of the whole Leyphase loop around its logic. It takes every block parameter from transistor runs at the same corner (benches/model.sh) and advances from one event to the next: ref, fb and pcnt edges, the end of each PFD reset pulse, the bias becoming ready, and actions that a bench schedules. The logic sees every ref, fb and pcnt edge through the interface of logic.hpp, and its controls are applied as soon as it has been evaluated.

## Equations

The filter holds vctrl on C2 and vint on C1, with R between them (R in gear when gear is high), and while hold is high the preset drives vint from the tap through its switch resistance and vctrl from vint through the second switch. Between events the drive is constant, so the two-node state is advanced exactly with the matrix exponential of its 2 x 2 system, which stays exact with the singular matrix of a floating filter.

The pump adds its UP current while UP is high and removes its DN current while DN is high, at the code, the gear and the present vctrl. vctrl is held within the range of the pump table (0.22 to 0.73 vdd, the pump's matched range). At either end the pump gives only the current that R draws, so a target beyond the VCO's reach leaves vctrl at the end and never locks. The real pump reaches a little further before its current falls, so the model is pessimistic there. Currents are interpolated over vctrl and linearly over the code between the measured codes 0, 8 and 15.

Near lock the pfd and pump deliver more charge per picosecond of phase error than the DC current gives. At tt the pfd's output pulses differ by about 1.18 times the offset within 20 ps, and a 250 ps pump pulse gains about 1.17 times the DC current per picosecond of width, because the pump's current has not settled so soon after its switches turn. The bench therefore measures the net charge of one compare through the real pfd and pump (benches/model/pfdpump.sp) against the offset of fb from ref, in both gears, with vctrl held at 0.475 vdd. At the end of each reset pulse the model adds to C2 the measured charge at the compare's offset less the DC currents over the two pulse widths, so that a compare at the transfer's vctrl gives exactly the measured charge. Beyond the measured offsets that excess holds its end value. At other codes and at other vctrl the excess is scaled by the mean current.

The pump may also take time to settle after the gear drop. A source that turned off at the edge would change the gate charge on the bias lines pbias_cp and nbias_cp, which creep back over about a microsecond, and until then each compare would deliver more charge than the settled normal gear. The bench therefore measures each compare's excess across the drop through the real pfd and pump (benches/model/geardrop.sp). The deck starts in the wide gear at its operating point with ref and fb aligned at 32 MHz and vctrl held at 0.475 vdd, and drops the gear 0.5 ns after a reference edge, as the logic's output does in the loop bench. The excess of a compare is its charge less the mean of the last 8 compares of the run, 2 us after the drop, and those 8 are not part of the table. The compare on the drop edge still runs in the wide gear, so its excess is the wide gear's charge over the normal gear's. Once gear falls with the pump enabled, the model adds to the charge of each compare

Q_drop = X(c, t)

where X is the measured excess, linear in t between the measured times and linear in the code c (clamped to 0 to 15) between the measured codes, and t is the time of the compare's later edge after the reference edge on which gear fell. Beyond the last time of the table nothing is added, so the file is refused unless every row of the table ends within 0.05 fC of zero. The excess stops when gear rises or the pump is disabled, and it is not scaled with vctrl or the mean current. The bench prints the largest excess after the drop compare as pump_drop_excess_max_fc.

The VCO frequency is a monotone cubic through the measured points of each band (six points over vctrl = 0.25 to 0.70 vdd), extended by its end slopes. The ring sees vctrl through one pole whose time constant is taken from an ac run of the V-to-I converter and interpolated over vctrl. The phase is integrated by three-point Gauss-Legendre quadrature over steps of at most 0.5 ns, and the crossings that the divider and the phase generator wait for are solved by Newton steps inside a step.

A run can set the die temperature over time, and the VCO then follows it. The frequency at band b, vctrl v and temperature T is

f(b, v, T) = f_table(b, v) x (r_lo(b, T) + (r_hi(b, T) - r_lo(b, T)) x (v - v_lo) / (v_hi - v_lo))

where f_table is the cubic at the bench's temperature, v_lo and v_hi are the first and last vctrl of the table (0.25 and 0.70 vdd), and r_lo and r_hi are the measured band ends at T over those at the bench's temperature, each linear in T between the three measured temperatures. The VCO therefore meets every measured band end exactly and is unchanged at the bench's temperature. A temperature outside the measured ones is refused. Every other block keeps its values at the bench's temperature.

The divider gives fb every N = 16 + p VCO cycles plus its measured delay. It is held in reset while div_rstb is low, and its first edge after release comes after the measured latency in VCO cycles. pcnt toggles every four VCO cycles once phase_rstb is high. The VCO and the pump run only after the measured bias start time has passed since bias_en rose. The PFD is cleared while pfd_rstb is low.

## Parameter file

The bench writes params.txt in its run folder as `name = value ...` lines. Every key below must be present exactly once, except that a file holds either the pump_transfer keys or the pump_event keys, never both, that vco_bands and pump_gears may narrow the VCO and pump rows, and that a file for the step command may leave out bias_start_s and the pump_drop keys. An unknown key, a missing value or a value that is not a number is an error. A file with the pump_event keys gets the DC mean current as its small-signal gain and the normal gear's event charge in both gears. A file that lists some bands in vco_bands holds the VCO rows of those bands alone, and one that lists a gear in pump_gears holds the pump and transfer rows of that gear alone. A command that reaches any other band or gear stops with an error. The band ends over temperature (vco_table_temp_c, vco_temps_c and vco_ends_bandB_hz) are given all together or not at all. The three temperatures must rise and include vco_table_temp_c, every frequency must be positive and rise from vlo to vhi, and the ends at vco_table_temp_c must equal the first and last points of vco_bandB_hz within 1 ppm.

The bench writes such a file for the step command (MODEL_SCOPE=step). It holds the bands up to the band of the step (MODEL_BAND), the gear of the step if MODEL_GEAR is set, no bias start time, since a step run starts with the bias ready, and no gear drop table, since a step run holds its gear. Every other command refuses a file without bias_start_s or the pump_drop keys.

| key | contents |
|---|---|
| vdd, reference_hz | supply (V) and reference frequency (Hz) |
| filter_r_ohm, filter_r_gear_ohm, filter_c1_f, filter_c2_f | filter at the corner |
| pump_vctrl_v | vctrl points of the pump table |
| pump_codes | measured codes, 0 and 15 included |
| pump_up_a_gearG_codeC, pump_down_a_gearG_codeC | current magnitudes (A) at each point |
| pump_transfer_offset_s | offsets of fb from ref (s), rising, at least one on each side of 0 within 25 ps |
| pump_transfer_codes, pump_transfer_vctrl_v | codes and vctrl of the transfer |
| pump_transfer_c_gearG_codeC | net charge of one compare (C) at each offset |
| pump_event_codes, pump_event_charge_c, pump_event_width_s, pump_event_vctrl_v | net charge of one 250 ps reset event per code in the normal gear, only in a file without the transfer |
| pump_drop_time_s | time of each compare after the reference edge on which the gear falls (s), rising from 0 |
| pump_drop_codes | measured codes of the gear drop, 0 and 15 included |
| pump_drop_excess_c_codeC | charge of each compare beyond the settled normal gear (C) at each time, ending within 0.05 fC of zero |
| pfd_reset_s | reset pulse width |
| divider_delay_s, divider_latency_n, divider_latency_cycles | fb delay after fin, and VCO cycles from release to the first fb |
| preset_taps, preset_tap_v, preset_r_vint_ohm, preset_r_vctrl_ohm | tap voltages and switch resistances |
| bias_start_s | bias start time after bias_en |
| v2i_vctrl_v, v2i_delay_s | V-to-I lag as one pole over vctrl |
| vco_vctrl_v, vco_bandB_hz | VCO table for bands 0 to 7 |
| vco_bands | optional: the bands that the VCO table holds, all eight when it is left out |
| pump_gears | optional: the gear that the pump and transfer rows hold, both when it is left out |
| vco_table_temp_c | optional: temperature of the VCO table (C), the bench's own |
| vco_temps_c | optional: three rising temperatures of the band ends (C), vco_table_temp_c among them |
| vco_ends_bandB_hz | optional: f(vlo) and f(vhi) of band B at each of vco_temps_c in turn (six values), for every band of the table |

With MODEL_TEMPERATURE=1 (`make temperature-sweep`, outside CI) the model bench writes the band ends in the whole scope (MODEL_SCOPE=all) from benches/model/vco_temps.sp, and runs the sweep command after the lock runs. That deck measures vlo and vhi of every band at -40 and 125 C and at a third temperature, which is the bench's own if it lies between them and 27 C otherwise, at the bench's process, supply and res/cap corner, setting the temperature with `option temp` between runs. At the bench's own temperature it measures vlo and vhi of bands 0 and 7 again, each from the estimate that the VCO deck started that point from, because a frequency read over 14 cycles moves by about 0.1 % with the estimate that places the window. The bench fails unless those four points agree with the VCO deck within 0.1 %, which shows that the temperature set between runs takes effect. The keys at the bench's own temperature then hold the VCO deck's points.

## Tool

| command | what it does |
|---|---|
| `model check PARAMS [step]` | reads and checks a parameter file for every command, or for the step command alone when step is given |
| `model analyze PARAMS TABLE` | the logic's band, pump code and tap at every N, and bandwidth, peaking and spur, with one row per N and band in TABLE |
| `model point PARAMS N` | loop values at the lock point of N on the logic's band and code, in the names that benches/jitter.sh reads |
| `model step PARAMS n=N band=B code=C gear=G vctrl=V vint=V ppm=F phase_ps=P cycles=K` | fixed controls, pump enabled, no logic: the phase error at each reference edge |
| `model lock PARAMS TABLE` | cold start at every N and N steps around the Verilated logic |
| `model trace PARAMS N` | one cold start at N around the Verilated logic: at each rising reference edge the time, VCO frequency, filter voltages, the logic's controls and status, and the phase error at the pfd |
| `model sweep PARAMS TABLE` | the die temperature swept out and back after a lock at either end of the range, at N = 16, 23 and 31 around the Verilated logic, with one row per sweep in TABLE |

The step command is the model side of the agreement with the transistor loop. The VCO table is scaled so that the VCO runs F ppm off N x 32 MHz at the starting vctrl, and fb is placed P ps late at the first reference edge, which is t = 0 and is the first edge that the enabled pump sees. Each output line holds the time of a reference edge and the phase error (fb minus ref) in ps.

The linear rows use the continuous-time loop with the third pole of C2 and the V-to-I pole, the small-signal pump gain at the lock point, and the local slope of the VCO curve there. The gain is the slope of a least-squares line through the transfer within 25 ps of zero, taken as a ratio to the mean of UP and DN at the transfer's vctrl and applied to the mean current at the lock point. The table of analyze gives both the DC mean (icp_ua) and the gain (gain_ua), and `model point` gives the gain as icp_a, since the jitter estimate shapes its loop with it. The band, pump code and tap come from the Verilated logic. For each N the model runs a cold start around the logic until the pump is enabled, and reads the result register, the two gain counts and cal_fail. The model has no search, guard or code rule of its own, so the rows always judge the calibration that the logic performs on the model's VCO and preset. bandwidth_min_mhz, bandwidth_max_mhz and peaking_db are taken over the band that the logic chooses for each N, and analyze prints that choice and its figures as band_nN, icp_nN, tap_nN, bandwidth_mhz_nN and peaking_db_nN.

The usable_* figures repeat the rows over every band that the logic keeps without cal_fail when the band is written to its override register with auto_band clear, which shows the margin if a neighbouring band is chosen. On such a band the logic counts the band, sets the code and tap from its counts, and sets cal_fail only when the target lies outside the counts or the code falls outside 0 to 15. The spur takes the largest local gain of any of these bands with the largest net charge of a compare at zero offset of any code in use, as a charge impulse each reference cycle into the filter impedance.

## Temperature sweep

The sweep command needs the band ends over temperature. For each of N = 16, 23 and 31 it makes a cold start with the die at the lowest measured temperature, and 16 us after the release of reset, when the loop has locked, it sweeps the die to the highest temperature at 1 C/us and back, then holds the die at the start temperature for 12 us. It does the same from the highest temperature. Each of these six runs is made with relock clear and with relock set, so there are 12 sweeps. With relock clear the logic only flags a loss, which shows whether the status register reports it. With relock set the logic calibrates again, which shows whether the loop recovers by itself.

A sweep needs lock at its start, both by the phase error (within 87 ps for 64 cycles) and by locked set with lost clear. A loss is the phase error at the pfd passing 1 ns. The model's lock tolerance of 87 ps is not used here, because at 1 C/us the loop tracks the drifting VCO with a steady error of up to about 260 ps at tt and no slip, and a real die warms far more slowly. The loop regains lock when the error stays within 1 ns for 64 cycles. The loss is flagged when the status shows lost set and locked clear between the last lock and the regain, and a flag before the loss counts as immediate. A sweep fails if it starts without lock, or if any loss is not both regained and flagged within 10 us. The recovery time of a loss is the later of the two, or the time to the end of the run when either is missing.

| figure | contents |
|---|---|
| temperature_sweeps | sweeps run (12) |
| temperature_sweeps_failed | sweeps that failed as above |
| temperature_sweeps_unlocked | sweeps without lock at their start |
| temperature_sweep_losses | losses over all sweeps |
| temperature_sweep_tracking_ps | largest phase error while the loop held lock during a sweep |
| temperature_sweep_vctrl_margin_mv | least distance of vctrl from either end of the pump's range during any sweep that started in lock |
| temperature_sweep_worst_us | longest recovery of any loss, 0 without a loss |
| temperature_sweep_worst_n, _start_c, _relock, _lost_c | N, start temperature and relock of that sweep, and the die temperature at the loss (printed only after a loss) |

TABLE holds, for each sweep, N, the start and turning temperatures, relock, lock at the start, the band, the number of losses, and for the loss with the longest recovery its time from the sweep start (us), die temperature, regain and its delay, flag and its delay, and recovery time, then whether the sweep failed, locked and lost at the end of the run, the largest tracking error (ps), and the lowest and highest vctrl during the sweep (V).

## Linking the logic

The Makefile builds the tool with `MODEL_LOGIC`, which names the sources that define `model::make_logic()` (scenarios.hpp). By default these are the Verilated logic and its adapter (src/logic/model_logic.cpp). src/model/no_logic.cpp returns no logic. test_model is built with it, and the tool can be, with `make tools MODEL_LOGIC=src/model/no_logic.cpp MODEL_FLAGS=`. Such a tool can't choose a band, code or tap, so `model analyze`, `model point`, `model lock`, `model trace` and `model sweep` print no figure and exit with status 3, and the model bench fails at its linear analysis. Only `model check` and `model step` work without the logic.

A bench of its own runs the loop as below. The ctrl bits are enable = 1, auto_band = 2, auto_pump = 4 and relock = 8.

```cpp
model::Params params = model::read_params("params.txt");
auto logic = model::make_logic();
model::LockResult cold = model::cold_start(params, *logic, 27, 16e-6);

// the logic's band, code and tap at N = 27, with a fresh logic
model::Calibration chosen = model::calibrate(params, *model::make_logic(), 27);

// or step by step
model::Loop loop(params, *logic);
logic->set_reset(true);
loop.schedule(model::reset_release, [](model::Logic& l) { l.set_reset(false); l.write(model::ndiv, 27); });
loop.schedule(model::reset_release + 31.25e-9, [](model::Logic& l) { l.write(model::ctrl, 7); });
loop.schedule(12e-6, [](model::Logic& l) { l.write(model::ndiv, 19); });
loop.run_until(30e-6);
model::LockResult step = model::judge(loop, 12e-6);
```

Lock is the phase error at the PFD staying within 87 ps for 64 reference cycles to the end of the run. `Loop::observer` is called after every event, and `Loop::phase_errors` gives fb minus ref at each reference edge.

## Agreement with transistors

The step command was compared with two closed-loop transient runs of the whole transistor deck at tt (every block on the schematic, 52 reference cycles from the pump enable, the reference about 0.9 ns early), from a version of the loop bench that runs the whole loop. The model used the parameters of a model bench run at tt and the run's own codes, preset voltage and lead-in frequency. The largest difference of the phase errors, as a share of the initial error, was as below.

| N, band, code | initial error | lead-in offset | worst difference | without the V-to-I lag |
|---|---|---|---|---|
| 16, 1, 8 | 895.6 ps | +392 ppm | 46.4 ps (5.2 %) at edge 7 | 54.0 ps (6.0 %) |
| 31, 6, 5 | 915.0 ps | +205 ppm | 24.7 ps (2.7 %) at edge 7 | 37.2 ps (4.1 %) |

In both runs the model falls about 20 to 40 ps behind the transistors in the first ten cycles and then settles 10 to 20 ps further past zero. These runs used a model that took the DC mean current as the pump gain and added the normal gear's reset event, before the pfd and pump transfer was measured, so they do not show the present model.

## Not modelled

Noise, the pump's finite output resistance beyond the measured tables, the dependence of the gear drop's excess on vctrl and on the phase offset, the settling after the gear rises, the dependence of the pfd and pump transfer on vctrl and code other than through the mean current, the divider's dependence of its delay on the VCO frequency, and the drift with temperature of every block but the VCO are not modelled. The V-to-I lag is a single pole fitted at 1 MHz, and the VCO table is measured with the ring's clock loaded by 48 fF in place of the divider and the phase generator.
