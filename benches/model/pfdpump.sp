* PFD and pump charge per compare against phase offset for the loop model
.param tref=10n tedge=100p t0=1n
.csparam vsup={vdd} tref={tref} t0={t0} first_gear={first_gear} last_gear={last_gear}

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

* ref and fb every 10 ns through inverter pairs
* fb is moved by offset dK in period K, period 0 at no offset lets the pump settle
.param d0=0 d1=-300p d2=-100p d3=-20p d4=-5p d5=0 d6=5p d7=20p d8=100p d9=300p
vref refs 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tref/2-tedge} {tref})
vfb fbs 0 pwl(0 0
+ {t0+0*tref+d0} 0 {t0+0*tref+d0+tedge} {vdd} {t0+0*tref+d0+tref/2} {vdd} {t0+0*tref+d0+tref/2+tedge} 0
+ {t0+1*tref+d1} 0 {t0+1*tref+d1+tedge} {vdd} {t0+1*tref+d1+tref/2} {vdd} {t0+1*tref+d1+tref/2+tedge} 0
+ {t0+2*tref+d2} 0 {t0+2*tref+d2+tedge} {vdd} {t0+2*tref+d2+tref/2} {vdd} {t0+2*tref+d2+tref/2+tedge} 0
+ {t0+3*tref+d3} 0 {t0+3*tref+d3+tedge} {vdd} {t0+3*tref+d3+tref/2} {vdd} {t0+3*tref+d3+tref/2+tedge} 0
+ {t0+4*tref+d4} 0 {t0+4*tref+d4+tedge} {vdd} {t0+4*tref+d4+tref/2} {vdd} {t0+4*tref+d4+tref/2+tedge} 0
+ {t0+5*tref+d5} 0 {t0+5*tref+d5+tedge} {vdd} {t0+5*tref+d5+tref/2} {vdd} {t0+5*tref+d5+tref/2+tedge} 0
+ {t0+6*tref+d6} 0 {t0+6*tref+d6+tedge} {vdd} {t0+6*tref+d6+tref/2} {vdd} {t0+6*tref+d6+tref/2+tedge} 0
+ {t0+7*tref+d7} 0 {t0+7*tref+d7+tedge} {vdd} {t0+7*tref+d7+tref/2} {vdd} {t0+7*tref+d7+tref/2+tedge} 0
+ {t0+8*tref+d8} 0 {t0+8*tref+d8+tedge} {vdd} {t0+8*tref+d8+tref/2} {vdd} {t0+8*tref+d8+tref/2+tedge} 0
+ {t0+9*tref+d9} 0 {t0+9*tref+d9+tedge} {vdd} {t0+9*tref+d9+tref/2} {vdd} {t0+9*tref+d9+tref/2+tedge} 0)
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
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vg g 0 0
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

.control
set num_threads=1
option method=trap klu
let vctl = 0.475 * vsup
echo PFDPUMP vctrl $&vctl

* Run each gear at code 8 and integrate each period's charge over a whole period around its compare.
* A repeat of every offset moved its charge by under 0.01 aC, so one compare settles the pump. Compares
* 10 ns apart gave every charge within 1.3 aC of compares 31.25 ns apart (tt), at a third of the CPU. At tt the
* slope within 20 ps over the DC current differed by under 0.015 among codes 0, 7, 8 and 15 in each
* gear, so the model scales code 8 by the current.
alter vc3 dc = $&vsup
let stop = t0 + 9.6 * tref
foreach gear 0 1
  if $gear >= first_gear & $gear <= last_gear
    alter vg dc = $gear * $&vsup
    tran 5p $&stop 0 5p
    let period = 1
    foreach offset -300 -100 -20 -5 0 5 20 100 300
      let from = t0 + (period - 0.4) * tref
      let to = from + tref
      meas tran charge integ i(vctl) from=$&from to=$&to
      echo PFDPUMP charge $gear 8 $offset $&charge
      let period = period + 1
    end
    destroy all
  end
end
quit
.endc
.end
