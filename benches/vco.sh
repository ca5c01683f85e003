#!/usr/bin/env bash
# VCO tuning bench
set -euo pipefail

# Reduce a sweep table to the figures
# overlap_guard_pct is the least ratio of a band top to the next band bottom, less one. The band
# search needs it at (1.04 + d)(1.02 + d) - 1, with d the drift reserve, so that no target fails
# the guards of both neighbouring bands. power_near_992_mw is the whole deck, divider and phases too.
# A table without eight bands of equal, numeric rows fails.
reduce_table() {
  awk -v pole="$2" 'NR == 1 { next }
  NF != 4 || $1 !~ /^[0-7]$/ || $2 !~ /^[0-9.]+$/ || $3 !~ /^[0-9.]+$/ || $4 !~ /^[0-9.]+$/ { bad = 1; next }
  {
  b = $1; k = n[b]++; v[b, k] = $2; f[b, k] = $3; p[b, k] = $4
  if (nearest == "" || (f[b, k] - 992) ^ 2 < (nearest - 992) ^ 2) { nearest = f[b, k]; power = p[b, k] }
}
END {
  if (bad) { print "vco: unreadable row in " FILENAME > "/dev/stderr"; exit 1 }
  for (b = 0; b < 8; b++)
    if (n[b] < 3 || n[b] != n[0]) { print "vco: band " b " has " n[b] + 0 " points in " FILENAME > "/dev/stderr"; exit 1 }
  overlap = 1e9
  guard = 1e9
  for (b = 0; b < 8; b++) {
    m = n[b] - 1
    lo[b] = f[b, 0]; hi[b] = f[b, m]
    slope = (hi[b] - lo[b]) / (v[b, m] - v[b, 0])
    dev = 0
    for (k = 0; k < m; k++) {
      d = ((f[b, k + 1] - f[b, k]) / (v[b, k + 1] - v[b, k]) / slope - 1) * 100
      if (d < 0) d = -d
      if (d > dev) dev = d
    }
    printf "f_lo_b%d_mhz = %.1f\nf_hi_b%d_mhz = %.1f\n", b, lo[b], b, hi[b]
    printf "kvco_b%d_mhz_per_v = %.1f\nslope_dev_b%d_pct = %.2f\n", b, slope, b, dev
  }
  for (b = 0; b < 7; b++) {
    common = hi[b] - lo[b + 1]
    share = common / (hi[b] - lo[b])
    if (common / (hi[b + 1] - lo[b + 1]) < share) share = common / (hi[b + 1] - lo[b + 1])
    if (share * 100 < overlap) overlap = share * 100
    if ((hi[b] / lo[b + 1] - 1) * 100 < guard) guard = (hi[b] / lo[b + 1] - 1) * 100
  }
  printf "fmin_mhz = %.1f\nfmax_mhz = %.1f\noverlap_pct = %.1f\n", lo[0], hi[7], overlap
  printf "overlap_guard_pct = %.1f\nv2i_pole_mhz = %s\npower_near_992_mw = %.2f\n", guard, pole, power
}' "$1"
}

# Check the reduction against tables with known figures, then stop
if [ "${1:-}" = "--check" ]; then
  cases=tests/cases
  expect() {
    local file=$1 name=$2 want=$3 got
    got=$(reduce_table "$cases/$file" 50.0 | awk -v n="$name" '$1 == n { print $3 }')
    if [ "$got" != "$want" ]; then
      echo "vco check: $file $name = ${got:-missing}, expected $want" >&2
      exit 1
    fi
    echo "vco check: $file $name = $got" >&2
  }
  expect vco_table_rising.txt fmin_mhz 400.0
  expect vco_table_rising.txt fmax_mhz 1440.0
  expect vco_table_rising.txt overlap_pct 45.5
  expect vco_table_rising.txt overlap_guard_pct 20.0
  expect vco_table_rising.txt kvco_b0_mhz_per_v 246.9
  expect vco_table_rising.txt kvco_b7_mhz_per_v 419.8
  expect vco_table_rising.txt slope_dev_b3_pct 0.00
  expect vco_table_rising.txt power_near_992_mw 10.00
  expect vco_table_falling.txt fmax_mhz 1300.0
  expect vco_table_falling.txt overlap_pct 38.5
  expect vco_table_falling.txt overlap_guard_pct 10.9
  expect vco_table_falling.txt slope_dev_b3_pct 50.00
  expect vco_table_falling.txt slope_dev_b4_pct 0.00
  for file in vco_table_short.txt vco_table_garbled.txt vco_table_missing.txt; do
    if reduce_table "$cases/$file" 50.0 > /dev/null 2>&1; then
      echo "vco check: $file was accepted" >&2
      exit 1
    fi
    echo "vco check: $file rejected" >&2
  done
  echo "vco check: passed" >&2
  exit 0
