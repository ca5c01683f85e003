#!/usr/bin/env bash
# Loop model bench
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
corner=${SIGNOFF_CORNER:-unknown}
temp=${SIGNOFF_TEMP:-unknown}
scope=${MODEL_SCOPE:-all}
bin=$root/build/bin
decks=$root/benches/model

say() { printf 'model: %s\n' "$*" >&2; }
fail() { say "$*"; exit 1; }

for tool in model leyphase; do
    [ -x "$bin/$tool" ] || fail "$bin/$tool is missing (make tools)"
done

# The step scope measures only what the model's step command reads, for the loop bench's agreement run.
# Its VCO table stops at the band of the step, since each band's first point starts from the band below.
# MODEL_GEAR narrows its pump tables to the gear of the step, and the bias start is left out.
gear=${MODEL_GEAR:-}
case "$scope" in
all)
    last_band=7
    [ -z "$gear" ] || fail "MODEL_GEAR is set to '$gear', but the linear figures and lock runs need both gears"
    ;;
step)
    last_band=${MODEL_BAND:-}
    [[ $last_band =~ ^[0-7]$ ]] || fail "MODEL_SCOPE=step needs MODEL_BAND, the band of the step (0 to 7)"
    [ -z "$gear" ] || [[ $gear =~ ^[01]$ ]] || fail "MODEL_GEAR is '$gear', not 0 or 1"
    ;;
*) fail "MODEL_SCOPE is '$scope', not all or step" ;;
esac
gears=${gear:-0 1}

# MODEL_TEMPERATURE=1 adds the band ends over temperature and the die temperature sweeps (make
# temperature-sweep). Sign-off leaves them out, since CI is over its CPU budget.
sweep=${MODEL_TEMPERATURE:-0}
[[ $sweep =~ ^[01]$ ]] || fail "MODEL_TEMPERATURE is '$sweep', not 0 or 1"
[ "$sweep" = 0 ] || [ "$scope" = all ] || fail "the temperature sweeps need MODEL_SCOPE=all"
gear_lines=".param first_gear=${gears%% *} last_gear=${gears##* }"
cd "$dir"
say "corner $corner, vdd $vdd V, temperature $temp C, scope $scope, gears $gears"

# Assemble a block deck from its file, less the title, with the lines of deck_lines after the includes,
# and run it, keeping its CPU seconds
TIMEFORMAT='%U %S'
run_deck() {
    local name=$1 log=$1.log cpu
    shift
    {
        echo "* model bench: $name, corner $corner"
        echo ".include $header"
        echo ".include $netlist"
        for parent in "$@"; do echo ".include $root/spice/$parent.spice"; done
        [ -z "${deck_lines:-}" ] || echo "$deck_lines"
        tail -n +2 "$decks/$name.sp"
    } > "$name.sp"
    say "running $name"
    cpu=$( { time ngspice -b "$name.sp" > "$log" 2>&1; } 2>&1 ) || fail "ngspice failed on $name.sp (see $dir/$log)"
    grep -q -i 'fatal\|no such vector\|warning.*IC on non-existent node\|simulation(s) aborted\|timestep too small' "$log" \
        && fail "ngspice reported a fault in $dir/$log"
    # Only the VCO decks may miss a measure, which they retry with a new estimate
    if [ "$name" = vco ] || [ "$name" = vco_temps ]; then
        grep '^Error' "$log" | grep -q -v '^Error: measure' && fail "ngspice reported an error in $dir/$log"
    else
        grep -q '^Error' "$log" && fail "ngspice reported an error in $dir/$log"
    fi
    awk -v cpu="$cpu" 'BEGIN { split(cpu, t, " "); printf "%.2f\n", t[1] + t[2] }' > "$name.cpu"
}

