* divider testbench: division count, latency and power
* set the period, release time and modulus bits
.param fdiv=1.4e9 ndiv=31
.param tper={1/fdiv} trel={3.6*tper}
.param pval={ndiv-16}
.param bit0={pval-2*floor(pval/2)}
.param bit1={floor(pval/2)-2*floor(pval/4)}
.param bit2={floor(pval/4)-2*floor(pval/8)}
.param bit3={floor(pval/8)}
.param tstop={trel+(10.5*ndiv+3)*tper}
.csparam tper={tper} trel={trel} ndiv={ndiv} tstop={tstop}
.include ../spice/divider.spice

* supply the divider alone from vdd
Vdd vdd 0 {vdd}
Vddaux vddaux 0 {vdd}

* drive fin through an inverter pair sized like the clock buffer
Vclk clks 0 pulse(0 {vdd} 0 {0.08*tper} {0.08*tper} {0.42*tper} {tper})
Rclk clks clkr 200
XMc1p clki clkr vddaux vddaux sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc1n clki clkr 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc2p fin clki vddaux vddaux sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2n fin clki 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwfin fin 0 5f

* set the modulus bits from ndiv through a register's output resistance
Vp0 pv0 0 {vdd*bit0}
Vp1 pv1 0 {vdd*bit1}
Vp2 pv2 0 {vdd*bit2}
Vp3 pv3 0 {vdd*bit3}
Rp0 pv0 p0 1k
Rp1 pv1 p1 1k
Rp2 pv2 p2 1k
Rp3 pv3 p3 1k

* release rstb in the low phase of fin
Vrst rsts 0 pwl(0 0 {trel} 0 {trel+30p} {vdd})
Rrst rsts rstb 1k

* instantiate the divider
Xdut fin p3 p2 p1 p0 rstb fb vdd 0 divider

* load fb with the pfd clock gates (about 4 fF), logic input and wire
Cload fb 0 15f

* save only what the count, the delay and the power read
.save v(fb) v(fin) v(vdd) i(vdd)

.control
set num_threads=1
option method=trap klu

* Run the transient at step ceilings of tper/40 and tper/80 and require equal counts. A TSPC
* evaluate takes 40 to 50 ps at ff, and a coarser step with loosened tolerances miscounted here.
foreach division 40 80
  let tstep = tper/$division
  echo divider bench: running the transient at a step of tper/$division
  tran $&tstep $&tstop 0 $&tstep
  let vh = 0.5*v(vdd)[0]
  let np = length(time)
  let t1 = time[1,np-1]

  * flag the rising edges of fb and fin
  let hfb = v(fb) gt vh
  let rfb = hfb[1,np-1]*(1-hfb[0,np-2])
  let hck = v(fin) gt vh
  let rck = hck[1,np-1]*(1-hck[0,np-2])

  * find the first fb edge after release
  meas tran tfb1 when v(fb)=$&vh rise=1 from=$&trel
  let latency = floor(mean(rck*(t1 gt trel)*(t1 le tfb1))*(np-1)+0.5)
  meas tran tlaunch when v(fin)=$&vh rise=$&latency from=$&trel
  let delay = (tfb1-tlaunch)*1e12

  * count fb edges in 10 N input cycles, the window offset by half a division. The run has no noise, so
  * every division after the first repeats the same states, and 20 N cycles cost twice the CPU for the same count.
  let tstart = tfb1 - 0.5*ndiv*tper
  let tend = tstart + 10*ndiv*tper
  let edges = floor(mean(rfb*(t1 ge tstart)*(t1 lt tend))*(np-1)+0.5)
  let cycles = floor(mean(rck*(t1 ge tstart)*(t1 lt tend))*(np-1)+0.5)
  echo fb_edges_step$division = $&edges
  echo fb_latency_cycles_step$division = $&latency
  echo fb_delay_ps_step$division = $&delay
  echo input_cycles_step$division = $&cycles

  * average the divider supply power over the same window
  meas tran idd avg i(vdd) from=$&tstart to=$&tend
  let power = -idd*v(vdd)[0]*1e3

  * keep this pass for the judgement
  set edges_$division = "$&edges"
  set latency_$division = "$&latency"
  set delay_$division = "$&delay"
  set power_$division = "$&power"
end

* print the analysis time of both runs once, since ngspice sums it over the session
rusage time

* judge the worse count, and the agreement of the two
let coarse_error = $edges_40 - 10
let fine_error = $edges_80 - 10
let divide_error = coarse_error
if abs(fine_error) gt abs(coarse_error)
  let divide_error = fine_error
end
let step_count_difference = $edges_40 - $edges_80
echo divide_error = $&divide_error
echo step_count_difference = $&step_count_difference

* report latency, delay and power from the finer step
let fb_latency_cycles = $latency_80
let fb_delay_ps = $delay_80
let fb_delay_step_ps = $delay_40 - $delay_80
let power_mw = $power_80
echo fb_latency_cycles = $&fb_latency_cycles
echo fb_delay_ps = $&fb_delay_ps
echo fb_delay_step_ps = $&fb_delay_step_ps
echo power_mw = $&power_mw
.endc

.end
