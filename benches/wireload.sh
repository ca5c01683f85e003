#!/usr/bin/env bash
# Phases with doubled phasegen wiring
set -euo pipefail

# Double every capacitor of the phasegen subcircuit in a netlist
# The extracted phasegen holds its wiring as capacitors and the schematic holds none, so a
# phasegen without one is refused: there would be nothing to scale. A capacitor between vdd and
# vss is kept as it is and not counted, because it is n-well junction and decoupling, not wire.
double_wiring() {
  awk '
    function farads(text,    number, suffix) {
      number = text; sub(/[a-zA-Z]+$/, "", number)
      suffix = tolower(substr(text, length(number) + 1))
      if (number !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) return ""
      if (suffix == "") return number + 0
      if (length(suffix) == 2 && substr(suffix, 2) == "f") suffix = substr(suffix, 1, 1)
      if (suffix == "a") return number * 1e-18
      if (suffix == "f") return number * 1e-15
      if (suffix == "p") return number * 1e-12
      if (suffix == "n") return number * 1e-9
      if (suffix == "u") return number * 1e-6
      return ""
    }
    tolower($1) == ".subckt" && tolower($2) == "phasegen" { inside = 1; found = 1; print; next }
    inside && tolower($1) == ".ends" { inside = 0; print; next }
    function supply(net) { return tolower(net) ~ /^(vdd|vss)(__|$)/ }
    inside && $1 ~ /^[cC]/ && NF == 4 && supply($2) && supply($3) && tolower(substr($2, 1, 3)) != tolower(substr($3, 1, 3)) {
      print; next
    }
    inside && $1 ~ /^[cC]/ {
      if (NF != 4 || (value = farads($4)) == "") { print "wireload: unreadable capacitor: " $0 > "/dev/stderr"; bad = 1; next }
      total += value; count++
      print $1, $2, $3, sprintf("%.6e", 2 * value)
      next
    }
    { print }
    END {
      if (bad) exit 1
      if (!found) { print "wireload: no phasegen subcircuit in the netlist" > "/dev/stderr"; exit 1 }
      if (count == 0) { print "wireload: phasegen holds no wiring capacitor" > "/dev/stderr"; exit 1 }
      printf "wireload: doubled %d capacitors, %.2f fF of wiring\n", count, total * 1e15 > "/dev/stderr"
      printf "%d %.3f\n", count, total * 1e15 > "/dev/fd/3"
    }' "$1" 3> "$2.count" > "$2"
}

# Check the scaling on netlists with known wiring, then stop
if [ "${1:-}" = "--check" ]; then
  cases=tests/cases
  scratch=$(mktemp -d)
  trap 'rm -rf "$scratch"' EXIT
  double_wiring "$cases/wireload_extracted.spice" "$scratch/doubled.spice" 2> /dev/null
  want="Cload ph0 vss 100f|C0 xstage1_zt1 vss 4.000000e-15|C1 ph0 vss 2.400000e-16|C2 ph1 ph0 1.000000e-16|C3 vdd vss 479f"
  got=$(grep -E '^C' "$scratch/doubled.spice" | paste -sd '|')
  if [ "$got" != "$want" ] || [ "$(cat "$scratch/doubled.spice.count")" != "3 2.170" ]; then
    echo "wireload check: got $got, $(cat "$scratch/doubled.spice.count")" >&2
    exit 1
  fi
  echo "wireload check: three phasegen capacitors doubled, 2.17 fF, the outer one and the supply one kept" >&2
  for file in wireload_schematic.spice wireload_garbled.spice; do
    if double_wiring "$cases/$file" "$scratch/rejected.spice" 2> /dev/null; then
      echo "wireload check: $file was accepted" >&2
      exit 1
    fi
    echo "wireload check: $file rejected" >&2
  done
  echo "wireload check: passed" >&2
  exit 0
fi

: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_FVCO:?}"
dir=$SIGNOFF_DIR
root=$PWD

# Write the phases deck around the doubled netlist, which holds every cell the deck includes
double_wiring "$SIGNOFF_NETLIST" "$dir/doubled.spice"
read -r count wiring < "$dir/doubled.spice.count"
{
  echo "* Phases with doubled phasegen wiring, corner ${SIGNOFF_CORNER:-unknown}"
  echo ".include $SIGNOFF_HEADER"
  echo ".param fvco=$SIGNOFF_FVCO"
  echo ".include $dir/doubled.spice"
  tail -n +2 "$root/benches/phases.sp" | grep -v '^\.include \$ROOT/spice/'
} > "$dir/wireload.sp"

# Run it and read the phases
echo "wireload: corner ${SIGNOFF_CORNER:-unknown}, seed ${SIGNOFF_SEED:-none}, fvco $SIGNOFF_FVCO" >&2
cd "$dir"
if ! ngspice -b wireload.sp > wireload.log 2>&1; then
  echo "wireload: ngspice failed, see $dir/wireload.log" >&2
  exit 1
fi
if grep -E -q '^(Error|ERROR)' wireload.log || [ ! -s phases.txt ]; then
  echo "wireload: ngspice reported an error or wrote no phases, see $dir/wireload.log" >&2
  exit 1
fi
cd "$root"
"$root/build/bin/leyphase" phases | grep -E '^(spacing_error_ps|duty_min_pct|duty_max_pct) = '
echo "wiring_doubled_ff = $wiring"
echo "wiring_capacitors = $count"
awk '/^Total analysis time \(seconds\) = / { cpu += $6 } END { if (cpu == 0) exit 1; printf "cpu_s = %.1f\n", cpu }' "$dir/wireload.log"
