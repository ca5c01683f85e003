#!/usr/bin/env bash
# Closed-loop bench
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
corner=${SIGNOFF_CORNER:-?}
# A hold start runs the transistor loop from the preset's hold state with the logic's releases. It is not the
# default, because from the tap it needs about 3 us a run against 1.6 us from the trimmed preset.
start=${LOOP_START:-preset}
# Take the two-run route at every corner, since every corner's whole transistor runs cost over 30 CPU minutes.
# In the clean-clone CI on c477b96 (stock ngspice, AMD EPYC) tt took 28.8 and 27.6 minutes for N = 16 and 31,
# and LOOP_ROUTE=transistor on 1e8d352 took 42.2 at slow and 61.3 at fast. LOOP_ROUTE=transistor still runs the
# whole loop at any corner, and a hold start takes it unless told otherwise.
route=fallback
[ "$start" = hold ] && route=transistor
route=${LOOP_ROUTE:-$route}
drop_divider=${LOOP_DROP_DIVIDER:-behavioural}
bin=$root/build/bin

say() { printf 'loop: %s\n' "$*" >&2; }
fail() { say "$*"; exit 1; }
figure() { sed -n "s/^$1 = //p" "$2" | tail -n 1; }
calc() { awk "BEGIN { printf \"%.6g\", $* }"; }

# Take N as a whole number, since signoff may pass 31.0
n=${SIGNOFF_N:-31}
n=${n%.0}
[[ $n =~ ^[0-9]+$ ]] && (( n >= 16 && n <= 31 )) || fail "N = ${SIGNOFF_N:-} is not a whole number from 16 to 31"
case $route in fallback | transistor) ;; *) fail "LOOP_ROUTE must be fallback or transistor, not $route" ;; esac
case $start in hold | preset) ;; *) fail "LOOP_START must be hold or preset, not $start" ;; esac
case $drop_divider in behavioural | transistor) ;; *) fail "LOOP_DROP_DIVIDER must be behavioural or transistor, not $drop_divider" ;; esac
[ "$start" = preset ] || [ "$route" = transistor ] || fail "the hold start runs only on the transistor route"

for tool in leyphase logic_calibrate loopcheck model; do
    [ -x "$bin/$tool" ] || fail "$bin/$tool is missing (make tools)"
done
cd "$dir"

# Fail on an error or a missed initial condition in an ngspice log
check_log() {
    grep -q -E '^(Error|ERROR)' "$1" && fail "ngspice reported an error in $1"
    grep -q -i 'warning.*IC on non-existent node' "$1" && fail "an initial condition missed its node in $1"
    return 0
}

# Time one ngspice run and keep its CPU seconds
TIMEFORMAT='%U %S'
parts=()
run_spice() {
    local deck=$1 log=${1%.sp}.log cpu
    cpu=$( { time ngspice -b "$deck" > "$log" 2>&1; } 2>&1 ) || fail "ngspice failed on $deck (see $log)"
    check_log "$log"
    awk -v cpu="$cpu" 'BEGIN { split(cpu, t, " "); printf "%.2f\n", t[1] + t[2] }' > "${deck%.sp}.cpu"
    parts+=("${deck%.sp}")
    say "${deck%.sp} took $(cat "${deck%.sp}.cpu") CPU s"
}

# Drive a control pin through a source resistance
pin() { printf 'v%s %s_drive 0 %s\nr%s %s_drive %s 1k\n' "$1" "$1" "$2" "$1" "$1" "$1"; }

# Drive a bus of bits, MSB first
bus() {
    local name=$1 width=$2 value=$3 bit
    for ((bit = width - 1; bit >= 0; bit--)); do
        if (( (value >> bit) & 1 )); then pin "$name$bit" '{vdd}'; else pin "$name$bit" 0; fi
    done
}

# Keep the cells of the netlist but those named
cells_without() {
    awk -v drop=" $* " '
        tolower($1) == ".subckt" { skip = index(drop, " " tolower($2) " ") > 0 }
        !skip { print }
        tolower($1) ~ /^\.ends/ { skip = 0 }' "$netlist"
}

# Load the phases as the pll does
clock_loads() {
    cat <<EOF
cph0 ph0 0 100f
cph1 ph1 0 100f
cph2 ph2 0 100f
cph3 ph3 0 100f
cph4 ph4 0 100f
cph5 ph5 0 100f
cph6 ph6 0 100f
cph7 ph7 0 100f
cpcnt pcnt 0 5f
EOF
}

tref=31.25e-9
# The routed logic has no timing yet, so its outputs change 0.5 ns after their reference edge
t_out=0.5e-9
vlo=$(calc "0.25 * $vdd")
vhi=$(calc "0.70 * $vdd")
target=$(calc "$n * 32e6")
step=$(calc "1 / ($n * 32e6) / 50")
say "corner $corner, vdd $vdd V, N = $n, window $vlo to $vhi V, $route route, $start start"

# Count the VCO on transistors at the given bands and control voltages
# The deck holds the oscillator alone. clk carries 35 fF, the divider and phasegen inputs (27 fF of charge
# per rising edge at tt, from a deck of both blocks clocked at 1 GHz) and the 8 fF clock wire of the pll.
# The ring starts slowly at the bottom of the window, so those runs are longer.
vco_count() {
    local deck=$1 bands=$2 points=$3 t_stop=$4 t_from=$5 band bit vctrl
    {
        echo "* loop VCO counts"
        cat <<EOF
.include $header
.include $netlist
.include $root/spice/vco.spice
.options method=trap klu
vsupply vdd 0 {vdd}
vctl vctrl_drive 0 $vlo
rctl vctrl_drive vctrl 100
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
rb2 b2 band2 1k
rb1 b1 band1 1k
rb0 b0 band0 1k
ren vdd bias_en 1k
xbias bias_en ib_v2i ib_amp ib_ring vdd 0 bias
xvco bias_en vctrl band2 band1 band0 ib_v2i ib_amp ib_ring clk vdd 0 vco
cclk clk 0 35f
.ic v(xvco.n1)=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk)
EOF
        for band in $bands; do
            for bit in 2 1 0; do
                if (( band >> bit & 1 )); then echo "alter vb$bit dc = $vdd"; else echo "alter vb$bit dc = 0"; fi
            done
            for vctrl in $points; do
                echo "alter vctl dc = $vctrl"
                echo "tran 5p $t_stop 0 10p"
                echo "wrdata ${deck%.sp}_${band}_${vctrl}.txt v(clk)"
            done
        done
        echo "quit"
        echo ".endc"
        echo ".end"
    } > "$deck"
    run_spice "$deck"
    for band in $bands; do
        for vctrl in $points; do
            frequency=$("$bin/leyphase" frequency "${deck%.sp}_${band}_${vctrl}.txt" 'v(clk)' "$t_from" "$t_stop" \
                | sed -n 's/^frequency_hz = //p')
            [ -n "$frequency" ] || fail "no VCO frequency for band $band at $vctrl V"
            echo "$band $vctrl $frequency"
        done
    done
}

