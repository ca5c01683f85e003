Leyphase start-up bench, vco and bias from power-down at band 3

* The logic opens its first band count 21 reference cycles after bias_en rises (bias wait and
* band settle), and counts at vlo 11 cycles after the tap moves from vhi to vlo. The step here comes
* 50 ns after the first count opens, not after the search and the gain count at vhi (about 3.5 us),
* which keeps the run short and leaves the floor filter less time to recover.
.param tref=31.25n tcount={21*tref} tstep={tcount+50n} tsettle={11*tref}
.param vhi={0.70*vdd} vlo={0.25*vdd}

* Bound the step at 14 ps in every run, 50 steps a cycle of band 3 at vhi at fast (1.42 GHz), so that
* the ratios compare runs of the same step
.param tmax=14p
.csparam tcount={tcount} tstep={tstep} tsettle={tsettle} vdd={vdd} vhi={vhi} vlo={vlo} tmax={tmax}

* Take the vco level from its schematic, the leaf cells come from the configuration
.include $ROOT/spice/vco.spice

* supply, enable and control
* Vsettled high holds bias_en high from the operating point on and vctrl at Vlevel. Low, bias_en
* rises at 0 and vctrl steps from vhi to vlo after the first count.
Vdd vdd 0 {vdd}
Vsettled settled 0 dc 0
Vlevel level 0 dc {vhi}
Vramp ramp 0 pwl(0 0 100p 1)
Vstep stepped 0 pwl(0 0 {tstep} 0 {tstep+1n} 1)
Ben en_source 0 v = {vdd} * max(v(settled), v(ramp))
Ren en_source en 1k
Bctrl vctrl 0 v = v(settled) * v(level) + (1 - v(settled)) * ({vhi} + ({vlo} - {vhi}) * v(stepped))

* set band 3 through 1 kOhm
Vhigh high 0 {vdd}
Rband2 0 band2 1k
Rband1 high band1 1k
Rband0 high band0 1k

Xbias en ib_v2i ib_amp ib_ring vdd 0 bias
Xvco en vctrl band2 band1 band0 ib_v2i ib_amp ib_ring clk vdd 0 vco

* load clk with the 45 fF of divider, phase generator and wire that clkbuf is sized for
Cclk clk 0 45f

* Kick the ring through its keep-alive line in the settled runs only. Their operating point is the
* ring's balanced state, from which a transient may not leave for a long time.
Vkick kick 0 dc 0
Bkick 0 ib_ring i = v(kick) * (time > 100p && time < 1.1n ? 50u : 0)

.control
set num_threads=1
option method=trap klu
let vh = 0.5 * vdd

* settle both ends of the window with bias_en held high and read 32 cycles after 20 ns
* The frequencies are kept in variables, because each run's vectors go with its plot.
alter vkick dc = 1
alter vsettled dc = 1
echo startup bench: settled run at vhi
tran $&tmax 80n 0 $&tmax
let ta = -1
let tb = -1
meas tran ta when v(clk)=$&vh rise=1 td=20n
meas tran tb when v(clk)=$&vh rise=33 td=20n
let f = -1
if ta > 0 & tb > ta
  let f = 32 / (tb - ta)
end
set fhi = "$&f"

* Stop the vlo run 36 of its periods after 20 ns, taking its frequency as at least half of that at vhi
* (0.53 to 0.61 of it at tt, slow and fast). A shorter run leaves the same points up to its end.
let tnext = 20e-9 + 72 / $fhi
set tlo = "$&tnext"
alter vlevel dc = $&vlo
echo startup bench: settled run at vlo to $tlo s
tran $&tmax $tlo 0 $&tmax
let ta = -1
let tb = -1
meas tran ta when v(clk)=$&vh rise=1 td=20n
meas tran tb when v(clk)=$&vh rise=33 td=20n
let f = -1
if ta > 0 & tb > ta
  let f = 32 / (tb - ta)
end
set flo = "$&f"
echo startup bench: settled at $fhi Hz at vhi and $flo Hz at vlo

* start from power-down with bias_en rising at 0 and vctrl stepping after the first count
alter vkick dc = 0
alter vsettled dc = 0
let tnext = tstep + 1e-9 + tsettle
set tafter = "$&tnext"
let tnext = $tafter + 36 / $flo
set tstop = "$&tnext"
echo startup bench: start-up run to $tstop s
tran $&tmax $tstop 0 $&tmax
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
meas tran t1 when v(clk)=$&vh rise=1 td=$&tcount
meas tran t2 when v(clk)=$&vh rise=33 td=$&tcount
meas tran t3 when v(clk)=$&vh rise=1 td=$tafter
meas tran t4 when v(clk)=$&vh rise=33 td=$tafter

* report both counts against the settled runs
let startup_first_count_pct = 1e6
let startup_after_step_pct = 1e6
if $fhi > 0 & t1 > 0 & t2 > t1
  let ffirst = 32 / (t2 - t1)
  let startup_first_count_pct = abs(ffirst / $fhi - 1) * 100
  echo startup bench: first count at $&ffirst Hz
end
if $flo > 0 & t3 > 0 & t4 > t3
  let fstep = 32 / (t4 - t3)
  let startup_after_step_pct = abs(fstep / $flo - 1) * 100
  echo startup bench: after the step at $&fstep Hz
end
echo startup_first_count_pct = $&startup_first_count_pct
echo startup_after_step_pct = $&startup_after_step_pct

* Print the CPU time of the analyses
rusage time
quit 0
.endc

.end
