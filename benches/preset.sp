* Preset bench

* supplies, the preset on its own rail for its power
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Ren vdd bias_en 1k

* bias stand-in and reference load on vir
Iamp vdd ibamp 5u
XMb ibamp ibamp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref bias_en vir ibamp pbias nbias vdd 0 iref

* hold through a driving inverter, five windows of 320 ns with hold high
Vhs hs 0 dc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 340n 0 340.1n {vdd} 360n {vdd} 360.1n 0 680n 0 680.1n {vdd} 700n {vdd} 700.1n 0
+ 1020n 0 1020.1n {vdd} 1040n {vdd} 1040.1n 0 1360n 0 1360.1n {vdd} 1380n {vdd} 1380.1n 0 1700n 0 1700.1n {vdd})
XMhp hold hs vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhn hold hs 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tap code 0, 31, 15, 0, 23, each set 15 ns before its window
* 15 and 23 have the highest path resistance of the NMOS and the PMOS side
Vc4 c4 0 dc 0 pwl(0 0 345n 0 345.1n {vdd} 685n {vdd} 685.1n 0 1365n 0 1365.1n {vdd})
Vc3 c3 0 dc 0 pwl(0 0 345n 0 345.1n {vdd} 1025n {vdd} 1025.1n 0)
Vc2 c2 0 dc 0 pwl(0 0 345n 0 345.1n {vdd} 1025n {vdd} 1025.1n 0 1365n 0 1365.1n {vdd})
Vc1 c1 0 dc 0 pwl(0 0 345n 0 345.1n {vdd} 1025n {vdd} 1025.1n 0 1365n 0 1365.1n {vdd})
Vc0 c0 0 dc 0 pwl(0 0 345n 0 345.1n {vdd} 1025n {vdd} 1025.1n 0 1365n 0 1365.1n {vdd})
R4 c4 tap4 1k
R3 c3 tap3 1k
R2 c2 tap2 1k
R1 c1 tap1 1k
R0 c0 tap0 1k

* preset under test, loaded by the loop filter
Xpre bias_en hold tap4 tap3 tap2 tap1 tap0 vctrl vint vir vddp 0 preset
Xlf 0 vctrl vint vdd 0 loopfilter

* start at the top of the window
.ic v(vint)={0.7*vdd} v(vctrl)={0.7*vdd}

.control
set num_threads=1
option method=trap klu

* declare the working vectors before the first analysis so that they live in the const plot and outlive every later plot
let vdd0 = 0
let vtap = vector(32)
let code = 0
let bit = 0
let vbit = 0
let ideal = 0
let step = 0
let step_min = 0
let step_max = 0
let level_error = 0
let tap_step_min_mv = 0
let tap_step_max_mv = 0
let tap_level_error_mv = 0
let tap0_ratio = 0
let tap31_ratio = 0

* sweep every code with hold high
echo "preset: tap voltages of all 32 codes with hold high"
alter vhs dc = 0
op
let vdd0 = v(vdd)
set vdds = "$&vdd0"
let pwr = -i(vddp)*v(vdd)*1e3
set hold_pwr = "$&pwr"
let code = 0
while code < 32
  let bit = floor(code/16)
  let vbit = bit*vdd0
  alter vc4 dc = $&vbit
  let bit = floor(code/8) - 2*floor(code/16)
  let vbit = bit*vdd0
  alter vc3 dc = $&vbit
  let bit = floor(code/4) - 2*floor(code/8)
  let vbit = bit*vdd0
  alter vc2 dc = $&vbit
  let bit = floor(code/2) - 2*floor(code/4)
  let vbit = bit*vdd0
  alter vc1 dc = $&vbit
  let bit = code - 2*floor(code/2)
  let vbit = bit*vdd0
  alter vc0 dc = $&vbit
  op
  let vtap[code] = v(vint)
  let code = code + 1
end

* check steps and levels against the ideal ladder
let step_min = vdd0
let step_max = 0
let level_error = 0
let code = 0
while code < 32
  let ideal = (0.25 + 0.45*code/31)*vdd0
  let level_error = max(level_error, abs(vtap[code] - ideal))
  if code > 0
    let step = vtap[code] - vtap[code - 1]
    let step_min = min(step_min, step)
    let step_max = max(step_max, step)
  end
  let code = code + 1
end
let tap_step_min_mv = step_min*1e3
let tap_step_max_mv = step_max*1e3
let tap_level_error_mv = level_error*1e3
let tap0_ratio = vtap[0]/vdd0
let tap31_ratio = vtap[31]/vdd0

* measure power with hold low
echo "preset: power with hold low"
alter vhs dc = $vdds
alter vc4 dc = 0
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
op
let pwr = -i(vddp)*v(vdd)*1e3
set lock_pwr = "$&pwr"

* settle each window from the far end
* step of vint over each fall of hold, read 19 ns later
echo "preset: settling from the opposite window ends"
tran 0.5n 1.7u 0 2n
meas tran v0a find v(vint) at=320n
meas tran v31 find v(vint) at=660n
meas tran v15 find v(vint) at=1000n
meas tran v0b find v(vint) at=1340n
meas tran v23 find v(vint) at=1680n
meas tran c15 find v(vctrl) at=1000n
meas tran c23 find v(vctrl) at=1680n
meas tran before31 find v(vint) at=679n
meas tran after31 find v(vint) at=698n
meas tran before15 find v(vint) at=1019n
meas tran after15 find v(vint) at=1038n
meas tran before0 find v(vint) at=1359n
meas tran after0 find v(vint) at=1378n
let e0a = abs(v0a - vtap[0])*1e3
let e31 = abs(v31 - vtap[31])*1e3
let e15 = abs(v15 - vtap[15])*1e3
let e0b = abs(v0b - vtap[0])*1e3
let e23 = abs(v23 - vtap[23])*1e3
let vint_error_mv = max(max(max(e0a, e31), max(e15, e0b)), e23)
let vctrl_error_mv = max(abs(c15 - vtap[15]), abs(c23 - vtap[23]))*1e3
let hold_step_mv = max(max(abs(after31 - before31), abs(after15 - before15)), abs(after0 - before0))*1e3
let preset_hold_mw = $hold_pwr
let preset_power_mw = $lock_pwr
print e0a e31 e15 e0b e23
print tap_step_min_mv tap_step_max_mv tap_level_error_mv
print tap0_ratio tap31_ratio
print vctrl_error_mv hold_step_mv
print preset_hold_mw
print vint_error_mv
print preset_power_mw

* Print the CPU time of the analyses
rusage time
.endc
.end
