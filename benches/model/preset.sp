* Preset taps and switches for the loop model
.csparam vsup={vdd}

vsupply vdd 0 {vdd}
ren vdd bias_en 1k

* hold high and the tap code through a register's output resistance
vhold hold_drive 0 {vdd}
rhold hold_drive hold 1k
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
rt4 t4 tap4 1k
rt3 t3 tap3 1k
rt2 t2 tap2 1k
rt1 t1 tap1 1k
rt0 t0 tap0 1k

* the filter's capacitors play no part at dc; test currents pull vint and vctrl for the switch resistance
xdut bias_en hold tap4 tap3 tap2 tap1 tap0 vctrl vint vir vdd 0 preset
iint vint 0 0
ictl vctrl 0 0

.control
set num_threads=1
foreach tap 0 31 16
  let k4 = floor($tap / 16)
  let k3 = floor(($tap - 16 * k4) / 8)
  let k2 = floor(($tap - 16 * k4 - 8 * k3) / 4)
  let k1 = floor(($tap - 16 * k4 - 8 * k3 - 4 * k2) / 2)
  let k0 = $tap - 16 * k4 - 8 * k3 - 4 * k2 - 2 * k1
  alter vt4 dc = $&k4 * $&vsup
  alter vt3 dc = $&k3 * $&vsup
  alter vt2 dc = $&k2 * $&vsup
  alter vt1 dc = $&k1 * $&vsup
  alter vt0 dc = $&k0 * $&vsup
  op
  let volts = v(vint)
  echo PRESET tap $tap $&volts
  set unloaded = "$&volts"
  destroy all
end

* a 10 uA pull on vint, then on vctrl, at tap 16, the last one set
alter iint dc = 10u
op
let r_vint = ($unloaded - v(vint)) / 10u
set r_vint_text = "$&r_vint"
destroy all
alter iint dc = 0
alter ictl dc = 10u
op
let r_vctrl = (v(vint) - v(vctrl)) / 10u
echo PRESET r_vint $r_vint_text
echo PRESET r_vctrl $&r_vctrl
quit
.endc
.end