fi

: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_VDD:?}"
corner=${SIGNOFF_CORNER:-unknown}
dir=$SIGNOFF_DIR
table=$dir/vco_table.txt
points=6

# Time one ngspice run and add up its CPU seconds
TIMEFORMAT='%U %S'
cpu_total=0
run_spice() {
  local deck=$1 log=${1%.sp}.log cpu
  if ! cpu=$( { time ngspice -b "$deck" > "$log" 2>&1; } 2>&1 ); then
    echo "vco: ngspice failed on $deck, see $log" >&2
    exit 1
  fi
  # A measure that finds no crossing only asks for a rerun, and the rows show whether one was missed
  if grep -E '^(Error|ERROR)' "$log" | grep -q -v '^Error: measure' || grep -q -i 'warning.*on non-existent node' "$log"; then
    echo "vco: ngspice reported an error or a missing node in $log" >&2
    exit 1
  fi
  cpu_total=$(awk -v total="$cpu_total" -v cpu="$cpu" 'BEGIN { split(cpu, t, " "); printf "%.2f", total + t[1] + t[2] }')
}

# Build the vctrl list over the window, 0.25 vdd to 0.70 vdd
vctrls=$(awk -v v="$SIGNOFF_VDD" -v n="$points" \
  'BEGIN { for (k = 0; k < n; k++) printf "%.5f ", v * (0.25 + 0.45 * k / (n - 1)) }')
half=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')
vpole=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { printf "%.5f %.5f %.5f", 0.25 * v, 0.475 * v, 0.70 * v }')

# Write the circuit of every deck
circuit() {
  cat <<EOF
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PWD/spice/vco.spice
.include $PWD/spice/divider.spice
.include $PWD/spice/phasegen.spice
.options method=trap klu

* supply, enable and control
Vdd vdd 0 $SIGNOFF_VDD
Ven en_source 0 $SIGNOFF_VDD
Ren en_source en 1k
Vctrl vctrl 0 0.9 ac 1

* band bits as static levels through 1 kOhm
Vb2 band2_source 0 0
Vb1 band1_source 0 0
Vb0 band0_source 0 0
Rb2 band2_source band2 1k
Rb1 band1_source band1 1k
Rb0 band0_source band0 1k

Xbias en ib_v2i ib_amp ib_ring vdd 0 bias
Xvco en vctrl band2 band1 band0 ib_v2i ib_amp ib_ring clk vdd 0 vco
* load clk with the divider at N = 31 and the phase generator, both out of reset
Vrel release_source 0 $SIGNOFF_VDD
Rrel release_source release 1k
* The divider and the phase generator have supplies of their own, for the power by block.
Vdddiv vdd_div 0 $SIGNOFF_VDD
Vddpg vdd_pg 0 $SIGNOFF_VDD
Xdiv clk vdd vdd vdd vdd release fb vdd_div 0 divider
* The phase generator is the schematic here, with the 3 fF that its extraction puts on clk added to the
* clock wire. With the extracted netlist the sweep decks at fast found no operating point and fell back
* to a transient operating point that had not finished after 30 minutes.
Xphase clk release ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 pcnt vdd_pg 0 phasegen
Cwclk clk 0 11f
Cwfb fb 0 4f
Cpfd fb 0 10f
Cph0 ph0 0 100f
Cph1 ph1 0 100f
Cph2 ph2 0 100f
Cph3 ph3 0 100f
Cph4 ph4 0 100f
Cph5 ph5 0 100f
Cph6 ph6 0 100f
Cph7 ph7 0 100f
Cpcnt pcnt 0 20f
EOF
}

# Solve one operating point mid-window and keep its node voltages
# Started cold, each operating point of this deck takes about 800 to 2500 iterations of gmin stepping.
# Seeded by .nodeset from this one, each takes under 200 at tt and slow and lands on the same solution.
{
  echo "* VCO operating point, corner $corner"
  circuit
  cat <<EOF

.control
set num_threads=1
alter vb2 dc = $SIGNOFF_VDD
alter vctrl dc = $half
op
print all
quit 0
.endc
.end
EOF
} > "$dir/vco_op.sp"
echo "vco: corner $corner, vdd $SIGNOFF_VDD, seed operating point" >&2
run_spice "$dir/vco_op.sp"
awk '$2 == "=" && $1 !~ /#/ && $1 != "xvco.n1" && $1 != "xvco.n2" && $3 ~ /^-?[0-9]/ {
  printf ".nodeset v(%s)=%s\n", $1, $3 }' "$dir/vco_op.log" > "$dir/vco_nodeset.inc"
