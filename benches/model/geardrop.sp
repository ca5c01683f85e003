* Pump charge per compare across the gear drop for the loop model
.param tref=31.25n tedge=100p t0=20n before=4 after=64 step=1n
.param drop={t0 + tedge/2 + before*tref + 0.5n}
.csparam vsup={vdd} tref={tref} t0={t0} before={before} after={after} step={step}

* supplies, the pump on its own rail
vsupply vdd 0 {vdd}
vpump vddp 0 {vdd}

* bias block with its outputs loaded by diodes like their v2i and ring inputs
ren vdd bias_en 1k
xbias bias_en ib_v2i ib_amp ib_ring vdd 0 bias
xmlv2i ib_v2i ib_v2i 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlring ib_ring ib_ring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vir = 0.2 vdd from ten segments of the preset's vir string, as in the pump deck
xrv0 v1 0 0 sky130_fd_pr__res_high_po w=1.41 l=22.7
xrv1 vir v1 0 sky130_fd_pr__res_high_po w=1.41 l=22.7
xrv2 v3 vir 0 sky130_fd_pr__res_high_po w=1.41 l=22.7
xrv3 v4 v3 0 sky130_fd_pr__res_high_po w=1.41 l=22.7
xrv4 v5 v4 0 sky130_fd_pr__res_high_po w=1.41 l=22.7
xrv5 v6 v5 0 sky130_fd_pr__res_high_po w=1.41 l=22.7
xrv6 v7 v6 0 sky130_fd_pr__res_high_po w=1.41 l=22.7
xrv7 v8 v7 0 sky130_fd_pr__res_high_po w=1.41 l=22.7
xrv8 v9 v8 0 sky130_fd_pr__res_high_po w=1.41 l=22.7
xrv9 vdd v9 0 sky130_fd_pr__res_high_po w=1.41 l=22.7
xiref bias_en vir ib_amp pbias nbias vdd 0 iref

* ref and fb aligned at 32 MHz through inverter pairs
vref refs 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tref/2-tedge} {tref})
vfb fbs 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tref/2-tedge} {tref})
xmr1p refi refs vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmr1n refi refs 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmr2p ref refi vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmr2n ref refi 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmf1p fbi fbs vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmf1n fbi fbs 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmf2p fb fbi vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmf2n fb fbi 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* pfd with rstb high through a register's output resistance
vrst rsts 0 {vdd}
rrst rsts rstb 1k
xpfd ref fb rstb up upb dn dnb vdd 0 pfd

* code, gear and enable through a register's output resistance
* The gear falls 0.5 ns after the reference edge of compare 0, as the logic's output does in the loop bench.
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vg g 0 pwl(0 {vdd} {drop} {vdd} {drop+tedge} 0)
ve e 0 {vdd}
rc3 c3 icp3 1k
rc2 c2 icp2 1k
rc1 c1 icp1 1k
rc0 c0 icp0 1k
rg g gear 1k
re e en 1k

* pump into vctrl at mid-window, held by a source that reads its current
xpump up upb dn dnb icp3 icp2 icp1 icp0 gear en pbias nbias vctrl vddp 0 pump
vctl vctrl 0 {0.475*vdd}

* sum the source's charge on 1 pF (1 mV a femtocoulomb)
* The charge is summed by the simulator's own integration rule, because the integral of the saved current
* scattered by up to 0.1 fC from one compare to the next under the same step bound.
fsum 0 qsum vctl 1
csum qsum 0 1p
.ic v(qsum)=0

.control
set num_threads=1
option method=trap klu reltol=1e-4 interp
let vctl = 0.475 * vsup
echo GEARDROP vctrl $&vctl
echo GEARDROP period $&tref

* Run each code and take each period's charge over a whole period around its compare. The time step is
* left to the truncation error with reltol=1e-4 under a 1 ns bound. At tt on the pump of commit 0fc7970,
* compares 1 to 12 after the drop came within 0.011 fC of a run bounded at 5 ps at a twentieth of its CPU,
* the compare at the drop within 0.07 fC and the wide-gear compares before it within 0.12 fC, and halving
* the bound moved no charge by more than 0.012 fC. At the default reltol compares were off by up to 1.4 fC.
* The sum is read on the output grid (option interp), where t0 places the period boundaries, and the lines
* are printed after both runs, because a note on stderr from the second run's operating point split a line.
let last = before + after
let stop = t0 + (last + 0.7) * tref
let grid = tref / 50
let first = floor((t0 - 0.4 * tref) / grid + 0.5)
let charges = vector(2 * (last + 1))
let run = 0
save v(qsum)
foreach code 0 15
  let rest = $code
  foreach bit 3 2 1 0
    let weight = 2 ^ $bit
    let high = floor(rest / weight)
    let rest = rest - high * weight
    alter vc$bit dc = $&high * $&vsup
  end
  tran $&grid $&stop 0 $&step
  let compare = 0
  while compare <= last
    let from = first + 50 * compare
    let const.charges[run * (last + 1) + compare] = (v(qsum)[from + 50] - v(qsum)[from]) * 1e-12
    let compare = compare + 1
  end
  destroy all
  let run = run + 1
end

let run = 0
foreach code 0 15
  let compare = 0
  while compare <= last
    let cycle = compare - before
    let charge = charges[run * (last + 1) + compare]
    echo GEARDROP charge $code $&cycle $&charge
    let compare = compare + 1
  end
  let run = run + 1
end
quit
.endc
.end
