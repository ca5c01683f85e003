#!/usr/bin/env bash
# Jitter estimate at the lock point
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}/jitter
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
temp=${SIGNOFF_TEMP:?SIGNOFF_TEMP is not set}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
bin=$root/build/bin

say() { printf 'jitter: %s\n' "$*" >&2; }
fail() { say "$*"; exit 1; }
calc() { awk "BEGIN { printf \"%.8g\", $* }"; }
figure() { sed -n "s/^$1 = //p" "$2" | tail -n 1; }

# Read the loop values from a key = value file and from key=value arguments
# The names that the model's point command prints are taken too, and its loop figures are skipped.
declare -A given=()
declare -A alias=([vctrl_v]=vctrl [icp_a]=icp [r_ohm]=r [c1_f]=c1 [c2_f]=c2 [kvco_hz_per_v]=kvco [reset_s]=reset)
read_pair() {
    local key=${1%%=*} value=${1#*=}
    key=${key// /}
    value=${value// /}
    key=${alias[$key]:-$key}
    [[ $key =~ ^(fvco_hz|bandwidth_hz|zeta)$ ]] && return
    [[ $key =~ ^(n|band|vctrl|icp|icp_code|r|c1|c2|kvco|reset)$ ]] || fail "unknown loop value '$key'"
    [[ $value =~ ^[-+0-9.eE]+$ ]] || fail "loop value $key = '$value' is not a number"
    given[$key]=$value
}
for argument in "$@"; do
    if [[ $argument == *=* ]]; then
        read_pair "$argument"
    else
        [ -r "$argument" ] || fail "no loop value file $argument"
        while IFS= read -r line || [ -n "$line" ]; do
            line=${line%%#*}
            [[ $line =~ ^[[:space:]]*$ ]] && continue
            [[ $line == *=* ]] || fail "$argument: '$line' is not key = value"
            read_pair "$line"
        done < "$argument"
    fi
done
n=${given[n]:-31}
r=${given[r]:-33e3}
c1=${given[c1]:-50e-12}
c2=${given[c2]:-1e-12}
reset=${given[reset]:-250e-12}
icp_code=${given[icp_code]:-5}
target=$(calc "$n * 32e6")
period=$(calc "1 / $target")
vlo=$(calc "0.25 * $vdd")
vhi=$(calc "0.70 * $vdd")

for tool in jitter leyphase; do
    [ -x "$bin/$tool" ] || fail "$bin/$tool is missing (make tools)"
done
mkdir -p "$dir"
cd "$dir"
say "corner ${SIGNOFF_CORNER:-?}, vdd $vdd V, N = $n, VCO at $target Hz"
say "every figure below is an estimate from simulated sensitivities and device noise, not from a noisy transient"

# Time one ngspice run and add its CPU seconds to the total
TIMEFORMAT='%U %S'
cpu_total=0
run_spice() {
    local deck=$1 log=${1%.sp}.log cpu
    cpu=$( { time ngspice -b "$deck" > "$log" 2>&1; } 2>&1 ) || fail "ngspice failed on $deck (see $log)"
    grep -q -E '^(Error|ERROR)' "$log" && fail "ngspice reported an error in $log"
    grep -q -i 'warning.*IC on non-existent node' "$log" && fail "an initial condition missed its node in $log"
    cpu=$(awk -v cpu="$cpu" 'BEGIN { split(cpu, t, " "); printf "%.2f", t[1] + t[2] }')
    cpu_total=$(calc "$cpu_total + $cpu")
    say "$deck took $cpu CPU seconds"
}

# Take the instances of the VCO one level down, so that the ring nodes and lines are top-level nets
vco_body=$(awk 'tolower($1) == ".subckt" && tolower($2) == "vco" { inside = 1; next }
                inside && tolower($1) ~ /^\.ends/ { inside = 0 }
                inside && tolower($1) ~ /^x/ { for (k = 1; k <= NF; k++) if ($k == "vss") $k = "0"; print }' \
    "$root/spice/vco.spice")
for net in n1 n2 n3 pstarve nstarve ib_ring clk; do
    grep -q -w "$net" <<< "$vco_body" || fail "spice/vco.spice has no net $net"
done
ring_nets_only=$(grep -v -i -E '^xv2i ' <<< "$vco_body")

deck_head() {
    cat <<EOF
* $1
.include $header
.include $netlist
.options method=trap klu
vsupply vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
EOF
    local bit
    for bit in 2 1 0; do
        if (( band >> bit & 1 )); then echo "vb$bit b$bit 0 {vdd}"; else echo "vb$bit b$bit 0 0"; fi
        echo "rb$bit b$bit band$bit 1k"
    done
}

# Clock load of the divider, phasegen and wire, as in the VCO bench
vco_deck() {
    deck_head "$1"
    echo "xbias en ib_v2i ib_amp ib_ring vdd 0 bias"
    echo "$vco_body"
    echo "cclk clk 0 45f"
}

# Measure the VCO frequency at a list of control voltages, 50 steps a cycle
frequency_at() {
    local deck=$1 stop=60e-9 step k=0 v
    shift
    step=$(calc "$period / 50")
    {
        vco_deck "VCO frequency for the jitter estimate"
        echo "vctl vctrl 0 $1"
        echo ".ic v(n1)=0"
        echo ".control"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        for v in "$@"; do
            echo "alter vctl dc = $v"
            echo "tran $step $stop 0 $step"
            echo "wrdata ${deck%.sp}_$k.txt v(clk)"
            echo "destroy all"
            k=$((k + 1))
        done
        echo "quit"
        echo ".endc"
        echo ".end"
    } > "$deck"
    run_spice "$deck"
    : > "${deck%.sp}.freq"
    for ((k = 0; k < $#; k++)); do
        f=$("$bin/leyphase" frequency "${deck%.sp}_$k.txt" 'v(clk)' 30e-9 "$stop" | sed -n 's/^frequency_hz = //p')
        [ -n "$f" ] || fail "no clk frequency in ${deck%.sp}_$k.txt"
        echo "$f" >> "${deck%.sp}.freq"
    done
}

# Read the frequencies that frequency_at left, one a line
frequencies() { tr '\n' ' ' < "$1"; echo; }

# Find the band as the logic does, the lowest whose top reaches 1.04 times the target
if [ -z "${given[band]:-}" ]; then
    low=0
    high=7
    while (( low < high )); do
        band=$(( (low + high) / 2 ))
        frequency_at "band$band.sp" "$vhi"
        f=$(frequencies "band$band.freq")
        say "band $band at vhi: $f Hz"
        if awk -v f="$f" -v t="$target" 'BEGIN { exit !(f >= 1.04 * t) }'; then high=$band; else low=$((band + 1)); fi
    done
    band=$low
else
    band=${given[band]}
fi

# Find vctrl for the target by the secant rule, from the two ends of the window
if [ -z "${given[vctrl]:-}" ]; then
    frequency_at window.sp "$vlo" "$vhi"
    read -r f_lo f_hi < <(frequencies window.freq)
    v_a=$vlo; f_a=$f_lo; v_b=$vhi; f_b=$f_hi
    awk -v a="$f_a" -v b="$f_b" -v t="$target" 'BEGIN { exit !(a < t && t < b) }' \
        || fail "band $band spans $f_a to $f_b Hz, which misses $target Hz"
    for step_count in 1 2 3 4 5; do
        vctrl=$(calc "$v_a + ($target - $f_a) * ($v_b - $v_a) / ($f_b - $f_a)")
        frequency_at "secant$step_count.sp" "$vctrl"
        f=$(frequencies "secant$step_count.freq")
        say "band $band, vctrl $vctrl V: $f Hz"
        awk -v f="$f" -v t="$target" 'BEGIN { exit !((f - t) ^ 2 < (1e-3 * t) ^ 2) }' && break
        v_a=$v_b; f_a=$f_b; v_b=$vctrl; f_b=$f
        [ "$step_count" = 5 ] && fail "vctrl search did not reach 0.1 % of $target Hz"
    done
else
    vctrl=${given[vctrl]}
fi

# Take Kvco at the lock point from 10 mV either side
if [ -z "${given[kvco]:-}" ]; then
    frequency_at kvco.sp "$(calc "$vctrl - 0.01")" "$(calc "$vctrl + 0.01")"
    read -r f_minus f_plus < <(frequencies kvco.freq)
    kvco=$(calc "($f_plus - $f_minus) / 0.02")
else
    kvco=${given[kvco]}
fi
say "lock point: band $band, vctrl $vctrl V, Kvco $kvco Hz/V"

# Kick the ring nodes, twice with charges 2 fC and 4 fC, 200 steps a cycle
# The second run repeats the first one's planned phases at twice the charge, to check that the ISF
# scales with the charge. Its kicks do not land between the first one's, and they drift from them
# by the phase that the earlier kicks added (isf_phase_offset_max).
per_node=16
gap=4
warm=30
start=$(calc "$warm * $period")
stop=$(calc "$start + (3 * $per_node * $gap + 6) * $period")
step=$(calc "$period / 200")
for size in 1 2; do
    charge=$(calc "2e-15 * $size")
    "$bin/jitter" plan --start "$start" --period "$period" --per-node $per_node --gap $gap \
        --charge "$charge" --width 20e-12 --kicks "kicks$size.txt" --sources "kicks$size.spice"
    {
        vco_deck "Ring kicks of $charge C"
        echo "vctl vctrl 0 $vctrl"
        cat "kicks$size.spice"
        echo ".ic v(n1)=0"
        echo ".control"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "tran $step $stop 0 $step"
        echo "wrdata kick$size.txt v(clk) v(n1) v(n2) v(n3) v(pstarve) v(nstarve) v(ib_ring)"
        echo "quit"
        echo ".endc"
        echo ".end"
    } > "kick$size.sp"
    if [ $size = 1 ]; then
        say "kick run $size, $((3 * per_node)) kicks of $charge C"
    else
        say "kick run $size, $((3 * per_node)) kicks of $charge C at the phases planned for run 1"
    fi
    run_spice "kick$size.sp"
done
points=16
"$bin/jitter" isf --wave kick1.txt --kicks kicks1.txt --wave2 kick2.txt --kicks2 kicks2.txt --vdd "$vdd" \
    --points $points --isf isf.txt --bias bias.txt > isf_figures.txt || fail "ISF extraction failed"
cat isf_figures.txt
line_p=$(figure line_pstarve_v isf_figures.txt)
line_n=$(figure line_nstarve_v isf_figures.txt)
line_k=$(figure line_ib_ring_v isf_figures.txt)
f_vco=$(awk -v f="$(figure vco_frequency_mhz isf_figures.txt)" 'BEGIN { print f * 1e6 }')

# Frequency sensitivity of the ring to each line, lines forced, 5 mV steps
sense_step=0.005
{
    deck_head "Ring sensitivity to its lines"
    echo "$ring_nets_only"
    echo "cclk clk 0 45f"
    echo "vpline pstarve 0 $line_p"
    echo "vnline nstarve 0 $line_n"
    echo "vkline ib_ring 0 $line_k"
    echo ".ic v(n1)=0"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    k=0
    for case in "none" "vpline $(calc "$line_p + $sense_step")" "vnline $(calc "$line_n + $sense_step")" \
                "vkline $(calc "$line_k + $sense_step")"; do
        echo "alter vpline dc = $line_p"
        echo "alter vnline dc = $line_n"
        echo "alter vkline dc = $line_k"
        [ "$case" = none ] || echo "alter ${case% *} dc = ${case#* }"
        echo "tran $(calc "$period / 100") 60e-9 0 $(calc "$period / 100")"
        echo "wrdata lines_$k.txt v(clk)"
        echo "destroy all"
        k=$((k + 1))
    done
    echo "quit"
    echo ".endc"
    echo ".end"
} > lines.sp
say "line sensitivities"
run_spice lines.sp
for k in 0 1 2 3; do
    f=$("$bin/leyphase" frequency "lines_$k.txt" 'v(clk)' 30e-9 60e-9 | sed -n 's/^frequency_hz = //p')
    [ -n "$f" ] || fail "no clk frequency in lines_$k.txt"
    echo "$f"
done > lines_frequency.txt
read -r f0 fp fn fk < <(tr "\n" " " < lines_frequency.txt; echo)
dfdvp=$(calc "($fp - $f0) / $sense_step")
dfdvn=$(calc "($fn - $f0) / $sense_step")
dfdvk=$(calc "($fk - $f0) / $sense_step")
echo "dfdv_pstarve_mhz_per_v = $(calc "$dfdvp / 1e6")"
echo "dfdv_nstarve_mhz_per_v = $(calc "$dfdvn / 1e6")"
echo "dfdv_ib_ring_mhz_per_v = $(calc "$dfdvk / 1e6")"

# Noise of the ring with its nodes held at each bias point, and of the lines at the first point
read -r v1 v2 v3 < <(awk 'NR == 2 { print $2, $3, $4 }' bias.txt)
{
    deck_head "Ring and line noise at the cycle's bias points"
    echo "xbias en ib_v2i ib_amp ib_ring vdd 0 bias"
    echo "$vco_body"
    echo "cclk clk 0 45f"
    echo "vctl vctrl 0 $vctrl ac 1"
    for node in 1 2 3; do
        echo "vhold$node n$node 0 0.9"
        echo "hsense$node sense$node 0 vhold$node 1"
    done
    echo "bfreq fnoise 0 v = $dfdvp * v(pstarve) + $dfdvn * v(nstarve) + $dfdvk * v(ib_ring)"
    echo ".control"
    echo "set sparse"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    : > held.txt
    awk 'NR > 1' bias.txt | while read -r phase h1 h2 h3; do
        echo "alter vhold1 dc = $h1"
        echo "alter vhold2 dc = $h2"
        echo "alter vhold3 dc = $h3"
        for node in 1 2 3; do
            echo "noise v(sense$node) vctl dec 10 1k 100meg 1"
            echo "setplot previous"
            echo "wrdata held_${phase}_$node.txt all"
            echo "$node $phase held_${phase}_$node.txt" >> held.txt
        done
    done
    echo "alter vhold1 dc = $v1"
    echo "alter vhold2 dc = $v2"
    echo "alter vhold3 dc = $v3"
    echo "noise v(fnoise) vctl dec 10 1k 100meg 1"
    echo "setplot previous"
    echo "wrdata current.txt all"
    echo "noise v(nstarve) vctl dec 10 1k 100meg 1"
    echo "setplot previous"
    echo "wrdata nstarve.txt all"
    echo "quit"
    echo ".endc"
    echo ".end"
} > noise.sp
say "ring noise at $points points of the cycle, and the current path"
run_spice noise.sp
[ "$(wc -l < held.txt)" = $((3 * points)) ] || fail "held noise list is short"

# Pump and iref noise into vctrl with both halves on, as during the reset pulse
{
    deck_head "Pump noise into vctrl"
    echo "xbias en ib_v2i ib_amp ib_ring vdd 0 bias"
    echo "vsinkv ib_v2i 0 0.6"
    echo "vsinkr ib_ring 0 0.6"
    # vir from ten segments of the preset string, since the preset's decoder is idle here
    previous=0
    for k in 1 2 3 4 5 6 7 8 9; do
        node=s$k
        [ $k = 2 ] && node=vir
        echo "xrv$k $node $previous 0 sky130_fd_pr__res_high_po w=1.41 l=22.7"
        previous=$node
    done
    echo "xrv10 vdd $previous 0 sky130_fd_pr__res_high_po w=1.41 l=22.7"
    echo "xref en vir ib_amp pbias nbias vdd 0 iref"
    for bit in 3 2 1 0; do
        if (( icp_code >> bit & 1 )); then echo "vicp$bit icp$bit 0 {vdd}"; else echo "vicp$bit icp$bit 0 0"; fi
    done
    echo "vup up 0 {vdd}"
    echo "vupb upb 0 0"
    echo "vdn dn 0 {vdd}"
    echo "vdnb dnb 0 0"
    echo "vgear gear 0 0"
    echo "vpen pen 0 {vdd}"
    echo "xpump up upb dn dnb icp3 icp2 icp1 icp0 gear pen pbias nbias vctrl vdd 0 pump"
    echo "vhold vctrl 0 $vctrl ac 1"
    echo "hsense sense 0 vhold 1"
    echo ".control"
    echo "set sparse"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "noise v(sense) vhold dec 10 1k 100meg 1"
    echo "setplot previous"
    echo "wrdata pump.txt all"
    echo "alter vdn dc = 0"
    echo "alter vdnb dc = $vdd"
    echo "op"
    echo "print i(vhold)"
    echo "quit"
    echo ".endc"
    echo ".end"
} > pump.sp
say "pump noise, code $icp_code, both halves on"
run_spice pump.sp
icp_measured=$(awk '/^i\(vhold\) = / { print $3 }' pump.log | tail -n 1)
[ -n "$icp_measured" ] || fail "no pump current in pump.log"
icp=${given[icp]:-$icp_measured}
echo "icp_measured_ua = $(calc "$icp_measured * 1e6")"

# Combine the sources in the loop
# The phase generator enters at its 2 ps budget (architecture, Loop budgets), not a simulation. Its
# device noise is estimated at about 0.1 to 0.2 ps, and its delay moves by -0.21 ps per mV of its
# supply in simulation (Design review of the architecture, B5), so about 10 mV rms of supply noise
# takes the whole budget.
cat > values.txt <<EOF
n = $n
icp = $icp
r = $r
c1 = $c1
c2 = $c2
kvco = $kvco
f_reference = 32e6
f_vco = $f_vco
reset = $reset
temp = $temp
reference_dbc = -150
phasegen_ps = 2
EOF
say "loop: N $n, Icp $icp A, R $r, C1 $c1, C2 $c2, Kvco $kvco Hz/V, reset $reset s"
"$bin/jitter" estimate --values values.txt --isf isf.txt --held held.txt --current current.txt --pump pump.txt \
    --nstarve nstarve.txt --dfdvn "$dfdvn" --table phase_noise.txt || fail "jitter estimate failed"
echo "lock_band = $band"
echo "lock_vctrl_v = $vctrl"
echo "kvco_mhz_per_v = $(calc "$kvco / 1e6")"
echo "jitter_cpu_s = $cpu_total"
say "table of L(f) by source in $dir/phase_noise.txt"
say "jitter_phasegen_ps is the architecture's 2 ps budget for the phase generator, not a simulation"
say "the budget rests on its device noise of about 0.1 to 0.2 ps (an estimate) and -0.21 ps per mV of its supply (simulated)"
say "the divider and pfd are left out of the reference path, which carries only the -150 dBc/Hz floor (see pfd_edge_to_output)"
say "done, estimate only: ngspice devices are silent in transient, so this is built from ISF and .noise"