# Print the gear drop keys: the time of each compare from the drop on, and per code its charge less the
# settled normal gear, which is the mean of the last 8 compares. Those 8 are left out of the table, so its
# last excess shows whether the pump had settled.
drop_table() {
    local period
    period=$(pick geardrop.log 'GEARDROP period')
    awk -v codes="0 15" -v settle=8 -v span=2e-6 -v period="$period" '
        function bad(text) { printf "geardrop.log: %s\n", text > "/dev/stderr"; failed = 1; exit 1 }
        $1 == "GEARDROP" && $2 == "charge" {
            if (NF != 5 || $3 !~ /^[0-9]+$/ || $4 !~ /^-?[0-9]+$/ || $5 !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/)
                bad("unreadable line: " $0)
            if (($3, $4 + 0) in charge)
                bad("compare " $4 " of code " $3 " is given twice")
            charge[$3, $4 + 0] = $5 + 0
            count[$3]++
            if (!($3 in first) || $4 + 0 < first[$3]) first[$3] = $4 + 0
            if (!($3 in last) || $4 + 0 > last[$3]) last[$3] = $4 + 0
        }
        END {
            if (failed) exit 1
            n = split(codes, code, " ")
            if (!(period > 0)) bad("no period")
            for (k = 1; k <= n; k++) {
                c = code[k]
                if (!(c in count)) bad("no compares at code " c)
                if (count[c] != last[c] - first[c] + 1) bad("compares missing at code " c)
                if (first[c] >= 0) bad("no compare before the drop at code " c)
                if (last[c] != last[code[1]]) bad("the codes end at different compares")
            }
            end = last[code[1]]
            if (end * period < span * (1 - 1e-9)) bad(sprintf("the run ends %.3g s after the drop, before %g s", end * period, span))
            line = "pump_drop_time_s ="
            for (j = 0; j <= end - settle; j++) line = line sprintf(" %.9g", j * period)
            print line
            print "pump_drop_codes = " codes
            for (k = 1; k <= n; k++) {
                c = code[k]
                settled = 0
                for (j = end - settle + 1; j <= end; j++) settled += charge[c, j] / settle
                line = "pump_drop_excess_c_code" c " ="
                for (j = 0; j <= end - settle; j++) line = line sprintf(" %.6g", charge[c, j] - settled)
                print line
            }
        }' geardrop.log || fail "no gear drop table from $dir/geardrop.log"
}

# Print the rest of the line after a tag, or fail
pick() {
    local log=$1 tag=$2 line
    line=$(awk -v tag="$tag" 'index($0, tag " ") == 1 { print substr($0, length(tag) + 2) }' "$log" | tail -n 1)
    [ -n "$line" ] || fail "no '$tag' line in $dir/$log"
    printf '%s\n' "$line"
}

# Measure the blocks
parts="vco pump pfd pfdpump divider filter preset"
deck_lines=".param last_band=$last_band" run_deck vco vco
deck_lines=$gear_lines run_deck pump
run_deck pfd
deck_lines=$gear_lines run_deck pfdpump
run_deck divider divider
run_deck filter
run_deck preset
if [ "$scope" = all ]; then
    run_deck bias
    run_deck geardrop
    parts="$parts bias geardrop"
fi
run_deck v2i vco
parts="$parts v2i"