if [ "$(wc -l < "$dir/vco_nodeset.inc")" -lt 100 ]; then
  echo "vco: too few node voltages in $dir/vco_op.log" >&2
  exit 1
fi

# Write the start of a deck after the circuit, with the ring kicked from n1 at $1
deck_head() {
  cat <<EOF
.include $dir/vco_nodeset.inc

* start the ring from a kicked state
.ic v(xvco.n1)=$1 v(xvco.n2)=$SIGNOFF_VDD

* stop each run at the ninth rise, the last one that the count reads
* ngspice ends the run once this measure has found its crossing. tstop and the step bound stay as
* they were, so every time point up to that rise is the one that the full run gives.
.option autostop
.meas tran rise9 when v(clk)=$half rise=9

* save only what the measures read
.save v(clk) i(vdd) i(vdddiv) i(vddpg) v(xvco.nstarve) v(xvco.pstarve)

.control
set num_threads=1
EOF
}

# Write the measurement of one point, from $fest and $lead in the control block
measure_point() {
  cat <<EOF
    * count 6 periods from the third rise at 55 steps a cycle, and rerun outside 0.9 to 1.1 x the estimate
    set ok = 0
    repeat 4
      let tstep = 1 / (55 * \$fest)
      let tstop = 9.5 / \$fest + 1.2 * \$lead + 0.5e-9
      tran \$&tstep \$&tstop 0 \$&tstep
      let t0 = -1
      let t1 = -1
      let t2 = -1
      meas tran t0 when v(clk) = $half rise = 1
      meas tran t1 when v(clk) = $half rise = 3
      meas tran t2 when v(clk) = $half rise = 9
      let supply = 0
      let supply_div = 0
      let supply_pg = 0
      meas tran supply avg i(vdd) from = t1 to = t2
      meas tran supply_div avg i(vdddiv) from = t1 to = t2
      meas tran supply_pg avg i(vddpg) from = t1 to = t2
      if t0 > 0
        set lead = "\$&t0"
      end
      if t1 > 0 & t2 > t1
        let f = 6 / (t2 - t1)
        let power = -(supply + supply_div + supply_pg) * $SIGNOFF_VDD
        set powerstr = "\$&power"
        let power_vco = -supply * $SIGNOFF_VDD
        let power_div = -supply_div * $SIGNOFF_VDD
        let power_pg = -supply_pg * $SIGNOFF_VDD
        set splitstr = "\$&power_vco \$&power_div \$&power_pg"
        let ratio = f / \$fest
        set fest = "\$&f"
        if ratio < 1.1
          if ratio > 0.9
            set ok = 1
          end
        end
      else
        let f = 0.75 * \$fest
        set fest = "\$&f"
      end
      destroy all
      if \$ok = 1
        break
      end
    end
EOF
}

