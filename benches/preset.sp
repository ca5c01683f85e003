* Preset bench

* supplies, the preset on its own rail for its power
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}

* bias stand-in and reference load on vir
Iamp vdd ibamp 5u
XMb ibamp ibamp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref vir ibamp pbias nbias vdd 0 iref

* hold through a driving inverter
Vhs hs 0 dc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 340n 0 340.1n {vdd} 360n {vdd} 360.1n 0 680n 0 680.1n {vdd} 700n {vdd} 700.1n 0 1000n 0 1000.1n {vdd} 1020n {vdd} 1020.1n 0)
XMhp hold hs vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhn hold hs 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tap code: 0 at 20 ns, 31 at 350 ns, 0 at 690 ns, 16 at 1010 ns
Vc4 c4 0 dc 0 pwl(0 0 345n 0 345.1n {vdd} 685n {vdd} 685.1n 0 1005n 0 1005.1n {vdd})
Vc3 c3 0 dc 0 pwl(0 0 345n 0 345.1n {vdd} 685n {vdd} 685.1n 0)
Vc2 c2 0 dc 0 pwl(0 0 345n 0 345.1n {vdd} 685n {vdd} 685.1n 0)
Vc1 c1 0 dc 0 pwl(0 0 345n 0 345.1n {vdd} 685n {vdd} 685.1n 0)
Vc0 c0 0 dc 0 pwl(0 0 345n 0 345.1n {vdd} 685n {vdd} 685.1n 0)
R4 c4 tap4 1k
R3 c3 tap3 1k
R2 c2 tap2 1k
R1 c1 tap1 1k
R0 c0 tap0 1k

* preset under test, loaded by the loop filter
Xpre hold tap4 tap3 tap2 tap1 tap0 vctrl vint vir vddp 0 preset
Xlf 0 vctrl vint vdd 0 loopfilter

* start at the top of the window
.ic v(vint)={0.7*vdd} v(vctrl)={0.7*vdd}

.control
set num_threads=1
option method=trap
echo "preset: tap voltages with hold high"
alter vhs dc = 0
op
let vdd0 = v(vdd)
set vdds = "$&vdd0"
let pwr = -i(vddp)*v(vdd)*1e3
set hold_pwr = "$&pwr"
let t0 = v(vint)
set vt0 = "$&t0"
alter vc0 dc = $vdds
alter vc1 dc = $vdds
alter vc2 dc = $vdds
alter vc3 dc = $vdds
alter vc4 dc = $vdds
op
let t31 = v(vint)
set vt31 = "$&t31"
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
op
let t16 = v(vint)
set vt16 = "$&t16"
echo "preset: power with hold low"
alter vhs dc = $vdds
alter vc4 dc = 0
op
let pwr = -i(vddp)*v(vdd)*1e3
set lock_pwr = "$&pwr"

echo "preset: settling from the opposite window ends"
tran 0.5n 1.32u
meas tran v0 find v(vint) at=320n
meas tran v31 find v(vint) at=660n
meas tran v16 find v(vint) at=1320n
let e0 = abs(v0 - $vt0)*1e3
let e31 = abs(v31 - $vt31)*1e3
let e16 = abs(v16 - $vt16)*1e3
let vint_error_mv = max(max(e0, e31), e16)
let tap0_ratio = $vt0/$vdds
let tap16_ratio = $vt16/$vdds
let tap31_ratio = $vt31/$vdds
let preset_hold_mw = $hold_pwr
let preset_power_mw = $lock_pwr
print e0 e31 e16
print tap0_ratio tap16_ratio tap31_ratio
print preset_hold_mw
print vint_error_mv
print preset_power_mw
.endc
.end
