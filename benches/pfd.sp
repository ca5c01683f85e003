* pfd testbench: reset pulse width and hold in reset
* set the reference period and release time
.param tref=31.25n tedge=100p trel=65.5n
.csparam tref={tref} trel={trel}

* supply the cell
Vdd vdd 0 {vdd}

* drive ref and fb with coincident edges through inverters
Vref refs 0 pulse(0 {vdd} 1n {tedge} {tedge} {tref/2-tedge} {tref})
Vfb fbs 0 pulse(0 {vdd} 1n {tedge} {tedge} {tref/2-tedge} {tref})
XMr1p refi refs vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMr1n refi refs 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMr2p ref refi vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMr2n ref refi 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMf1p fbi fbs vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMf1n fbi fbs 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMf2p fb fbi vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMf2n fb fbi 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* release rstb 2 ns after the third reference edge
Vrst rsts 0 pwl(0 0 {trel} 0 {trel+100p} {vdd})
Rrst rsts rstb 1k

* load each output like the pump switch gates
Xdut ref fb rstb up upb dn dnb vdd 0 pfd
Cup up 0 10f
Cupb upb 0 10f
Cdn dn 0 10f
Cdnb dnb 0 10f

* Bound the step at 12 ps. Ceilings of 2, 6 and 10 ps end a step a few zeptoseconds short of
* a source corner, and ngspice then stops with timestep too small.
.tran 5p 140n 0 12p

.control
set num_threads=1
option method=trap klu
echo pfd bench: running the transient
run
let vh = 0.5*v(vdd)[0]

* check that UP stays low in reset while ref toggles
meas tran upmax max v(up) from=0 to=$&trel
meas tran dnmax max v(dn) from=0 to=$&trel
let up_held_during_reset = upmax gt vh
echo up_held_during_reset = $&up_held_during_reset

* check that no UP comes before the next reference edge
let tnext = 1n + 3*tref - 0.5n
meas tran upearly max v(up) from=$&trel to=$&tnext
let up_before_next_edge = upearly gt vh
echo up_before_next_edge = $&up_before_next_edge

* measure the both-high pulse on the fifth edge
let tw = 1n + 4*tref - 1n
meas tran tur when v(up)=$&vh rise=1 from=$&tw
meas tran tdr when v(dn)=$&vh rise=1 from=$&tw
meas tran tuf when v(up)=$&vh fall=1 from=$&tw
meas tran tdf when v(dn)=$&vh fall=1 from=$&tw
let trise = tur
if tdr gt tur
  let trise = tdr
end
let tfall = tuf
if tdf lt tuf
  let tfall = tdf
end
let reset_pulse_ps = (tfall - trise)*1e12
echo reset_pulse_ps = $&reset_pulse_ps

* measure complement skew on the same edge
meas tran tubf when v(upb)=$&vh fall=1 from=$&tw
meas tran tubr when v(upb)=$&vh rise=1 from=$&tw
meas tran tdbf when v(dnb)=$&vh fall=1 from=$&tw
meas tran tdbr when v(dnb)=$&vh rise=1 from=$&tw
let up_skew_ps = (tubf - tur)*1e12
let up_skew_fall_ps = (tubr - tuf)*1e12
let dn_skew_ps = (tdbf - tdr)*1e12
let dn_skew_fall_ps = (tdbr - tdf)*1e12
echo up_skew_ps = $&up_skew_ps
echo up_skew_fall_ps = $&up_skew_fall_ps
echo dn_skew_ps = $&dn_skew_ps
echo dn_skew_fall_ps = $&dn_skew_fall_ps

* Print the CPU time of the analyses
rusage time
.endc

.end