# Write a sweep deck for a list of bands, with the ring kicked from n1 at $1 and the poles run when $3 is 1
# Band 0 starts from n1 at mid-rail, which skips the 12 ns that n1 takes to charge from 0 V. Bands 1 to 7
# start from n1 = 0. The bank's bleed devices make the two starts agree within 0.1 % (scratch runs at tt).
sweep_deck() {
  local kick=$1 bands=$2 poles=$3 fest=$4 base=$5 below=$6 lead=$7
  echo "* VCO tuning range, corner $corner, bands $bands"
  circuit
  deck_head "$kick"
  if [ "$poles" = 1 ]; then
    cat <<EOF

* find the small-signal pole from vctrl to both starve lines at three control voltages
foreach vc $vpole
  alter vctrl dc = \$vc
  ac dec 20 1e5 1e10
  meas ac np_dc find vdb(xvco.nstarve) at=1e5
  meas ac pp_dc find vdb(xvco.pstarve) at=1e5
  let np_3 = np_dc - 3
  let pp_3 = pp_dc - 3
  let fn = -1
  let fp = -1
  meas ac fn when vdb(xvco.nstarve) = np_3
  meas ac fp when vdb(xvco.pstarve) = pp_3
  echo POLE \$vc \$&fn \$&fp
  destroy all
end
EOF
  fi
  cat <<EOF

* sweep the bands
set fest = $fest
set base = $base
set below = $below
set lead = $lead
set gain = 0.12
foreach band $bands
  let b2 = floor(\$band / 4)
  let b1 = floor((\$band - 4 * b2) / 2)
  let b0 = \$band - 4 * b2 - 2 * b1
  alter vb2 dc = \$&b2 * $SIGNOFF_VDD
  alter vb1 dc = \$&b1 * $SIGNOFF_VDD
  alter vb0 dc = \$&b0 * $SIGNOFF_VDD
  set k = 0
  foreach vc $vctrls
    alter vctrl dc = \$vc

    * estimate the first two points from the bands below, the rest along the band
    if \$k = 0
      if \$band = 1
        let fnext = 1.2 * \$base
        set fest = "\$&fnext"
      end
      if \$band > 1
        let fnext = \$base * \$base / \$below
        set fest = "\$&fnext"
      end
    end
    if \$k = 1
      let fnext = \$f1 * (1 + \$gain)
      set fest = "\$&fnext"
    end
    if \$k > 1
      let fnext = 2 * \$f1 - \$f0
      set fest = "\$&fnext"
    end

EOF
  measure_point
  cat <<EOF
    if \$ok = 1
      echo ROW \$band \$vc \$fest \$powerstr
      echo SPLIT \$band \$vc \$fest \$splitstr
    else
      echo FAIL \$band \$vc
    end

    * keep the last two points and the first step of the band
    if \$k = 0
      set first = \$fest
    else
      set f0 = \$f1
    end
    set f1 = \$fest
    if \$k = 1
      let step = \$f1 / \$f0 - 1
      set gain = "\$&step"
    end
    let knext = \$k + 1
    set k = "\$&knext"
  end
  set below = \$base
  set base = \$first
end
quit 0
.endc
.end
EOF
}

# Sweep band 0 with the poles, then the bands above it from band 0's first point
echo "vco: corner $corner, band 0 and the starve-line poles" >&2
sweep_deck "$half" 0 1 350e6 0 0 2e-9 > "$dir/vco_low.sp"
run_spice "$dir/vco_low.sp"
base=$(awk '$1 == "ROW" { print $4; exit }' "$dir/vco_low.log")
if [ -z "$base" ]; then
  echo "vco: no first point in band 0, see $dir/vco_low.log" >&2
  exit 1
fi
echo "vco: corner $corner, bands 1 to 7 x $points points" >&2
sweep_deck 0 "1 2 3 4 5 6 7" 0 "$base" "$base" 0 10e-9 > "$dir/vco_high.sp"
run_spice "$dir/vco_high.sp"

# Gather the rows of both runs
log=$dir/vco.log
cat "$dir/vco_low.log" "$dir/vco_high.log" > "$log"
if grep -q '^FAIL' "$log"; then
  echo "vco: no frequency at $(grep '^FAIL' "$log" | head -1)" >&2
  exit 1
fi
echo "band vctrl f_mhz power_mw" > "$table"
awk '$1 == "ROW" { printf "%d %.5f %.3f %.3f\n", $2, $3, $4 / 1e6, $5 * 1e3 }' "$log" >> "$table"
rows=$(($(wc -l < "$table") - 1))
if [ "$rows" -ne $((8 * points)) ]; then
  echo "vco: $rows of $((8 * points)) points measured, see $log" >&2
  exit 1
fi

# Take the slower of the two starve-line poles at each control voltage
poles=$(awk '$1 == "POLE" { n++; if ($3 <= 0 || $4 <= 0) bad = 1; p = ($3 < $4) ? $3 : $4; if (n == 1 || p < low) low = p }
  END { if (n != 3 || bad) print "none"; else printf "%.1f", low / 1e6 }' "$log")
if [ "$poles" = none ]; then
  echo "vco: starve-line pole not found at every control voltage, see $log" >&2
  exit 1
fi

reduce_table "$table" "$poles"

# Split the power of the point nearest 992 MHz into the VCO with its bias, the divider and the phase generator
awk '$1 == "SPLIT" && NF == 7 {
  f = $4 / 1e6
  if (nearest == "" || (f - 992) ^ 2 < (nearest - 992) ^ 2) { nearest = f; vco = $5; div = $6; pg = $7 }
}
END {
  if (nearest == "") { print "vco: no power split in the sweep" > "/dev/stderr"; exit 1 }
  printf "vco_power_near_992_mw = %.3f\ndivider_power_near_992_mw = %.3f\n", vco * 1e3, div * 1e3
  printf "phasegen_power_near_992_mw = %.3f\nf_near_992_mhz = %.1f\n", pg * 1e3, nearest
}' "$log"
# Find the lock point of a target frequency in the table
# The band is the lowest whose top at vhi reaches 1.07 x the target, which is the band search's
# (1.04 + d) with the logic's drift reserve d = 0.03. vctrl is interpolated between the band's two
# points around the target, or extrapolated from its end points if the target is outside the band.
lock_point() {
  awk -v target="$1" 'NR > 1 { b = $1; k = n[b]++; v[b, k] = $2; f[b, k] = $3 }
  END {
    for (b = 0; b < 8; b++)
      if (f[b, n[b] - 1] >= 1.07 * target) break
    if (b == 8) exit 1
    m = n[b] - 1
    k = 0
    while (k < m - 1 && f[b, k + 1] < target) k++
    vc = v[b, k] + (target - f[b, k]) * (v[b, k + 1] - v[b, k]) / (f[b, k + 1] - f[b, k])
    printf "%d %.5f %d\n", b, vc, (target < f[b, 0] || target > f[b, m])
  }' "$table"
}

