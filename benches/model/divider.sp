* Divider latency and fb delay for the loop model
.param fdiv=1e9 tper={1/fdiv} trel={3.6*tper}
.csparam vsup={vdd} tper={tper} trel={trel}

vsupply vdd 0 {vdd}
vaux vddaux 0 {vdd}

* fin through an inverter pair sized like the clock buffer
vclk clks 0 pulse(0 {vdd} 0 {0.08*tper} {0.08*tper} {0.42*tper} {tper})
rclk clks clkr 200
xmc1p clki clkr vddaux vddaux sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc1n clki clkr 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc2p fin clki vddaux vddaux sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc2n fin clki 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwfin fin 0 5f

* modulus bits through a register's output resistance, set for each N below
vp3 pv3 0 0
vp2 pv2 0 0
vp1 pv1 0 0
vp0 pv0 0 0
rp3 pv3 p3 1k
rp2 pv2 p2 1k
rp1 pv1 p1 1k
rp0 pv0 p0 1k

* reset released in the low phase of fin
vrst rsts 0 pwl(0 0 {trel} 0 {trel+30p} {vdd})
rrst rsts rstb 1k

xdut fin p3 p2 p1 p0 rstb fb vdd 0 divider

* the pfd clock gates, the logic input and the wire on fb
cload fb 0 15f

.control
set num_threads=1
option method=trap klu
let half = 0.5 * vsup
foreach n 16 31
  let p = $n - 16
  let k3 = floor(p / 8)
  let k2 = floor((p - 8 * k3) / 4)
  let k1 = floor((p - 8 * k3 - 4 * k2) / 2)
  let k0 = p - 8 * k3 - 4 * k2 - 2 * k1
  alter vp3 dc = $&k3 * $&vsup
  alter vp2 dc = $&k2 * $&vsup
  alter vp1 dc = $&k1 * $&vsup
  alter vp0 dc = $&k0 * $&vsup
  let step = tper / 50
  * stop a period after the second fb edge, which comes 2 N fin cycles after the release
  let stop = trel + (2 * $n + 1) * tper
  tran $&step $&stop 0 $&step
  meas tran tfb1 when v(fb) = $&half rise = 1 from = $&trel
  meas tran tfb2 when v(fb) = $&half rise = 2 from = $&trel

  * fin edges after the release up to the first fb edge give the latency
  let np = length(time)
  let high = v(fin) gt half
  let rises = high[1,np-1] * (1 - high[0,np-2])
  let later = time[1,np-1]
  let latency = floor(mean(rises * (later gt trel) * (later le tfb1)) * (np - 1) + 0.5)
  meas tran tlaunch when v(fin) = $&half rise = $&latency from = $&trel
  let delay = tfb1 - tlaunch
  let period = (tfb2 - tfb1) / tper
  echo DIVIDER $n $&latency $&delay $&period
  destroy all
end
quit
.endc
.end
