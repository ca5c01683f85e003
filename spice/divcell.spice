* TSPC 2/3 divider cell
.subckt divcell fin modin p rstb fout modout vdd vss

* invert reset and modulus
XMrstp rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ drives the four reset gates
XMrstn rst rstb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ half of the PMOS
XMmodp modinb modin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ small, keeps the load on the modulus line light
XMmodn modinb modin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum width

* compute the next A, not (A or p.M), while fin is low
XMA1p xa_p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ three PMOS in series, wide to charge xa in half a period
XMA2p xa_p2 p xa_p1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ parallel pair with the M device
XMA3p xa_p2 modout xa_p1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ parallel pair with the p device
XMA4p xa fin xa_p2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ clock device of the stack
XMA1n xa a vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ single device pulls xa low
XMA2n xa p xa_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair p.M
XMA3n xa_n modout vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair p.M

* evaluate A on the rising edge
XMA5p ya fin vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ precharge within the low half period
XMA4n ya xa ya_n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ fast discharge keeps the third-stage glitch short
XMA5n ya_n fin vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ clock foot of the second stage

* drive A, cleared by reset
XMA6p a_p rst vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ series reset device, wide to keep the rise fast
XMA7p a ya a_p vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ pull-up that sets A, the loop-critical edge
XMA6n a fin a_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clocked pull-down
XMA7n a_n ya vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ data pull-down
XMA8n a rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ clears A while rstb is low

* buffer A to clock the next cell
XMA9p ab a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ feeds the M stage and the fout driver
XMA9n ab a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half of the PMOS
XMA10p fout ab vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives the next cell's clock, about 20 fF
XMA10n fout ab vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half of the PMOS

* compute the next M, A and modin, while fin is low
XMM1p xm_p1 ab vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ three PMOS in series
XMM2p xm_p2 modinb xm_p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ three PMOS in series
XMM3p xm fin xm_p2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ clock device of the stack
XMM1n xm ab vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ parallel NOR pull-down
XMM2n xm modinb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ parallel NOR pull-down

* evaluate M, set by reset
* Reset leaves A = 0 and M = 1, the state just after an output edge, so the first
* fb edge of the chain comes on the N-th rising edge of fin after rstb rises.
XMM4p ym_p rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ series reset device blocks the precharge
XMM5p ym fin ym_p vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ precharge within the low half period
XMM4n ym xm ym_n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ fast discharge keeps the third-stage glitch short
XMM5n ym_n fin vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ clock foot of the second stage
XMM6n ym rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ holds ym low, so M is high, while rstb is low

* drive M onto modout
* modout is taken from the dynamic output node without a buffer, to keep the modulus
* loop within one input period at the slow corner. Keep its wire short.
XMM6p modout ym vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ sets M and drives modout directly
XMM7n modout fin m_n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ clocked pull-down
XMM8n m_n ym vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ data pull-down

* add estimated wire loads
Cwmodout modout vss 2f $ reaches the A stage
Cwxa xa vss 1f $ short local net
Cwya ya vss 1f $ short local net
Cwa a vss 2f $ reaches both flops and the buffer
Cwab ab vss 1.5f $ reaches the M stage
Cwxm xm vss 1f $ short local net
Cwym ym vss 1f $ short local net
Cwmodinb modinb vss 1f $ short local net
Cwrst rst vss 2f $ spans the cell
.ends