# Calibrate with the logic itself: every band at vhi, then the gain sweeps that it asks for
points=$(awk -v lo="$vlo" -v hi="$vhi" 'BEGIN { for (k = 0; k < 5; k++) printf "%.4f ", lo + k * (hi - lo) / 4 }')
say "counting every band at vhi"
vco_count search.sp "0 1 2 3 4 5 6 7" "$vhi" 16e-9 8e-9 > vco_table.txt
status=3
for attempt in 1 2 3; do
    status=0
    "$bin/logic_calibrate" vco_table.txt "$n" "$vdd" > calibration.txt || status=$?
    [ "$status" = 3 ] || break
    need=$(figure need_band calibration.txt)
    say "sweeping band $need over the window"
    vco_count "band$need.sp" "$need" "$points" 30e-9 18e-9 > "band$need.txt"
    awk 'NR > 1 && $3 <= last { bad = 1 } { last = $3 } END { exit bad }' "band$need.txt" \
        || fail "band $need does not rise with vctrl: $(tr '\n' ' ' < "band$need.txt")"
    # Keep the search's own count at vhi, since the logic reads one point a voltage
    awk -v hi="$vhi" '$2 + 0 != hi + 0' "band$need.txt" >> vco_table.txt
done
[ "$status" = 0 ] || fail "calibration failed (status $status)"
band=$(figure band calibration.txt)
icp=$(figure icp calibration.txt)
tap=$(figure tap calibration.txt)
kvco=$(figure kvco_mhz_per_v calibration.txt)
[ "$(figure cal_fail calibration.txt)" = 0 ] || fail "calibration can't reach N = $n at this corner"

