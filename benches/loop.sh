#!/usr/bin/env bash
# Closed-loop bench
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
n=${SIGNOFF_N:-31}
bin=$root/build/bin

say() { printf 'loop: %s\n' "$*" >&2; }
fail() { say "$*"; exit 1; }
figure() { sed -n "s/^$1 = //p" "$2" | tail -n 1; }
calc() { awk "BEGIN { printf \"%.6g\", $* }"; }

for tool in leyphase calibrate; do
    [ -x "$bin/$tool" ] || fail "$bin/$tool is missing (make tools)"
done
cd "$dir"

# Time one ngspice run and keep its CPU seconds
TIMEFORMAT='%U %S'
run_spice() {
    local deck=$1 log=${1%.sp}.log cpu
    cpu=$( { time ngspice -b "$deck" > "$log" 2>&1; } 2>&1 ) || fail "ngspice failed on $deck (see $log)"
    grep -q -E '^(Error|ERROR)' "$log" && fail "ngspice reported an error in $log"
    grep -q -i 'warning.*IC on non-existent node' "$log" && fail "an initial condition missed its node in $log"
    awk -v cpu="$cpu" 'BEGIN { split(cpu, t, " "); printf "%.2f\n", t[1] + t[2] }' > "${deck%.sp}.cpu"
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

# Load clk as the pll does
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
vlo=$(calc "0.25 * $vdd")
vhi=$(calc "0.70 * $vdd")
target=$(calc "$n * 32e6")
step=$(calc "1 / ($n * 32e6) / 50")
say "corner ${SIGNOFF_CORNER:-?}, vdd $vdd V, N = $n, window $vlo to $vhi V"

# Sweep the VCO on transistors over bands and control voltages
# The ring starts slowly at the bottom of the window, so those runs are longer.
vco_sweep() {
    local deck=$1 bands=$2 points=$3 t_stop=$4 t_from=$5 band bit vctrl
    {
        echo "* loop VCO counts"
        cat <<EOF
.include $header
.include $netlist
.include $root/spice/vco.spice
.include $root/spice/divider.spice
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
rphrst vdd phase_rstb 1k
xbias bias_en ib_v2i ib_amp ib_ring vdd 0 bias
xvco vctrl band2 band1 band0 ib_v2i ib_amp ib_ring clk vdd 0 vco
xdiv clk 0 0 0 0 0 fb vdd 0 divider
xphase clk phase_rstb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 pcnt vdd 0 phasegen
EOF
        clock_loads
        echo ".ic v(xvco.n1)=0"
        echo ".control"
        echo "set num_threads=1"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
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

# Calibrate as the logic will: band search at vhi, gain counts, pump code and tap
say "counting every band at vhi"
vco_sweep search.sp "0 1 2 3 4 5 6 7" "$vhi" 16e-9 8e-9 > vco_table.txt
points=$(awk -v lo="$vlo" -v hi="$vhi" 'BEGIN { for (k = 0; k < 5; k++) printf "%.4f ", lo + k * (hi - lo) / 4 }')
swept=""
for attempt in 1 2 3; do
    status=0
    "$bin/calibrate" vco_table.txt "$n" "$vdd" > calibration.txt || status=$?
    [ "$status" = 3 ] || break
    need=$(figure need_band calibration.txt)
    say "sweeping band $need over the window"
    vco_sweep "band$need.sp" "$need" "$points" 30e-9 18e-9 > "band$need.txt"
    awk 'NR > 1 && $3 <= last { bad = 1 } { last = $3 } END { exit bad }' "band$need.txt" \
        || fail "band $need does not rise with vctrl: $(tr '\n' ' ' < "band$need.txt")"
    cat "band$need.txt" >> vco_table.txt
    swept="$swept band$need"
done
[ "$status" = 0 ] || fail "calibration failed"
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
loop_deck() {
    local deck=$1 route=$2 v_preset=$3 t_ref0=$4 t_enable=$5 t_stop=$6 t_div=$7 step=$step
    # Step the behavioural route as at 512 MHz, because its clock edges are breakpoints of their own
    [ "$route" = behavioural ] && step=$(calc "1 / (16 * 32e6) / 50")
    {
        echo "* loop run"
        echo ".include $header"
        if [ "$route" = behavioural ]; then
            cells_without phasegen
            echo ".include $root/benches/behavioural/vco.spice"
            echo ".include $root/benches/behavioural/divider.spice"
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
vref ref_drive 0 pulse(0 {vdd} $t_ref0 100p 100p {0.5 * $tref - 100p} $tref)
rref ref_drive ref 200
vdivrst div_rstb_drive 0 pwl(0 0 $t_div 0 {$t_div + 100p} {vdd})
rdivrst div_rstb_drive div_rstb 1k
vphrst phase_rstb_drive 0 pwl(0 0 2n 0 2.1n {vdd})
rphrst phase_rstb_drive phase_rstb 1k
venable pump_en_drive 0 pwl(0 0 $t_enable 0 {$t_enable + 100p} {vdd})
renable pump_en_drive pump_en 1k
EOF
        pin bias_en '{vdd}'
        pin hold 0
        pin gear 0
        bus tap 5 "$tap"
        bus icp 4 "$icp"
        bus band 3 "$band"
        bus p 4 $((n - 16))
        cat <<EOF
xpll ref div_rstb phase_rstb bias_en pump_en hold tap4 tap3 tap2 tap1 tap0 gear
+ icp3 icp2 icp1 icp0 band2 band1 band0 p3 p2 p1 p0
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 pcnt fb clk vctrl vint vdd 0 pll
EOF
        clock_loads
        if [ "$route" = behavioural ]; then
            echo ".ic v(vint)=$v_preset v(vctrl)=$v_preset"
        else
            echo ".ic v(vint)=$v_preset v(vctrl)=$v_preset v(xpll.xvco.n1)=0"
        fi
        cat <<EOF
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
EOF
        # Keep the analog truncation tolerance, which XSPICE would cut to 1 and so slow the run
        [ "$route" = behavioural ] && echo "set xtrtol=7"
        cat <<EOF
tran $step $t_stop 0 $step
wrdata ${deck%.sp}.txt v(ref) v(fb) v(clk) v(vctrl) i(vsupply)
quit
.endc
.end
EOF
    } > "$deck"
}

# Trim the preset by a short open-loop run of the transistor deck, pump held
say "open-loop trim run on transistors"
t_div=5e-9
loop_deck trim.sp transistors "$v_start" 10e-9 1 80e-9 "$t_div"
run_spice trim.sp
f_trim=$("$bin/leyphase" frequency trim.txt 'v(clk)' 40e-9 80e-9 | sed -n 's/^frequency_hz = //p')
[ -n "$f_trim" ] || fail "no frequency in the trim run"
t_fb=$("$bin/leyphase" first-edge trim.txt 'v(fb)' "$t_div" 80e-9 | sed -n 's/^edge_s = //p')
[ -n "$t_fb" ] || fail "no feedback edge in the trim run"
v_trim=$(calc "$v_start + ($target - $f_trim) / $kvco_local")
say "open loop at $v_start V runs at $f_trim Hz, preset trimmed to $v_trim V, first fb edge at $t_fb s"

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

# Settle on the fallback route: behavioural VCO and dividers, transistor pump and filter
t_div_settle=5e-9
say "settling run, behavioural VCO and dividers"
loop_deck settle_probe.sp behavioural "$v_trim" 10e-9 1 60e-9 "$t_div_settle"
run_spice settle_probe.sp
t_fb_settle=$("$bin/leyphase" first-edge settle_probe.txt 'v(fb)' "$t_div_settle" 60e-9 | sed -n 's/^edge_s = //p')
[ -n "$t_fb_settle" ] || fail "no feedback edge in the behavioural probe run"
t_lead=$(calc "$t_fb_settle - 1e-9")
t_ref0=$(calc "$t_lead - int(($t_lead - 2e-9) / $tref) * $tref")
t_enable=$(calc "$t_lead + 4 * $tref - 5e-9")
t_stop=$(calc "$t_enable + 1.6e-6")
loop_deck settle.sp behavioural "$v_trim" "$t_ref0" "$t_enable" "$t_stop" "$t_div_settle"
run_spice settle.sp

# Judge lock, lead-in and spur on the settling run
t_last=$(calc "$t_stop - 32 * $tref - 1e-9")
"$bin/leyphase" frequency settle.txt 'v(fb)' "$t_div_settle" "$t_enable" > leadin_frequency.txt || fail "no lead-in frequency"
"$bin/leyphase" phase-error settle.txt 'v(ref)' 'v(fb)' 2e-9 "$t_enable" 87e-12 1 > leadin_error.txt || fail "no lead-in phase"
"$bin/leyphase" phase-error settle.txt 'v(ref)' 'v(fb)' "$t_enable" "$t_stop" 87e-12 32 > settle_lock.txt \
    || fail "no phase error in the settling run"
"$bin/leyphase" spur settle.txt 'v(clk)' 32e6 "$t_last" "$(calc "$t_last + 32 * $tref")" > spur.txt || fail "no spur"

# Start the transistor deck in lock, reference 1 ns early, and run ten reference cycles
say "ten reference cycles on transistors, started in lock"
t_lead=$(calc "$t_div + ($t_fb - $t_div) * $f_trim / $target - 1e-9")
t_ref0=$(calc "$t_lead - int(($t_lead - 2e-9) / $tref) * $tref")
t_enable=$(calc "$t_lead - 5e-9")
t_stop=$(calc "$t_lead + 10 * $tref - 1e-9")
loop_deck closed.sp transistors "$v_trim" "$t_ref0" "$t_enable" "$t_stop" "$t_div"
run_spice closed.sp
"$bin/leyphase" phase-error closed.txt 'v(ref)' 'v(fb)' "$(calc "$t_lead - 2e-9")" "$t_stop" 87e-12 1 > check.txt \
    || fail "no phase error in the transistor run"
"$bin/leyphase" power closed.txt 'i(vsupply)' "$vdd" "$(calc "$t_stop - 8 * $tref")" "$t_stop" > power.txt \
    || fail "no power"

# Check the count and the sign of the correction
cycles=$("$bin/leyphase" count closed.txt 'v(fb)' "$(calc "$t_lead - 2e-9")" "$t_stop" | sed -n 's/^edge_count = //p')
[ -n "$cycles" ] || fail "no feedback count in the transistor run"
read -r first last < <(awk '/^# [0-9]/ { e[++k] = $3 } END { print e[1], e[k] }' check.txt)
count_ok=$([ "$cycles" = 10 ] && echo 1 || echo 0)
sign_ok=$(awk -v a="$first" -v b="$last" 'BEGIN { print (a > 0 && b < a && b > -a) ? 1 : 0 }')
settle_locked=$(figure locked settle_lock.txt)
locked=$(( settle_locked == 1 && count_ok == 1 && sign_ok == 1 ? 1 : 0 ))
say "settling run locked $settle_locked, transistor run: $cycles cycles, error $first ps to $last ps"

# Report
echo "locked = $locked"
echo "settle_locked = $settle_locked"
lock_time=$(figure lock_time_us settle_lock.txt)
[ -n "$lock_time" ] && echo "settle_time_us = $lock_time"
echo "transistor_cycles = $cycles"
echo "transistor_count_ok = $count_ok"
echo "transistor_sign_ok = $sign_ok"
echo "transistor_error_first_ps = $first"
echo "transistor_error_last_ps = $last"
echo "leadin_frequency_offset_ppm = $(calc "($(figure frequency_hz leadin_frequency.txt) / 32e6 - 1) * 1e6")"
echo "leadin_phase_offset_ps = $(figure error_last_ps leadin_error.txt)"
echo "spur_dbc = $(figure spur_dbc spur.txt)"
echo "power_mw = $(figure power_mw power.txt)"
echo "band = $band"
echo "icp_code = $icp"
echo "tap = $tap"
echo "preset_trim_mv = $(calc "($v_trim - $v_start) * 1e3")"
total=0
for part in search $swept trim settle_probe settle closed; do
    echo "${part}_cpu_min = $(calc "$(cat "$part.cpu") / 60")"
    total=$(calc "$total + $(cat "$part.cpu")")
done
echo "cpu_min = $(calc "$total / 60")"