# Band ends at -40 and 125 C and a third temperature, the bench's own if it lies between them, for the
# temperature sweep. At the bench's own temperature bands 0 and 7 are measured again as a check, each end
# from the estimate that the VCO deck started it from.
if [ "$sweep" = 1 ]; then
    awk -v t="$temp" 'BEGIN { exit !(t == t + 0 && t >= -40 && t <= 125) }' \
        || fail "the temperature sweep needs a bench temperature from -40 to 125 C, not '$temp'"
    middle=$(awk -v t="$temp" 'BEGIN { print (t > -40 && t < 125) ? t : 27 }')
    temps="-40 $middle 125"
    checks=$(awk '$1 == "ROW" { f[$2, $3] = $4 }
        END { printf "check0=1e9 check1=%s check14=%.9g check15=%s", f[0, "0.34"], 1.25 * f[6, "0.25"] * 1.55, f[7, "0.34"] }' vco.log)
    deck_lines=".param temp1=-40 temp2=$middle temp3=125 own=$temp $checks" run_deck vco_temps vco
    parts="$parts vco_temps"
fi

grep -q '^FAIL' vco.log && fail "no VCO frequency at $(grep '^FAIL' vco.log | head -n 1)"
points=$((6 * (last_band + 1)))
[ "$(grep -c '^ROW' vco.log)" = "$points" ] || fail "the VCO deck gave $(grep -c '^ROW' vco.log) of $points points"

# Write the parameter file
{
    echo "vdd = $vdd"
    echo "reference_hz = 32e6"
    echo "filter_r_ohm = $(pick filter.log 'FILTER r')"
    echo "filter_r_gear_ohm = $(pick filter.log 'FILTER r_gear')"
    echo "filter_c1_f = $(pick filter.log 'FILTER c1')"
    echo "filter_c2_f = $(pick filter.log 'FILTER c2')"

    read -r vlo vhi vstep < <(pick pump.log 'PUMP vctrl')
    echo "pump_vctrl_v = $(awk -v a="$vlo" -v s="$vstep" 'BEGIN { for (k = 0; k < 6; k++) printf "%.5f ", a + k * s }')"
    echo "pump_codes = 0 8 15"
    [ "$gears" = "0 1" ] || echo "pump_gears = $gears"
    for gear in $gears; do
        for code in 0 8 15; do
            echo "pump_up_a_gear${gear}_code$code = $(pick pump.log "PUMP up $gear $code")"
            echo "pump_down_a_gear${gear}_code$code = $(pick pump.log "PUMP down $gear $code")"
        done
    done
    echo "pump_transfer_offset_s = -300e-12 -100e-12 -20e-12 -5e-12 0 5e-12 20e-12 100e-12 300e-12"
    echo "pump_transfer_codes = 8"
    echo "pump_transfer_vctrl_v = $(pick pfdpump.log 'PFDPUMP vctrl')"
    for gear in $gears; do
        echo "pump_transfer_c_gear${gear}_code8 = $(awk -v g="$gear" '$1 == "PFDPUMP" && $2 == "charge" && $3 == g { printf "%s ", $6 }' pfdpump.log)"
    done
    [ "$scope" = step ] || drop_table

    echo "pfd_reset_s = $(pick pfd.log 'PFD reset')"
    read -r latency16 delay16 period16 < <(pick divider.log 'DIVIDER 16')
    read -r latency31 delay31 period31 < <(pick divider.log 'DIVIDER 31')
    echo "divider_delay_s = $(awk -v a="$delay16" -v b="$delay31" 'BEGIN { print (a + b) / 2 }')"
    echo "divider_latency_n = 16 31"
    echo "divider_latency_cycles = $latency16 $latency31"

    echo "preset_taps = 0 16 31"
    echo "preset_tap_v = $(pick preset.log 'PRESET tap 0') $(pick preset.log 'PRESET tap 16') $(pick preset.log 'PRESET tap 31')"
    echo "preset_r_vint_ohm = $(pick preset.log 'PRESET r_vint')"
    echo "preset_r_vctrl_ohm = $(pick preset.log 'PRESET r_vctrl')"
    [ "$scope" = step ] || echo "bias_start_s = $(pick bias.log 'BIAS start')"

    # Take the mean lag of the two starve lines, since both currents set the ring's edges
    read -r low_n low_p < <(pick v2i.log 'V2I 0.25')
    read -r high_n high_p < <(pick v2i.log 'V2I 0.70')
    echo "v2i_vctrl_v = $(awk -v v="$vdd" 'BEGIN { print 0.25 * v, 0.70 * v }')"
    echo "v2i_delay_s = $(awk -v a="$low_n" -v b="$low_p" -v c="$high_n" -v d="$high_p" 'BEGIN { print (a + b) / 2, (c + d) / 2 }')"

    [ "$last_band" = 7 ] || echo "vco_bands = $(seq -s ' ' 0 "$last_band")"
    echo "vco_vctrl_v = $(awk -v v="$vdd" 'BEGIN { for (k = 0; k < 6; k++) printf "%.5f ", v * (0.25 + 0.09 * k) }')"
    for band in $(seq 0 "$last_band"); do
        echo "vco_band${band}_hz = $(awk -v b="$band" '$1 == "ROW" && $2 == b { f[$3] = $4 }
            END { for (k = 0; k < 6; k++) printf "%s ", f[sprintf("%.2f", 0.25 + 0.09 * k)] }' vco.log)"
    done
} > params.txt

# Add the band ends over temperature, with the VCO deck's own points at the bench's temperature, once the
# repeated points agree with them within 0.1 %
if [ "$sweep" = 1 ]; then
    grep -q '^FAIL' vco_temps.log && fail "no VCO frequency at $(grep '^FAIL' vco_temps.log | head -n 1) over temperature"
    [ "$(grep -c '^ENDS' vco_temps.log)" = 36 ] || fail "the temperature deck gave $(grep -c '^ENDS' vco_temps.log) of 36 points"
    awk -v own="$temp" -v temps="$temps" '
        FNR == 1 { file++ }
        file == 1 && $1 == "ROW" && ($3 == "0.70" || $3 == "0.25") { table[$2, $3 + 0] = $4 }
        file == 2 && $1 == "ENDS" { ends[$2 + 0, $3, $4 + 0] = $5 }
        END {
            n = split(temps, t, " ")
            for (band = 0; band < 8; band += 7)
                for (share = 0.25; share < 0.8; share += 0.45) {
                    key = sprintf("%.2f", share) + 0
                    if (!((own + 0, band, key) in ends) || !((band, key) in table)) {
                        printf "no check point for band %d at %.2f vdd\n", band, share > "/dev/stderr"; exit 1
                    }
                    gap = ends[own + 0, band, key] / table[band, key] - 1
                    if (gap > 0.001 || gap < -0.001) {
                        printf "band %d at %.2f vdd: %s Hz over temperature against %s Hz in the VCO deck\n",
                            band, share, ends[own + 0, band, key], table[band, key] > "/dev/stderr"; exit 1
                    }
                }
            print "vco_table_temp_c = " own
            print "vco_temps_c = " temps
            for (band = 0; band < 8; band++) {
                line = "vco_ends_band" band "_hz ="
                for (k = 1; k <= n; k++)
                    for (end = 0; end < 2; end++) {
                        key = end ? 0.7 : 0.25
                        value = t[k] == own ? table[band, key] : ends[t[k] + 0, band, key]
                        if (value == "") { printf "no band end for band %d at %s C\n", band, t[k] > "/dev/stderr"; exit 1 }
                        line = line " " value
                    }
                print line
            }
        }' vco.log vco_temps.log >> params.txt || fail "the band ends over temperature do not match the VCO deck"
fi

# The divider must give exactly N between its first two edges
[ "$period16" = 16 ] && [ "$period31" = 31 ] || fail "the divider gave $period16 and $period31 cycles for N = 16 and 31"
check=()
[ "$scope" = all ] || check=(step)
"$bin/model" check params.txt "${check[@]}" > /dev/null || fail "the parameter file is not complete, see $dir/params.txt"
say "parameters in $dir/params.txt"

# Run the jitter estimate once, at the typical corner's own 1.8 V and 27 C, where its rows are judged.
# signoff sim reruns the bench at tt for the crossings of other rows, and a fault reruns its own row in a
# copy under faults/, which holds no jitter row, so both leave it out. MODEL_JITTER=1 forces it, 0 drops it.
jitter=${MODEL_JITTER:-auto}
if [ "$jitter" = auto ]; then
    jitter=0
    if [ "$corner" = tt ] && [[ $dir != */faults/*/run/* ]] \
        && awk -v v="$vdd" -v t="$temp" 'BEGIN { exit !(v == 1.8 && t == 27) }'; then
        jitter=1
    fi
fi

if [ "$scope" = step ]; then
    jitter=0
    say "step scope, so the linear figures, the lock runs and the jitter estimate are left out"
else
    # Linear figures over every N and band
    "$bin/model" analyze params.txt loop_table.txt > analyze.txt || fail "the linear analysis failed"
    cat analyze.txt

    # Cold start and N steps need the Verilated logic; without it the lock rows have no figure
    status=0
    "$bin/model" lock params.txt lock_table.txt > lock.txt || status=$?
    if [ "$status" = 0 ]; then
        cat lock.txt
    elif [ "$status" = 3 ]; then
        say "the tool was built without the logic, so lock_time_us and retune_time_us are not printed"
    else
        fail "the cold start and N step runs failed"
    fi
    # Die temperature sweeps around the logic, from a lock at either end of the range
    if [ "$sweep" = 1 ]; then
        status=0
        cpu=$( { time "$bin/model" sweep params.txt sweep_table.txt > sweep.txt 2>&3; } 3>&2 2>&1 ) || status=$?
        if [ "$status" = 0 ]; then
            cat sweep.txt
            awk -v cpu="$cpu" 'BEGIN { split(cpu, t, " "); printf "%.2f\n", t[1] + t[2] }' > sweep.cpu
            parts="$parts sweep"
        elif [ "$status" = 3 ]; then
            say "the tool was built without the logic, so the temperature sweeps are not printed"
        else
            fail "the temperature sweeps failed"
        fi
    else
        say "the temperature sweeps are left out of this run (MODEL_TEMPERATURE=1 runs them)"
    fi
    [ "$jitter" = 1 ] || say "the jitter estimate is left out of this run, since jitter_ps is judged at tt, 1.8 V and 27 C alone"
fi

# Hand the loop values at 992 MHz to the jitter estimate
if [ "$jitter" = 1 ]; then
    "$bin/model" point params.txt 31 > loop_point.txt || fail "no loop values at N = 31"
    if [ -x "$root/benches/jitter.sh" ]; then
        (cd "$root" && benches/jitter.sh "$dir/loop_point.txt") > jitter.txt || fail "the jitter estimate failed"
        grep -q '^jitter_ps = ' jitter.txt || fail "the jitter estimate printed no jitter_ps"
        grep -E '^[a-z0-9_]+ = ' jitter.txt | grep -v '^cpu_min = '
    else
        say "benches/jitter.sh is not present, so jitter_ps is not printed"
    fi
fi

# Report the block figures and the CPU time by part
awk '{ printf "pfd_reset_ps = %.1f\n", $0 * 1e12 }' <<< "$(pick pfd.log 'PFD reset')"
echo "fb_delay_ps = $(awk -v a="$delay16" -v b="$delay31" 'BEGIN { printf "%.1f", (a + b) / 2 * 1e12 }')"
[ "$scope" = step ] || echo "bias_start_ns = $(awk -v t="$(pick bias.log 'BIAS start')" 'BEGIN { printf "%.1f", t * 1e9 }')"
if [ "$scope" = all ]; then
    # Leave out the compare on the drop edge, which still runs in the wide gear
    awk '$1 ~ /^pump_drop_excess_c_code/ { for (k = 4; k <= NF; k++) if ($k * $k > most * most) most = $k + 0 }
        END { printf "pump_drop_excess_max_fc = %.3f\n", most * 1e15 }' params.txt
fi
echo "v2i_lag_low_ns = $(awk -v a="$low_n" -v b="$low_p" 'BEGIN { printf "%.2f", (a + b) / 2 * 1e9 }')"
echo "v2i_lag_high_ns = $(awk -v a="$high_n" -v b="$high_p" 'BEGIN { printf "%.2f", (a + b) / 2 * 1e9 }')"
for part in $parts; do
    echo "${part}_cpu_min = $(awk -v s="$(cat "$part.cpu")" 'BEGIN { printf "%.3f", s / 60 }')"
done

# Take the whole CPU time of the script's children, the model runs included
times > times.txt
tail -n 1 times.txt | awk '{
    for (k = 1; k <= 2; k++) { split($k, part, "m"); sub("s", "", part[2]); total += part[1] * 60 + part[2] }
    printf "cpu_min = %.3f\n", total / 60 }'
say "done"
