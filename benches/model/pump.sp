* Pump currents for the loop model
.csparam vsup={vdd} first_gear={first_gear} last_gear={last_gear}

* supplies, the pump on its own rail
vsupply vdd 0 {vdd}
vpump vddp 0 {vdd}

* bias block with its outputs loaded by diodes like their v2i and ring inputs
ren vdd bias_en 1k
xbias bias_en ib_v2i ib_amp ib_ring vdd 0 bias
xmlv2i ib_v2i ib_v2i 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlring ib_ring ib_ring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vir = 0.2 vdd from ten segments of the preset's vir string; the preset decoder would triple the run time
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

* UP and DN through output inverters like the pfd's
vsu su 0 0
vsd sd 0 0
xmu1p upb su vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu1n upb su 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu2p up upb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu2n up upb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd1p dnb sd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd1n dnb sd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd2p dn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2n dn dnb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwup up 0 3f
cwupb upb 0 3f
cwdn dn 0 3f
cwdnb dnb 0 3f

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

* pump into vctrl, held by a source that reads its current
xpump up upb dn dnb icp3 icp2 icp1 icp0 gear en pbias nbias vctrl vddp 0 pump
vctl vctrl 0 {0.475*vdd}

.control
set num_threads=1
option method=trap klu
* Skip the direct Newton attempt of each point's operating point and go to gmin stepping at once. At every
* corner and crossing the attempt failed and gmin stepping starts from zero, so the currents are unchanged
* and the failed iterations, a sixth of the run, are saved.
option noopiter
let vlo = 0.22 * vsup
let vhi = 0.73 * vsup
let vstep = (vhi - vlo) / 5
echo PUMP vctrl $&vlo $&vhi $&vstep

* run the gears that the bench asks for
foreach gear 0 1
  if $gear >= first_gear & $gear <= last_gear
    alter vg dc = $gear * $&vsup
    foreach code 0 8 15
      let k3 = floor($code / 8)
      let k2 = floor(($code - 8 * k3) / 4)
      let k1 = floor(($code - 8 * k3 - 4 * k2) / 2)
      let k0 = $code - 8 * k3 - 4 * k2 - 2 * k1
      alter vc3 dc = $&k3 * $&vsup
      alter vc2 dc = $&k2 * $&vsup
      alter vc1 dc = $&k1 * $&vsup
      alter vc0 dc = $&k0 * $&vsup

      * up alone, then down alone, over the window
      alter vsu dc = $&vsup
      alter vsd dc = 0
      dc vctl $&vlo $&vhi $&vstep
      let current = i(vctl)
      echo PUMP up $gear $code $&current
      destroy all
      alter vsu dc = 0
      alter vsd dc = $&vsup
      dc vctl $&vlo $&vhi $&vstep
      let current = -i(vctl)
      echo PUMP down $gear $code $&current
      destroy all
    end
  end
end

quit
.endc
.end