# Start the preset where the swept band crosses the target, with the local slope for the trim
read -r v_start kvco_local < <(awk -v f="$target" '
    { volts[NR] = $2; hertz[NR] = $3 }
    END { for (k = 1; k < NR; k++) if (f >= hertz[k] && f <= hertz[k + 1]) {
              slope = (hertz[k + 1] - hertz[k]) / (volts[k + 1] - volts[k])
              printf "%.5f %.6e\n", volts[k] + (f - hertz[k]) / slope, slope; exit } }' "band$band.txt")
[ -n "$v_start" ] || fail "the target lies outside the swept band $band"
say "band $band, pump code $icp, tap $tap, start $v_start V, Kvco $kvco MHz/V"

# Write a loop deck; the enable time is past the end for an open-loop run
# A hold start keeps the preset on its tap and raises the wide gear at the enable, as the logic does. A preset
# start leaves hold low and the gear in its normal setting, with the filter set by the initial condition, unless
# gear_until names when a wide gear raised at the enable drops. step_at names when the reference moves late.
# A watched deck runs its transient in batch and streams it to a rawfile for run_watched.
loop_deck() {
    local deck=$1 route=$2 v_ctrl=$3 v_int=$4 t_ref0=$5 t_enable=$6 t_stop=$7 t_div=$8 t_pfd=$9 start=${10}
    local gear_until=${11:-} step_at=${12:-} watched=${13:-}
    local step=$step
    # Step the behavioural VCO's routes as at 512 MHz, because its clock edges are breakpoints of their own
    [ "$route" = transistors ] || step=$(calc "1 / (16 * 32e6) / 50")
    {
        echo "* loop run"
        echo ".include $header"
        if [ "$route" = behavioural ] || [ "$route" = divider ]; then
            cells_without phasegen
            echo ".include $root/benches/behavioural/vco.spice"
            if [ "$route" = divider ]; then
                echo ".include $root/spice/divider.spice"
            else
                echo ".include $root/benches/behavioural/divider.spice"
            fi
            echo ".include $root/benches/behavioural/phasegen.spice"
            cat fit.spice
        else
            echo ".include $netlist"
            echo ".include $root/spice/vco.spice"
            echo ".include $root/spice/divider.spice"
        fi
        echo ".include $root/spice/pll.spice"
        cat <<EOF
.options method=trap klu
vsupply vdd 0 {vdd}
EOF
        if [ -n "$step_at" ]; then
            reference_steps "$t_ref0" "$t_stop" "$step_at"
        else
            echo "vref ref_drive 0 pulse(0 {vdd} $t_ref0 100p 100p {0.5 * $tref - 100p} $tref)"
        fi
        cat <<EOF
rref ref_drive ref 200
vdivrst div_rstb_drive 0 pwl(0 0 $t_div 0 {$t_div + 100p} {vdd})
rdivrst div_rstb_drive div_rstb 1k
vpfdrst pfd_rstb_drive 0 pwl(0 0 $t_pfd 0 {$t_pfd + 100p} {vdd})
rpfdrst pfd_rstb_drive pfd_rstb 1k
vphrst phase_rstb_drive 0 pwl(0 0 2n 0 2.1n {vdd})
rphrst phase_rstb_drive phase_rstb 1k
EOF
        # An enable at 0 holds the pump on from the operating point
        if [ "$t_enable" = 0 ]; then
            pin pump_en '{vdd}'
        else
            printf 'venable pump_en_drive 0 pwl(0 0 %s 0 {%s + 100p} {vdd})\nrenable pump_en_drive pump_en 1k\n' \
                "$t_enable" "$t_enable"
        fi
        pin bias_en '{vdd}'
        if [ "$start" = hold ]; then
            printf 'vhold hold_drive 0 pwl(0 {vdd} %s {vdd} {%s + 100p} 0)\nrhold hold_drive hold 1k\n' "$t_enable" "$t_enable"
            printf 'vgear gear_drive 0 pwl(0 0 %s 0 {%s + 100p} {vdd})\nrgear gear_drive gear 1k\n' "$t_enable" "$t_enable"
        elif [ -n "$gear_until" ] && [ "$t_enable" = 0 ]; then
            pin hold 0
            printf 'vgear gear_drive 0 pwl(0 {vdd} %s {vdd} {%s + 100p} 0)\nrgear gear_drive gear 1k\n' "$gear_until" "$gear_until"
        elif [ -n "$gear_until" ]; then
            pin hold 0
            printf 'vgear gear_drive 0 pwl(0 0 %s 0 {%s + 100p} {vdd} %s {vdd} {%s + 100p} 0)\nrgear gear_drive gear 1k\n' \
                "$t_enable" "$t_enable" "$gear_until" "$gear_until"
        else
            pin hold 0
            pin gear 0
        fi
        bus tap 5 "$tap"
        bus icp 4 "$icp"
        bus band 3 "$band"
        bus p 4 $((n - 16))
        cat <<EOF
xpll ref div_rstb pfd_rstb phase_rstb bias_en pump_en hold tap4 tap3 tap2 tap1 tap0 gear
+ icp3 icp2 icp1 icp0 band2 band1 band0 p3 p2 p1 p0
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 pcnt fb clk vctrl vint vdd 0 pll
EOF
        clock_loads
        if [ "$route" = behavioural ] || [ "$route" = divider ]; then
            echo ".ic v(vint)=$v_int v(vctrl)=$v_ctrl"
        else
            echo ".ic v(vint)=$v_int v(vctrl)=$v_ctrl v(xpll.xvco.n1)=0"
        fi
        cat <<EOF
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
EOF
        # Keep the analog truncation tolerance, which XSPICE would cut to 1 and so slow the run
        [ "$route" = transistors ] || echo "set xtrtol=7"
        if [ -n "$watched" ]; then
            printf '.endc\n.options filetype=ascii\n.save %s\n.tran %s %s 0 %s\n.end\n' "$saved" "$step" "$t_stop" "$step"
        else
            echo "save $saved"
            printf 'tran %s %s 0 %s\nwrdata %s %s\nquit\n.endc\n.end\n' "$step" "$t_stop" "$step" "${deck%.sp}.txt" "$saved"
        fi
    } > "$deck"
}
saved="v(ref) v(fb) v(clk) v(vctrl) v(vint) i(vsupply) v(xpll.up) v(xpll.dn)"

# Turn an ascii rawfile into wrdata's columns, keeping only the named ones if given
# The last point is left out unless the run has ended by itself, because it may still be half written.
raw_columns() {
    awk -v only="${2:-}" -v ended="${3:-0}" '
        /^No\. Variables:/ { count = $3 }
        /^Variables:/ { names = 1; next }
        names && /^Values:/ {
            names = 0; values = 1
            for (k = 0; k < count; k++) if (only == "" || index(" " only " ", " " name[k] " ")) keep[++kept] = k
            line = ""
            for (j = 1; j <= kept; j++) line = line sprintf(" %-17s", name[keep[j]])
            print line; next
        }
        names { name[$1] = $2; next }
        values && /^[0-9]/ { if (filled == count) flush(); row[0] = $2; filled = 1; next }
        values && /^\t/ { row[filled++] = $1; next }
        function flush(   j, line) {
            line = ""
            for (j = 1; j <= kept; j++) line = line sprintf("% .10e ", row[keep[j]])
            print line; filled = 0
        }
        END { if (ended && filled == count) flush() }' "$1"
}

# Run a watched deck, ending it once the phase error from t_enable has held 32 cycles within 87 ps
# Lock is judged at fixed checks, the first 33 cycles after t_enable and then every four cycles, so that the
# verdict and the kept record do not depend on when the rawfile is read. The record is cut at the first check
# that finds lock, and ngspice is ended there. A run that never locks runs to the end. t_run is set to the
# check, or to the end.
run_watched() {
    local deck=$1 t_enable=$2 base=${1%.sp} log=${1%.sp}.log
    local t_stop t_check t_last status="" locked=""
    t_stop=$(awk '$1 == ".tran" { print $3 }' "$deck")
    [ -n "$t_stop" ] || fail "no .tran card in $deck"
    rm -f "$base.raw" "$base.pid" "$base.status"
    trap 'kill "$(cat "$base.pid" 2> /dev/null)" 2> /dev/null' EXIT
    (
        set +e
        TIMEFORMAT='%U %S'
        time {
            ngspice -b -r "$base.raw" "$deck" > "$log" 2>&1 &
            echo $! > "$base.pid"
            wait $!
            echo $? > "$base.status"
        }
    ) 2> "$base.time" &

    # Read what is written so far and judge every check that it passes
    t_check=$(calc "$t_enable + 33 * $tref")
    while [ -z "$locked" ]; do
        [ -s "$base.status" ] && status=$(cat "$base.status")
        if [ -s "$base.raw" ]; then
            raw_columns "$base.raw" 'time v(ref) v(fb)' > "$base.part.txt"
            t_last=$(awk 'NR > 1 { t = $1 } END { print t }' "$base.part.txt")
            while [ -n "$t_last" ] && awk -v a="$t_check" -v b="$t_last" -v end="$t_stop" 'BEGIN { exit !(a <= b + 0 && a < end + 0) }'; do
                judge_lock "$base.part.txt" "$t_enable" "$t_check" "$base.part_lock.txt"
                if [ "$(figure locked "$base.part_lock.txt")" = 1 ]; then
                    locked=$t_check
                    break
                fi
                t_check=$(calc "$t_check + 4 * $tref")
            done
        fi
        [ -n "$status" ] && break
        [ -n "$locked" ] || sleep 5
    done

    # End ngspice at lock, or check that it ran to the end
    if [ -n "$locked" ] && [ -z "$status" ]; then
        kill "$(cat "$base.pid")" 2> /dev/null || true
    fi
    wait
    trap - EXIT
    status=$(cat "$base.status")
    if [ -n "$locked" ]; then
        t_run=$locked
    else
        [ "$status" = 0 ] || fail "ngspice failed on $deck (see $log)"
        t_run=$t_stop
    fi
    check_log "$log"

    # Keep the record up to the first time point at or past t_run
    raw_columns "$base.raw" "" "$([ "$status" = 0 ] && echo 1 || echo 0)" | awk -v t="$t_run" 'NR == 1 || !done { print } NR > 1 && $1 >= t { done = 1 }' > "$base.txt"
    awk -v t="$t_run" 'NR > 1 && $1 >= t { found = 1 } END { exit !found }' "$base.txt" \
        || fail "the record of $deck ends before $t_run s"
    rm -f "$base.raw" "$base.part.txt"
    tail -n 1 "$base.time" | awk '{ printf "%.2f\n", $1 + $2 }' > "$base.cpu"
    parts+=("$base")
    say "$base ran to $t_run s of $t_stop s and took $(cat "$base.cpu") CPU s"
}

# Drive the reference by its edges, each one from step_at on moving step_ps late
step_ps=100
reference_steps() {
    awk -v t0="$1" -v t_end="$2" -v t_step="$3" -v period="$tref" -v late="${step_ps}e-12" '
        BEGIN {
            printf "vref ref_drive 0 pwl(0 0"
            for (k = 0; t0 + k * period < t_end; k++) {
                t = t0 + k * period
                if (t >= t_step) t += late
                printf "\n+ %.6e 0 %.6e {vdd} %.6e {vdd} %.6e 0", t, t + 100e-12, t + period / 2, t + period / 2 + 100e-12
            }
            printf ")\n"
        }'
}

# Judge a whole transistor run and print its figures, then stop
# The held window ends at t_held_end, which a reference step moves before the end of the run.
report_whole() {
    local t_end=${t_held_end:-$t_stop}
    t_held=$(calc "$t_end - 32 * $tref - 1e-9")
    "$bin/leyphase" spur whole.txt 'v(clk)' 32e6 "$t_held" "$(calc "$t_held + 32 * $tref")" > spur.txt || fail "no spur"
    "$bin/leyphase" power whole.txt 'i(vsupply)' "$vdd" "$(calc "$t_end - 8 * $tref")" "$t_end" > power.txt \
        || fail "no power"
    whole_locked=$(figure locked whole_lock.txt)
    locked=$(( whole_locked == 1 && count_ok == 1 ? 1 : 0 ))
    echo "locked = $locked"
    echo "whole_locked = $whole_locked"
    echo "clock_count_min = $count_min"
    echo "clock_count_max = $count_max"
    echo "model_error_pct = $model_error"
    echo "transistor_leadin_ppm = $leadin_ppm"
    [ "$start" = hold ] && printf '%s\n' "preset_vint_v = $v_tap" "tap_offset_ppm = $tap_ppm" \
        "start_vctrl_v = $v_ctrl_start" "start_vint_v = $v_int_start"
    lock_time=$(figure lock_time_us whole_lock.txt)
    [ -n "$lock_time" ] && echo "settle_time_us = $(calc "$lock_time - $t_enable * 1e6")"
    echo "initial_error_ps = $(figure error_first_ps whole_lock.txt)"
    echo "spur_dbc = $(figure spur_dbc spur.txt)"
    echo "power_mw = $(figure power_mw power.txt)"
    echo "band = $band"
    echo "icp_code = $icp"
    echo "tap = $tap"
    [ -n "${gear_until:-}" ] && echo "model_error_wide_pct = $model_error"
    [ -n "${step_error:-}" ] && printf '%s\n' "step_ps = $step_ps" "step_error_first_ps = $step_first" \
        "step_model_error_pct = $step_error"
    echo "whole_ns = $(calc "$t_stop * 1e9")"
    echo "whole_cpu_s_per_ns = $(calc "$(cat whole.cpu) / ($t_stop * 1e9)")"
    total_cpu
    exit 0
}

# Place the reference so that its edge at t_edge leads the feedback by 1 ns
reference_start() { calc "$1 - 1e-9 - int(($1 - 1e-9 - 2e-9) / $tref) * $tref"; }

# Release the pfd on the first falling reference edge after the divider, as the logic does
pfd_release() {
    awk -v t="$1" -v r0="$2" -v period="$tref" -v delay="$t_out" '
        BEGIN { f = r0 + 50e-12 + period / 2; while (f < t) f += period; printf "%.6g\n", f + delay }'
}

# Judge lock from the first reference edge that the pfd compares
judge_lock() {
    local data=$1 t_from=$2 t_stop=$3 out=$4
    "$bin/leyphase" phase-error "$data" 'v(ref)' 'v(fb)' "$t_from" "$t_stop" 87e-12 32 > "$out" \
        || fail "no phase error in $data"
}

# Average a column over a window
mean_of() {
    awk -v column="$2" -v t0="$3" -v t1="$4" '
        NR == 1 { for (k = 1; k <= NF; k++) if ($k == column) c = k; next }
        c && $1 >= t0 && $1 <= t1 { sum += $c; count++ }
        END { if (!count) exit 1; printf "%.6f\n", sum / count }' "$1" || fail "no $2 in $1 between $3 and $4"
}

total_cpu() {
    local total=0 part
    for part in "${parts[@]}"; do
        echo "${part}_cpu_min = $(calc "$(cat "$part.cpu") / 60")"
        total=$(calc "$total + $(cat "$part.cpu")")
    done
    if [ -n "${model_cpu:-}" ]; then
        echo "model_cpu_min = $model_cpu"
        total=$(calc "$total + $model_cpu * 60")
    fi
    echo "cpu_min = $(calc "$total / 60")"
}

# Measure the block parameters that the model's step run reads, once a run
# The model bench measures only the gear it is given, so every comparison of a run must use that gear.
model_params() {
    local gear=$1
    if [ -s model/params.txt ]; then
        [ "$(cat model/gear.txt)" = "$gear" ] || fail "the model was measured in gear $(cat model/gear.txt), not $gear"
        return
    fi
    say "model bench at this corner, the parts that a step run reads in gear $gear"
    mkdir -p model
    echo "$gear" > model/gear.txt
    (cd "$root" && SIGNOFF_DIR="$dir/model" MODEL_SCOPE=step MODEL_BAND="$band" MODEL_GEAR="$gear" bash benches/model.sh) \
        > model/figures.txt 2> model/progress.txt || fail "the model bench failed (see model/progress.txt)"
    model_cpu=$(figure cpu_min model/figures.txt)
    [ -n "$model_cpu" ] || fail "the model bench printed no cpu_min"
}

# Run the model for ten reference edges from a state, writing its errors as the phase-error lines
model_errors() {
    local gear=$1 v_ctrl=$2 v_int=$3 ppm=$4 phase_ps=$5 out=$6
    "$bin/model" step model/params.txt n="$n" band="$band" code="$icp" gear="$gear" vctrl="$v_ctrl" vint="$v_int" \
        ppm="$ppm" phase_ps="$phase_ps" cycles=10 > "${out%.txt}.raw" || fail "the model step run failed"
    awk '!/^#/ && NF == 2 { print "# " $1, $2 }' "${out%.txt}.raw" > "$out"
}

# Run the model from the transistor run's state at the first pfd edge, and compare the phase errors
model_agreement() {
    local gear=$1 v_ctrl=$2 v_int=$3
    model_params "$gear"
    model_errors "$gear" "$v_ctrl" "$v_int" "$leadin_ppm" "$(figure error_first_ps check.txt)" model_errors.txt
    "$bin/loopcheck" follow check.txt model_errors.txt 10 > agreement.txt || fail "the model run can't be compared"
    model_error=$(figure follow_deviation_pct agreement.txt)
    [ -n "$model_error" ] || fail "no model error"
}

# Compare the response to the reference step in lock with the model's, each less its run without the step
step_agreement() {
    local data=$1 t_step=$2 t_end=$3 t_before v_ctrl v_int ppm held_ps
    t_before=$(calc "$t_step - 4 * $tref")
    "$bin/leyphase" phase-error "$data" 'v(ref)' 'v(fb)' "$t_before" "$t_step" 87e-12 1 > step_before.txt \
        || fail "no phase error before the reference step"
    held_ps=$(awk '/^# [0-9]/ { sum += $3; count++ } END { if (count) printf "%.4f", sum / count }' step_before.txt)
    [ -n "$held_ps" ] || fail "no held phase error before the reference step"
    "$bin/leyphase" phase-error "$data" 'v(ref)' 'v(fb)' "$t_step" "$t_end" 87e-12 1 > step_check.txt \
        || fail "no phase error after the reference step"
    "$bin/leyphase" frequency "$data" 'v(fb)' "$t_before" "$t_step" > step_frequency.txt \
        || fail "no held frequency before the reference step"
    ppm=$(calc "($(figure frequency_hz step_frequency.txt) / 32e6 - 1) * 1e6")
    v_ctrl=$(mean_of "$data" 'v(vctrl)' "$(calc "$t_step - $tref")" "$t_step")
    v_int=$(mean_of "$data" 'v(vint)' "$(calc "$t_step - $tref")" "$t_step")
    step_first=$(awk '/^# [0-9]/ { print $3; exit }' step_check.txt)
    [ -n "$step_first" ] || fail "no reference edge after the step"
    model_params 0
    model_errors 0 "$v_ctrl" "$v_int" "$ppm" "$step_first" step_model.txt
    model_errors 0 "$v_ctrl" "$v_int" "$ppm" "$held_ps" step_model_held.txt
    awk -v held="$held_ps" '/^# [0-9]/ && count < 10 { print "# " $2, $3 - held; count++ }' step_check.txt \
        > step_response.txt
    paste -d ' ' <(grep '^# [0-9]' step_model.txt) <(grep '^# [0-9]' step_model_held.txt) \
        | awk '{ print "# " $2, $3 - $6 }' > step_model_response.txt
    "$bin/loopcheck" follow step_response.txt step_model_response.txt 10 > step_agreement.txt \
        || fail "the reference step can't be compared with the model"
    step_error=$(figure follow_deviation_pct step_agreement.txt)
    [ -n "$step_error" ] || fail "no model error on the reference step"
    say "reference step of $step_ps ps from a held error of $held_ps ps, model within $step_error %"
}

# Run the whole loop on transistors from the hold state, released as the logic releases it
if [ "$start" = hold ]; then
    say "preset voltage at tap $tap"
    {
        echo "* loop preset tap"
        echo ".include $header"
        echo ".include $netlist"
        echo "vsupply vdd 0 {vdd}"
        pin hold '{vdd}'
        pin bias_en '{vdd}'
        bus tap 5 "$tap"
        cat <<EOF
xpreset bias_en hold tap4 tap3 tap2 tap1 tap0 vctrl vint vir vdd 0 preset
.control
set num_threads=1
op
print v(vint)
quit
.endc
.end
EOF
    } > tap.sp
    run_spice tap.sp
    v_tap=$(sed -n 's/^v(vint) = //p' tap.log | tail -n 1)
    [ -n "$v_tap" ] || fail "no preset voltage in tap.log"
    v_tap=$(calc "$v_tap")

    # Time the releases from reference edges R0, R1 and R2, taken at the midpoints of the pulse edges.
    # Hold, pump_en and gear change on R0, div_rstb on R1 and pfd_rstb on the falling edge after R1, so the
    # pfd compares from R2 on.
    t_ref0=2e-9
    t_r0=$(calc "$t_ref0 + 50e-12 + 2 * $tref")
    t_enable=$(calc "$t_r0 + $t_out")
    t_div=$(calc "$t_r0 + $tref + $t_out")
    t_pfd=$(pfd_release "$t_div" "$t_ref0")
    t_first=$(calc "$t_r0 + 2 * $tref")
    # Run 3 us after the enable. At tt, N = 31 the tap left the VCO 0.4 % slow and the error came within 87 ps
    # only 1.66 us after the enable, so a run of 2.5 us held 28 of the 32 cycles that lock is judged on.
    t_stop=$(calc "$t_enable + 3.0e-6")
    say "hold at $v_tap V to $t_enable s, divider released at $t_div s, pfd at $t_pfd s, whole loop to $t_stop s"
    loop_deck whole.sp transistors "$v_tap" "$v_tap" "$t_ref0" "$t_enable" "$t_stop" "$t_div" "$t_pfd" hold
    run_spice whole.sp
    judge_lock whole.txt "$t_pfd" "$t_stop" whole_lock.txt

    # Take the VCO at the tap under hold, and the state that the pump and pfd start from
    # The window runs from the divider release to the first reference edge that the pfd compares, where the
    # pump is enabled and the pfd has no edge yet.
    "$bin/leyphase" frequency whole.txt 'v(clk)' 30e-9 "$t_enable" > tap_frequency.txt \
        || fail "no VCO frequency under hold"
    tap_ppm=$(calc "($(figure frequency_hz tap_frequency.txt) / $target - 1) * 1e6")
    t_from=$(calc "$t_div + 5e-9")
    t_to=$(calc "$t_first - 1e-9")
    "$bin/leyphase" frequency whole.txt 'v(clk)' "$t_from" "$t_to" > check_leadin.txt \
        || fail "no lead-in frequency in the transistor run"
    leadin_ppm=$(calc "($(figure frequency_hz check_leadin.txt) / $target - 1) * 1e6")
    v_ctrl_start=$(mean_of whole.txt 'v(vctrl)' "$t_from" "$t_to")
    v_int_start=$(mean_of whole.txt 'v(vint)' "$t_from" "$t_to")

    # Compare the first ten cycles with the model and count the clock between feedback edges
    t_ten=$(calc "$t_first + 10 * $tref - 1e-9")
    "$bin/leyphase" phase-error whole.txt 'v(ref)' 'v(fb)' "$t_pfd" "$t_ten" 87e-12 1 > check.txt \
        || fail "no phase error in the first ten cycles"
    "$bin/loopcheck" clock-counts whole.txt 'v(clk)' 'v(fb)' "$t_div" "$t_stop" > counts.txt \
        || fail "no clock count in the transistor run"
    count_min=$(figure clock_count_min counts.txt)
    count_max=$(figure clock_count_max counts.txt)
    count_ok=$([ "$count_min" = "$n" ] && [ "$count_max" = "$n" ] && echo 1 || echo 0)
    model_agreement 1 "$v_ctrl_start" "$v_int_start"
    report_whole
fi

# Trim the preset by a short open-loop run of the transistor deck, pump held
say "open-loop trim run on transistors"
t_div=5e-9
t_trim=60e-9
loop_deck trim.sp transistors "$v_start" "$v_start" 10e-9 1 "$t_trim" "$t_div" "$t_div" preset
run_spice trim.sp
f_trim=$("$bin/leyphase" frequency trim.txt 'v(clk)' 25e-9 "$t_trim" | sed -n 's/^frequency_hz = //p')
[ -n "$f_trim" ] || fail "no frequency in the trim run"
t_fb=$("$bin/leyphase" first-edge trim.txt 'v(fb)' "$t_div" "$t_trim" | sed -n 's/^edge_s = //p')
[ -n "$t_fb" ] || fail "no feedback edge in the trim run"
v_trim=$(calc "$v_start + ($target - $f_trim) / $kvco_local")
# First feedback edge of a transistor run at the trimmed preset
t_fb_trimmed=$(calc "$t_div + ($t_fb - $t_div) * $f_trim / $target")
say "open loop at $v_start V runs at $f_trim Hz, preset trimmed to $v_trim V, first fb edge at $t_fb s"

# Run the whole loop on transistors from the preset, reference 1 ns early after a four-cycle lead-in
# At tt, N = 16 the run starts in the wide gear, as every acquisition does, and drops it after twelve cycles,
# two past the cycles that the model follows; the logic holds it 150 cycles, longer than the run. The drop moved
# the error from about 0 to -134 ps, back inside 87 ps some 40 cycles later, so this run lasts 3 us.
# At tt, N = 31 the reference moves 100 ps late after the 32 held cycles, and the model follows the ten cycles
# after it.
if [ "$route" = transistor ]; then
    t_edge=$(calc "$t_fb_trimmed + 4 * $tref")
    t_ref0=$(reference_start "$t_edge")
    t_enable=$(calc "$t_edge - 1e-9 - 5e-9")
    t_stop=$(calc "$t_enable + 1.6e-6")
    gear=0
    gear_until=""
    t_held_end=""
    if [ "$corner" = tt ] && [ "$n" = 16 ]; then
        gear=1
        gear_until=$(calc "$t_enable + 12 * $tref")
        t_stop=$(calc "$t_enable + 3.0e-6")
    elif [ "$corner" = tt ] && [ "$n" = 31 ]; then
        t_held_end=$t_stop
        t_stop=$(calc "$t_held_end + 10.5 * $tref")
    fi
    say "whole loop on transistors to $t_stop s"
    loop_deck whole.sp transistors "$v_trim" "$v_trim" "$t_ref0" "$t_enable" "$t_stop" "$t_div" "$t_div" preset \
        "$gear_until" "$t_held_end"
    run_spice whole.sp
    judge_lock whole.txt "$t_enable" "${t_held_end:-$t_stop}" whole_lock.txt

    # Compare the first ten cycles with the model and count the clock between feedback edges
    t_ten=$(calc "$t_edge - 1e-9 + 10 * $tref - 1e-9")
    "$bin/leyphase" phase-error whole.txt 'v(ref)' 'v(fb)' "$t_enable" "$t_ten" 87e-12 1 > check.txt \
        || fail "no phase error in the first ten cycles"
    "$bin/leyphase" frequency whole.txt 'v(fb)' "$t_div" "$(calc "$t_edge + 2e-9")" > check_leadin.txt \
        || fail "no lead-in frequency in the transistor run"
    "$bin/loopcheck" clock-counts whole.txt 'v(clk)' 'v(fb)' "$t_div" "$t_stop" > counts.txt \
        || fail "no clock count in the transistor run"
    count_min=$(figure clock_count_min counts.txt)
    count_max=$(figure clock_count_max counts.txt)
    count_ok=$([ "$count_min" = "$n" ] && [ "$count_max" = "$n" ] && echo 1 || echo 0)
    leadin_ppm=$(calc "($(figure frequency_hz check_leadin.txt) / 32e6 - 1) * 1e6")
    model_agreement "$gear" "$v_trim" "$v_trim"
    [ -n "$t_held_end" ] && step_agreement whole.txt "$t_held_end" "$t_stop"
    report_whole
fi

# Measure the divider delay from fin to fb on transistors at the target frequency
{
    echo "* loop divider delay"
    echo ".include $header"
    echo ".include $netlist"
    echo ".include $root/benches/divider_delay.sp"
    echo ".param fdiv=$target ndiv=$n"
    echo ".end"
} > div_delay.sp
run_spice div_delay.sp
div_delay_ps=$(sed -n 's/^fb_delay_ps = //p' div_delay.log | tail -n 1)
[ "$(sed -n 's/^fb_latency_cycles = //p' div_delay.log | tail -n 1)" = "$n" ] \
    || fail "the divider delay deck did not count N = $n (see div_delay.log)"
awk -v d="$div_delay_ps" 'BEGIN { exit !(d > 20 && d < 2000) }' || fail "divider delay '$div_delay_ps' ps is out of range"
say "divider delay $div_delay_ps ps"

# Fit the behavioural VCO to the five points of the band, shifted onto the trim run
[ -s "band$band.txt" ] || fail "band $band was not swept"
cp "band$band.txt" fit_table.txt
f_fit_start=$(awk -v v="$v_start" '
    { volts[NR] = $2; hertz[NR] = $3 }
    END { for (k = 1; k < NR; k++) if (v >= volts[k] && v <= volts[k + 1]) {
              printf "%.6e", hertz[k] + (hertz[k + 1] - hertz[k]) * (v - volts[k]) / (volts[k + 1] - volts[k]); exit } }' fit_table.txt)
[ -n "$f_fit_start" ] || fail "the start voltage $v_start V lies outside the fitted band"
shift_hz=$(calc "$f_trim - $f_fit_start")
awk -v shift="$shift_hz" -v n="$n" '
    { printf ".param fit_v%d = %s\n.param fit_f%d = %.6e\n", NR - 1, $2, NR - 1, $3 + shift }
    END { printf ".param fit_n = %d\n", n }' fit_table.txt > fit.spice
echo ".param fit_div_delay = ${div_delay_ps}e-12" >> fit.spice

# Find the feedback edges of the behavioural route, then settle from them
t_div_settle=5e-9
t_probe=75e-9
say "settling run, behavioural VCO and dividers"
loop_deck settle_probe.sp behavioural "$v_trim" "$v_trim" 10e-9 1 "$t_probe" "$t_div_settle" "$t_div_settle" preset
run_spice settle_probe.sp
t_fb_settle=$("$bin/leyphase" first-edge settle_probe.txt 'v(fb)' "$t_div_settle" "$t_probe" | sed -n 's/^edge_s = //p')
[ -n "$t_fb_settle" ] || fail "no feedback edge in the behavioural probe run"
t_fb_next=$("$bin/leyphase" first-edge settle_probe.txt 'v(fb)' "$(calc "$t_fb_settle + 1e-9")" "$t_probe" \
    | sed -n 's/^edge_s = //p')
[ -n "$t_fb_next" ] || fail "no second feedback edge in the behavioural probe run"
t_edge=$(calc "$t_fb_settle + 4 * ($t_fb_next - $t_fb_settle)")
t_ref0=$(reference_start "$t_edge")
t_enable_settle=$(calc "$t_edge - 1e-9 - 5e-9")
# Run up to 2.4 us and 33 cycles after enable. At fast, N = 16 the error overshoots to -95 ps and has
# returned inside 87 ps as late as 1.6 us after enable, so a stop at 1.2 us and 33 cycles judged it unlocked.
# At tt, N = 16 both runs start in the wide gear, as every acquisition does, and drop it after twelve cycles, two
# past the cycles that the model follows. The logic holds it 150 cycles. The drop moves the error by about
# -134 ps, and the settling run is back inside 87 ps some 40 cycles later.
gear=0
gear_settle=""
if [ "$corner" = tt ] && [ "$n" = 16 ]; then
    gear=1
    gear_settle=$(calc "$t_enable_settle + 12 * $tref")
fi
t_full_settle=$(calc "$t_enable_settle + 2.4e-6 + 33 * $tref")
loop_deck settle.sp behavioural "$v_trim" "$v_trim" "$t_ref0" "$t_enable_settle" "$t_full_settle" "$t_div_settle" \
    "$t_div_settle" preset "$gear_settle" "" watched
run_watched settle.sp "$t_enable_settle"
t_stop_settle=$t_run
"$bin/leyphase" frequency settle.txt 'v(fb)' "$t_div_settle" "$t_enable_settle" > leadin_frequency.txt \
    || fail "no lead-in frequency"
"$bin/leyphase" phase-error settle.txt 'v(ref)' 'v(fb)' 2e-9 "$t_enable_settle" 87e-12 1 > leadin_error.txt \
    || fail "no lead-in phase"
judge_lock settle.txt "$t_enable_settle" "$t_stop_settle" settle_lock.txt
settle_locked=$(figure locked settle_lock.txt)

# Run ten reference cycles on transistors from the same preset, reference 1 ns early after a two-cycle lead-in
say "ten reference cycles on transistors, started in lock"
t_edge=$(calc "$t_fb_trimmed + 2 * $tref")
t_ref0=$(reference_start "$t_edge")
t_enable=$(calc "$t_edge - 1e-9 - 5e-9")
t_stop=$(calc "$t_edge - 1e-9 + 10 * $tref - 1e-9")
gear_closed=""
[ "$gear" = 1 ] && gear_closed=$(calc "$t_enable + 12 * $tref")
loop_deck closed.sp transistors "$v_trim" "$v_trim" "$t_ref0" "$t_enable" "$t_stop" "$t_div" "$t_div" preset \
    "$gear_closed"
run_spice closed.sp
"$bin/leyphase" phase-error closed.txt 'v(ref)' 'v(fb)' "$t_enable" "$t_stop" 87e-12 1 > check.txt \
    || fail "no phase error in the transistor run"
# The pump acts only from 1 ns before the third feedback edge, so that edge still belongs to its lead-in cycles
"$bin/leyphase" frequency closed.txt 'v(fb)' "$t_div" "$(calc "$t_edge + 2e-9")" > check_leadin.txt \
    || fail "no lead-in frequency in the transistor run"

# Check that the transistor errors follow the settling run and that the divider counts N
"$bin/loopcheck" follow settle_lock.txt check.txt 10 > follow.txt || fail "the transistor run can't be compared"
"$bin/loopcheck" clock-counts closed.txt 'v(clk)' 'v(fb)' "$t_div" "$t_stop" > counts.txt \
    || fail "no clock count in the transistor run"
cycles=$("$bin/leyphase" count closed.txt 'v(fb)' "$t_enable" "$t_stop" | sed -n 's/^edge_count = //p')
[ -n "$cycles" ] || fail "no feedback count in the transistor run"
deviation=$(figure follow_deviation_pct follow.txt)
count_min=$(figure clock_count_min counts.txt)
count_max=$(figure clock_count_max counts.txt)
follow_ok=$(awk -v d="$deviation" 'BEGIN { print (d <= 20) ? 1 : 0 }')
count_ok=$([ "$cycles" = 10 ] && [ "$count_min" = "$n" ] && [ "$count_max" = "$n" ] && echo 1 || echo 0)
locked=$(( settle_locked == 1 && follow_ok == 1 && count_ok == 1 ? 1 : 0 ))
say "settling run locked $settle_locked, transistor run follows within $deviation %, clk counts $(sed -n 's/^# clock_counts //p' counts.txt)"

leadin_ppm=$(calc "($(figure frequency_hz check_leadin.txt) / 32e6 - 1) * 1e6")
model_agreement "$gear" "$v_trim" "$v_trim"

# Drop the gear from lock as the sequencer does
# The pump and the wide gear are on from the operating point at the lock point, so the bias lines stand as at the
# end of the sequencer's 150-cycle dwell, and the reference starts on the first feedback edge. Sixteen cycles let
# the loop settle to the wide gear's static offset, and a run of 150 gave the same errors within 0.2 ps (slow,
# N = 16, divider on transistors). The gear falls just after a reference edge, and the run goes on 2 us in the normal gear. The error is
# judged over every compare of the run. The divider is the settling run's, fitted to the transistor divider's
# delay, unless LOOP_DROP_DIVIDER=transistor puts the divider on transistors, which doubles the run's CPU.
if [ "$drop_divider" = transistor ]; then
    say "gear drop run, behavioural VCO, divider on transistors"
    loop_deck geardrop_probe.sp divider "$v_trim" "$v_trim" 10e-9 1 "$t_probe" "$t_div_settle" "$t_div_settle" preset
    run_spice geardrop_probe.sp
    t_fb_drop=$("$bin/leyphase" first-edge geardrop_probe.txt 'v(fb)' "$t_div_settle" "$t_probe" | sed -n 's/^edge_s = //p')
    [ -n "$t_fb_drop" ] || fail "no feedback edge in the gear drop probe"
    drop_route=divider
else
    say "gear drop run, behavioural VCO and divider"
    t_fb_drop=$t_fb_settle
    drop_route=behavioural
fi
t_ref0_drop=$(calc "$t_fb_drop - 50e-12")
t_drop=$(calc "$t_fb_drop + 16 * $tref + $t_out")
t_stop_drop=$(calc "$t_drop + 2.0e-6 + $tref")
loop_deck geardrop.sp "$drop_route" "$v_trim" "$v_trim" "$t_ref0_drop" 0 "$t_stop_drop" "$t_div_settle" "$t_div_settle" \
    preset "$t_drop"
run_spice geardrop.sp
"$bin/leyphase" phase-error geardrop.txt 'v(ref)' 'v(fb)' "$t_div_settle" "$t_stop_drop" 87e-12 1 > geardrop_error.txt \
    || fail "no phase error in the gear drop run"
"$bin/leyphase" phase-error geardrop.txt 'v(ref)' 'v(fb)' "$(calc "$t_drop - 8 * $tref")" "$t_drop" 87e-12 1 \
    > geardrop_before.txt || fail "no phase error before the gear drop"
"$bin/leyphase" phase-error geardrop.txt 'v(ref)' 'v(fb)' "$t_drop" "$t_stop_drop" 87e-12 32 > geardrop_after.txt \
    || fail "no phase error after the gear drop"
"$bin/loopcheck" clock-counts geardrop.txt 'v(clk)' 'v(fb)' "$t_div_settle" "$t_stop_drop" > geardrop_counts.txt \
    || fail "no clock count in the gear drop run"
[ "$(figure clock_count_min geardrop_counts.txt)" = "$n" ] && [ "$(figure clock_count_max geardrop_counts.txt)" = "$n" ] \
    || fail "the divider did not count N = $n in the gear drop run: $(sed -n 's/^# clock_counts //p' geardrop_counts.txt)"
drop_peak=$(figure error_peak_ps geardrop_error.txt)
[ -n "$drop_peak" ] || fail "no peak error in the gear drop run"
drop_error=$(awk -v e="$drop_peak" 'BEGIN { printf "%.3f", e < 0 ? -e : e }')
# Time from the drop to the end of the last compare outside 87 ps
drop_outside=$(awk -v t="$t_drop" -v period="$tref" '
    /^# [0-9]/ && ($3 > 87 || $3 < -87) { last = $2 + period - t }
    END { printf "%.1f", last * 1e9 }' geardrop_after.txt)
say "gear drop: worst error $drop_error ps, $(figure error_last_ps geardrop_before.txt) ps before the drop, peak $(figure error_peak_ps geardrop_after.txt) ps after it"

# Take the spur and power at the typical corner from transistors in lock with no phase error
# At N = 31 the reference then moves 100 ps late, and the model follows the ten cycles after the step.
spur=""
step_error=""
if [ "$corner" = tt ]; then
    t_held=$(calc "$t_stop_settle - 1e-9 - 32 * $tref")
    vctrl_held=$(mean_of settle.txt 'v(vctrl)' "$t_held" "$t_stop_settle")
    vint_held=$(mean_of settle.txt 'v(vint)' "$t_held" "$t_stop_settle")
    say "spur run on transistors from the settled vctrl $vctrl_held V and vint $vint_held V"
    # Start the reference on the first feedback edge, since an earlier reference edge would hold the pfd's up
    # output high until that edge and kick vctrl at the enable
    t_ref0=$t_fb_trimmed
    t_enable=$(calc "$t_fb_trimmed - 5e-9")
    t_held_end=$(calc "$t_fb_trimmed + 9 * $tref + 1e-9")
    t_step=""
    t_stop=$t_held_end
    if [ "$n" = 31 ]; then
        t_step=$t_held_end
        t_stop=$(calc "$t_held_end + 10.5 * $tref")
    fi
    loop_deck locked.sp transistors "$vctrl_held" "$vint_held" "$t_ref0" "$t_enable" "$t_stop" "$t_div" "$t_div" preset \
        "" "$t_step"
    run_spice locked.sp
    t_spur=$(calc "$t_held_end - 8 * $tref")
    "$bin/leyphase" phase-error locked.txt 'v(ref)' 'v(fb)' "$t_enable" "$t_held_end" 87e-12 1 > locked_error.txt \
        || fail "no phase error in the spur run"
    spur=$("$bin/leyphase" spur locked.txt 'v(clk)' 32e6 "$t_spur" "$t_held_end" | sed -n 's/^spur_dbc = //p')
    [ -n "$spur" ] || fail "no spur in the transistor run"
    "$bin/leyphase" power locked.txt 'i(vsupply)' "$vdd" "$t_spur" "$t_held_end" > power.txt || fail "no power"
    [ -n "$t_step" ] && step_agreement locked.txt "$t_step" "$t_stop"
else
    "$bin/leyphase" power closed.txt 'i(vsupply)' "$vdd" "$(calc "$t_stop - 8 * $tref")" "$t_stop" > power.txt \
        || fail "no power"
fi

# Report
echo "locked = $locked"
echo "settle_locked = $settle_locked"
lock_time=$(figure lock_time_us settle_lock.txt)
[ -n "$lock_time" ] && echo "settle_time_us = $(calc "$lock_time - $t_enable_settle * 1e6")"
echo "transistor_cycles = $cycles"
echo "transistor_follow_ok = $follow_ok"
echo "transistor_count_ok = $count_ok"
echo "follow_deviation_pct = $deviation"
echo "initial_error_ps = $(figure initial_error_ps follow.txt)"
echo "clock_count_min = $count_min"
echo "clock_count_max = $count_max"
echo "transistor_error_first_ps = $(figure error_first_ps check.txt)"
echo "transistor_error_last_ps = $(figure error_last_ps check.txt)"
echo "model_error_pct = $model_error"
[ "$gear" = 1 ] && echo "model_error_wide_pct = $model_error"
[ -n "$step_error" ] && printf '%s\n' "step_ps = $step_ps" "step_error_first_ps = $step_first" \
    "step_model_error_pct = $step_error"
echo "transistor_leadin_ppm = $leadin_ppm"
echo "leadin_frequency_offset_ppm = $(calc "($(figure frequency_hz leadin_frequency.txt) / 32e6 - 1) * 1e6")"
echo "leadin_phase_offset_ps = $(figure error_last_ps leadin_error.txt)"
if [ -n "$spur" ]; then
    echo "spur_dbc = $spur"
    echo "spur_run_error_last_ps = $(figure error_last_ps locked_error.txt)"
fi
echo "power_mw = $(figure power_mw power.txt)"
echo "gear_drop_error_ps = $drop_error"
echo "gear_drop_before_ps = $(figure error_last_ps geardrop_before.txt)"
echo "gear_drop_peak_ps = $(figure error_peak_ps geardrop_after.txt)"
echo "gear_drop_end_ps = $(figure error_last_ps geardrop_after.txt)"
echo "gear_drop_outside_ns = $drop_outside"
echo "band = $band"
echo "icp_code = $icp"
echo "tap = $tap"
echo "preset_trim_mv = $(calc "($v_trim - $v_start) * 1e3")"
echo "divider_delay_ps = $div_delay_ps"
echo "settle_ns = $(calc "$t_stop_settle * 1e9")"
echo "settle_full_ns = $(calc "$t_full_settle * 1e9")"
echo "settle_cpu_s = $(cat settle.cpu)"
total_cpu
