* Charge pump bench

* supplies, the pump on its own rail
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Ren vdd bias_en 1k

* bias stand-in
Iamp vdd ibamp 5u
XMb ibamp ibamp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vir = 0.2 vdd from segments like those of the preset string
* the preset itself is left out because its decoder triples the run time
XRv0 v1 0 0 sky130_fd_pr__res_high_po w=1.41 l=22.7
XRv1 vir v1 0 sky130_fd_pr__res_high_po w=1.41 l=22.7
XRv2 v3 vir 0 sky130_fd_pr__res_high_po w=1.41 l=22.7
XRv3 v4 v3 0 sky130_fd_pr__res_high_po w=1.41 l=22.7
XRv4 v5 v4 0 sky130_fd_pr__res_high_po w=1.41 l=22.7
XRv5 v6 v5 0 sky130_fd_pr__res_high_po w=1.41 l=22.7
XRv6 v7 v6 0 sky130_fd_pr__res_high_po w=1.41 l=22.7
XRv7 v8 v7 0 sky130_fd_pr__res_high_po w=1.41 l=22.7
XRv8 v9 v8 0 sky130_fd_pr__res_high_po w=1.41 l=22.7
XRv9 vdd v9 0 sky130_fd_pr__res_high_po w=1.41 l=22.7
Xref bias_en vir ibamp pbias nbias vdd 0 iref

* UP and DN through PFD-like output inverters, 250 ps overlap at 5 ns
Vsu su 0 dc 0 pwl(0 0 5n 0 5.03n {vdd} 5.25n {vdd} 5.28n 0)
Vsd sd 0 dc 0 pwl(0 0 5n 0 5.03n {vdd} 5.25n {vdd} 5.28n 0)
XMu1p upb su vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu1n upb su 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu2p up upb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu2n up upb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd1p dnb sd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd1n dnb sd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd2p dn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd2n dn dnb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* static controls through 1 kOhm
Vb3 b3 0 dc 0
Vb2 b2 0 dc 0
Vb1 b1 0 dc 0
Vb0 b0 0 dc 0
Vg g 0 dc 0
Ve e 0 dc {vdd}
Rb3 b3 icp3 1k
Rb2 b2 icp2 1k
Rb1 b1 icp1 1k
Rb0 b0 icp0 1k
Rg g gear 1k
Re e en 1k

* pump under test, vctrl held by a source
Xpump up upb dn dnb icp3 icp2 icp1 icp0 gear en pbias nbias vctrl vddp 0 pump
Vc vctrl 0 {0.475*vdd}

.control
set num_threads=1
option method=trap klu

* Go straight to gmin stepping at each operating point. The direct Newton attempt fails at almost every
* point of the sweeps, and gmin stepping starts from zero, so it only costs iterations.
option noopiter
op
let vdd0 = v(vdd)
set vdds = "$&vdd0"
let lo = 0.22*vdd0
let hi = 0.73*vdd0
let st = (hi - lo)/10
set los = "$&lo"
set his = "$&hi"
set sts = "$&st"
let pwr = -i(vddp)*vdd0*1e3
set idle_pwr = "$&pwr"

echo "pump: en low with UP high"
alter ve dc = 0
alter vsu dc = $vdds
op
let ioff = abs(i(vc))*1e9
set off_na = "$&ioff"
alter ve dc = $vdds

echo "pump: up and down currents over the window"
dc vc $los $his $sts
set up0 = $curplot
alter vsu dc = 0
alter vsd dc = $vdds
dc vc $los $his $sts
set dn0 = $curplot
alter vb3 dc = $vdds
alter vb2 dc = $vdds
alter vb1 dc = $vdds
alter vb0 dc = $vdds
dc vc $los $his $sts
set dn15 = $curplot
alter vsu dc = $vdds
alter vsd dc = 0
dc vc $los $his $sts
set up15 = $curplot
alter vg dc = $vdds
dc vc $los $his $sts
set up15g = $curplot
alter vsu dc = 0
alter vsd dc = $vdds
dc vc $los $his $sts
set dn15g = $curplot
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
dc vc $los $his $sts
set dn0g = $curplot
alter vsu dc = $vdds
alter vsd dc = 0
dc vc $los $his $sts
set up0g = $curplot

* |up - down| / mean at each point, with the source current positive for up and negative for down
let m1 = 200*vecmax(abs({$up0}.vc#branch + {$dn0}.vc#branch)/({$up0}.vc#branch - {$dn0}.vc#branch))
let m2 = 200*vecmax(abs({$up15}.vc#branch + {$dn15}.vc#branch)/({$up15}.vc#branch - {$dn15}.vc#branch))
let m3 = 200*vecmax(abs({$up0g}.vc#branch + {$dn0g}.vc#branch)/({$up0g}.vc#branch - {$dn0g}.vc#branch))
let m4 = 200*vecmax(abs({$up15g}.vc#branch + {$dn15g}.vc#branch)/({$up15g}.vc#branch - {$dn15g}.vc#branch))
let icp_mismatch_pct = max(max(m1, m2), max(m3, m4))
let icp_ua_code0 = 0.5e6*({$up0}.vc#branch[5] - {$dn0}.vc#branch[5])
let icp_ua_code15 = 0.5e6*({$up15}.vc#branch[5] - {$dn15}.vc#branch[5])
let icp_ua_code0_gear = 0.5e6*({$up0g}.vc#branch[5] - {$dn0g}.vc#branch[5])
let icp_ua_code15_gear = 0.5e6*({$up15g}.vc#branch[5] - {$dn15g}.vc#branch[5])
let icp_unit_ua = icp_ua_code0/12
set mis = "$&icp_mismatch_pct"
set c0 = "$&icp_ua_code0"
set c15 = "$&icp_ua_code15"
set g0 = "$&icp_ua_code0_gear"
set g15 = "$&icp_ua_code15_gear"
set unit = "$&icp_unit_ua"
set mlist = "$&m1 $&m2 $&m3 $&m4"
echo "pump: mismatch code 0, 15, 0 in gear, 15 in gear (%): $mlist"

echo "pump: one PFD reset event at mid-window, code 15"
alter vg dc = 0
alter vb3 dc = $vdds
alter vb2 dc = $vdds
alter vb1 dc = $vdds
alter vb0 dc = $vdds
alter vsu dc = 0
alter vsd dc = 0
* Bound the step at 5 ps. The net charge is the difference of two packets of about 5 fC,
* and a 20 ps ceiling moved it by up to 0.3 fC.
tran 5p 20n 0 5p
meas tran qtot integ i(vc) from=3n to=20n
meas tran ibase avg i(vc) from=1n to=3n
let charge_per_cycle_fc = (qtot - ibase*17e-9)*1e15
let leak_na = ibase*1e9

let icp_mismatch_pct = $mis
let icp_ua_code0 = $c0
let icp_ua_code15 = $c15
let icp_ua_code0_gear = $g0
let icp_ua_code15_gear = $g15
let icp_unit_ua = $unit
let icp_en_off_na = $off_na
let pump_idle_mw = $idle_pwr
print icp_unit_ua
print icp_mismatch_pct
print icp_ua_code0
print icp_ua_code15
print icp_ua_code0_gear
print icp_ua_code15_gear
print icp_en_off_na
print leak_na
print pump_idle_mw
print charge_per_cycle_fc

* Print the CPU time of the analyses
rusage time
.endc
.end