# Write a deck that measures one band at a fixed vctrl with the supply stepped down and up
# Every supply, the enable and the band pins follow the step, as they follow vdd in the sweep. Both
# runs start from the target as their estimate, so they share one step bound.
pushing_deck() {
  local kick=$1 band=$2 vc=$3 fest=$4 supply
  echo "* VCO supply pushing, corner $corner, band $band"
  circuit
  deck_head "$kick"
  cat <<EOF

* hold the band and the control voltage
alter vctrl dc = $vc
EOF
  for supply in $(awk -v v="$SIGNOFF_VDD" -v s="$step" 'BEGIN { printf "%.5f %.5f", v - s, v + s }'); do
    cat <<EOF

* step every supply to $supply
set fest = $fest
set lead = 10e-9
alter vdd dc = $supply
alter ven dc = $supply
alter vrel dc = $supply
alter vdddiv dc = $supply
alter vddpg dc = $supply
alter vb2 dc = $((band / 4)) * $supply
alter vb1 dc = $((band / 2 % 2)) * $supply
alter vb0 dc = $((band % 2)) * $supply

EOF
    measure_point
    cat <<EOF
if \$ok = 1
  echo PUSH $supply \$fest
else
  echo FAIL $supply
end
EOF
  done
  printf 'quit 0\n.endc\n.end\n'
}

# Measure the supply pushing at DC at the lock points of 512 and 992 MHz
# The step is 20 mV, since one count scatters by about 0.1 MHz at 512 MHz against 3 MHz for 10 mV
# there (scratch runs at tt, 5 to 50 mV).
step=0.02
cpu_sweep=$cpu_total
for target in 512 992; do
  if ! point=$(lock_point "$target"); then
    echo "vco: no band reaches 1.07 x $target MHz at vhi" >&2
    exit 1
  fi
  read -r band vc outside <<< "$point"
  if [ "$outside" = 1 ]; then
    echo "vco: $target MHz is outside band $band, vctrl $vc extrapolated" >&2
  fi
  echo "vco: corner $corner, pushing at $target MHz, band $band, vctrl $vc, vdd +- $step V" >&2
  kick=0
  if [ "$band" = 0 ]; then
    kick=$half
  fi
  pushing_deck "$kick" "$band" "$vc" "${target}e6" > "$dir/vco_push_$target.sp"
  run_spice "$dir/vco_push_$target.sp"
  awk -v target="$target" -v band="$band" -v vc="$vc" -v step="$step" -v file="$dir/vco_push_$target.log" '
  $1 == "FAIL" { bad = 1 }
  $1 == "PUSH" { n++; f[n] = $3 / 1e6 }
  END {
    if (bad || n != 2) { print "vco: pushing run incomplete, see " file > "/dev/stderr"; exit 1 }
    printf "pushing_%d_band = %d\npushing_%d_vctrl_v = %.4f\n", target, band, target, vc
    printf "pushing_%d_f_minus_mhz = %.3f\npushing_%d_f_plus_mhz = %.3f\n", target, f[1], target, f[2]
    printf "pushing_%d_mhz_per_v = %.1f\n", target, (f[2] - f[1]) / (2 * step)
  }' "$dir/vco_push_$target.log"
done
echo "pushing_cpu_min = $(awk -v s="$cpu_total" -v t="$cpu_sweep" 'BEGIN { printf "%.2f", (s - t) / 60 }')"
echo "cpu_min = $(awk -v s="$cpu_total" 'BEGIN { printf "%.2f", s / 60 }')"
echo "vco: done, table in $table" >&2
