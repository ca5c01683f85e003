* PFD reset pulse for the loop model
.param tref=31.25n tedge=100p
.csparam vsup={vdd} tref={tref}

vsupply vdd 0 {vdd}

* ref and fb with coincident edges through inverter pairs
vref refs 0 pulse(0 {vdd} 1n {tedge} {tedge} {tref/2-tedge} {tref})
vfb fbs 0 pulse(0 {vdd} 1n {tedge} {tedge} {tref/2-tedge} {tref})
xmr1p refi refs vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmr1n refi refs 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmr2p ref refi vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmr2n ref refi 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmf1p fbi fbs vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmf1n fbi fbs 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmf2p fb fbi vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmf2n fb fbi 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* rstb high from the start through a register's output resistance
vrst rsts 0 {vdd}
rrst rsts rstb 1k

* outputs loaded like the pump switch gates
xdut ref fb rstb up upb dn dnb vdd 0 pfd
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f

.control
set num_threads=1
option method=trap klu
* stop 3 ns after the second compare, which the measures below read
let stop = 1n + tref + 3n
tran 5p $&stop 0 5p
let half = 0.5 * vsup
let tw = 1n + tref - 1n
meas tran tur when v(up) = $&half rise = 1 from = $&tw
meas tran tdr when v(dn) = $&half rise = 1 from = $&tw
meas tran tuf when v(up) = $&half fall = 1 from = $&tw
meas tran tdf when v(dn) = $&half fall = 1 from = $&tw
let pulse = (min(tuf, tdf) - max(tur, tdr))
echo PFD reset $&pulse
quit
.endc
.end
