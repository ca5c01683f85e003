* Loop filter values for the loop model
.csparam vsup={vdd}

vsupply vdd 0 {vdd}

* one filter in each gear, the gear pin through a register's output resistance
vglow glow 0 0
vghigh ghigh 0 {vdd}
rglow glow gear_low 1k
rghigh ghigh gear_high 1k

* resistance from 100 mV across R at mid-window
xnormal gear_low ctl_r int_r vdd 0 loopfilter
vctlr ctl_r 0 {0.5*vdd+0.05}
vintr int_r 0 {0.5*vdd-0.05}
xgear gear_high ctl_g int_g vdd 0 loopfilter
vctlg ctl_g 0 {0.5*vdd+0.05}
vintg int_g 0 {0.5*vdd-0.05}

* C1 from an ac source on vint with vctrl held, C2 from one on vctrl with vint held
xone gear_low ctl_1 int_1 vdd 0 loopfilter
vctl1 ctl_1 0 {0.5*vdd}
vint1 int_1 0 dc {0.5*vdd} ac 1
xtwo gear_low ctl_2 int_2 vdd 0 loopfilter
vctl2 ctl_2 0 dc {0.5*vdd} ac 1
vint2 int_2 0 {0.5*vdd}

.control
set num_threads=1
op
let r_normal = 0.1 / abs(i(vctlr))
let r_gear = 0.1 / abs(i(vctlg))
echo FILTER r $&r_normal
echo FILTER r_gear $&r_gear
ac lin 1 1e6 1e6
let c_one = abs(imag(i(vint1))) / (2 * pi * 1e6)
let c_two = abs(imag(i(vctl2))) / (2 * pi * 1e6)
echo FILTER c1 $&c_one
echo FILTER c2 $&c_two
quit
.endc
.end
