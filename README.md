# Leyphase

Leyphase is an eight-phase sampling-clock PLL in SKY130 for an 8-way time-interleaved 6-bit ADC. A 32 MHz reference and an integer N of 16 to 31 set a three-stage current-starved ring VCO at 512 to 992 MHz. A Johnson counter of four TSPC flops divides the VCO by 8 into eight phases at 64 to 124 MHz, each rising one VCO period after the one before, so the spacing stays one VCO period at every N. It runs at 1.8 V ±5 % from -40 to 125 °C.

```
 ref 32 MHz ──► pfd ──up/dn──► pump ──► loopfilter ──vctrl──► v2i ──► ring + capbank ──► clkbuf ──► clk
                 ▲ rstb         ▲ iref     ▲ preset                       band[2:0]             │
                 │ fb           │ icp, gear│ hold, tap[4:0], gear                               │
                 └──── divider (4 divcell, p[3:0] = N-16, rstb) ◄───────────────────────────────┤
                                                                                                ▼
      logic (ref domain) ◄── fb, pcnt ─────────────────────── phasegen: Johnson + 8 buffers ── ph[7:0]
```

The loop keeps its bandwidth over N, band and corner by one calibration. The pump unit current is a fraction of the supply across a res_high_po resistor of the loop-filter type, so the product of pump current and filter resistance does not move with the resistor corner or the supply. The band is chosen by counting the VCO at the top of the control window, and the pump code is set from N and the counted gain of that band, so that 12 + icp = K N / (count_hi - count_lo).

## Results

RESULTS_TABLE

## Building and running

You need the machine's `signoff` command (the project's sign-off, installed under /opt/signoff), ngspice 45 with XSPICE, the sky130A PDK under `$PDK_ROOT`, g++ and make. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, signoff/pending.

| command | what it does |
|---|---|
| `make` | builds the tools and runs the closed loop at the typical corner, N = 16 and 31 |
| `make check` | runs the measurement tests, then `signoff run signoff/leyphase.toml` on every bench at every corner |
| `make vco`, `make phases` | one bench at the typical corner |

A single bench at one corner runs with `signoff sim signoff/leyphase.toml BENCH --corner tt`. Pass `-j 2` and `--samples 0` while designing, because the phases rows carry 20 mismatch samples.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, plus the parents vco.spice, divider.spice and pll.spice |
| benches/ | the vco, phases and loop benches and the block benches, and the behavioural VCO and divider of the fallback loop route |
| src/ | the measurement code (edges, spacing, duty, spur, power) and the calibration of the loop bench, in C++ |
| tests/ | tests of the measurement code, with their inputs in tests/cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the design failures |
