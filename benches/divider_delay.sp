* divider delay: first fb edge after release
* A caller that sets fdiv and ndiv after these lines overrides the values below.
.param fdiv=992e6 ndiv=31
.param tper={1/fdiv} trel={3.6*tper}
.param pval={ndiv-16}
.param bit0={pval-2*floor(pval/2)}
.param bit1={floor(pval/2)-2*floor(pval/4)}
.param bit2={floor(pval/4)-2*floor(pval/8)}
.param bit3={floor(pval/8)}
.param tstep={tper/80} tstop={trel+(ndiv+2)*tper}
.csparam tper={tper} trel={trel} ndiv={ndiv}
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

.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
option method=trap klu
echo divider delay: running the transient
run
let vh = 0.5*v(vdd)[0]
let np = length(time)
let t1 = time[1,np-1]

* count the fin edges up to the first fb edge after release
let hck = v(fin) gt vh
let rck = hck[1,np-1]*(1-hck[0,np-2])
meas tran tfb1 when v(fb)=$&vh rise=1 from=$&trel
let fb_latency_cycles = floor(mean(rck*(t1 gt trel)*(t1 le tfb1))*(np-1)+0.5)
echo fb_latency_cycles = $&fb_latency_cycles

* time fb from the fin edge that launched it
meas tran tlaunch when v(fin)=$&vh rise=$&fb_latency_cycles from=$&trel
let fb_delay_ps = (tfb1-tlaunch)*1e12
let fb_first_edge_ns = tfb1*1e9
echo fb_first_edge_ns = $&fb_first_edge_ns
echo fb_delay_ps = $&fb_delay_ps
.endc

.end
