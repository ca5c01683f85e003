* Johnson phase generator

* TSPC flop, positive edge, output z = not d
.subckt phasegen_flop d clk z vdd vss
* input stage, transparent while clk is low
XM1 a d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, settles x in a half period at 2 GHz
XM2 x clk a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XM1
XM3 x d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ single device, half of the stack width

* precharge and evaluate
XM4 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ precharges y in a half period
XM5 y x b vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ rising z path, wide for matching
XM6 b clk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ rising z path, wide for matching

* output stage, holds z while clk is low
XM7 z y vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ rising z sets the phase edge, wide for matching
XM8 z y c vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ falling z sets the duty, wide against the drawn wire on z
XM9 c clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XM8
.ends

* static inverter, minimum size unless set
.subckt phasegen_inverter in out vdd vss wn=0.42 wp=0.84
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

* two-input NOR, next state of a true flop
.subckt phasegen_nor2 a b out vdd vss
XMPA m a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two in series into about 14 fF of drawn wire
XMPB out b m vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two in series into about 14 fF of drawn wire
XMNA out a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ falls into the same wire
XMNB out b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ falls into the same wire
.ends

* two-input NAND, next state of a complement flop
.subckt phasegen_nand2 a b out vdd vss
XMPA out a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rises as fast as the nor falls
XMPB out b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rises as fast as the nor falls
XMNA out a n vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series, falls as fast as the nor rises
XMNB n b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series, falls as fast as the nor rises
.ends

* out = not (a + b + c d), true flop of the correcting stage
.subckt phasegen_aoi a b c d out vdd vss
XMPA m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ up to three in series into the drawn wire
XMPB m2 b m1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ up to three in series into the drawn wire
XMPC out c m2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ up to three in series into the drawn wire
XMPD out d m2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ up to three in series into the drawn wire
XMNA out a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ falls into the same wire
XMNB out b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ falls into the same wire
XMNC out c n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series
XMND n d vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series
.ends

* out = not (a b (c + d)), complement flop of the correcting stage
.subckt phasegen_oai a b c d out vdd vss
XMPA out a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMNA of the aoi
XMPB out b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMNB of the aoi
XMPC m c vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two in series
XMPD out d m vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two in series
XMNA out a n1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ up to three in series into the drawn wire
XMNB n1 b n2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ up to three in series into the drawn wire
XMNC n2 c vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ up to three in series into the drawn wire
XMND n2 d vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ up to three in series into the drawn wire
.ends

* out = not (a + b (c + d)), true flop of the repairing stage
* In the eight-state cycle d is steady whenever out falls, and c only holds out low later.
.subckt phasegen_oaoi a b c d out vdd vss
XMPA m a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the nor
XMPB out b m vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the nor
XMPC p c m vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ repair only
XMPD out d p vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ repair only
XMNA out a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the nor
XMNB out b n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series
XMNC n c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds only
XMND n d vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series
.ends

* out = not (a (b + c d)), complement flop of the repairing stage
* In the eight-state cycle d is steady whenever out rises, and c only holds out high later.
.subckt phasegen_aoai a b c d out vdd vss
XMPA out a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the nand
XMPB m b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two in series
XMPC out c m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds only
XMPD out d m vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two in series
XMNA n a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the nand
XMNB out b n vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the nand
XMNC out c p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ repair only
XMND p d n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ repair only
.ends

* one counter stage, true and complement halves
* Each half samples a next-state gate of its own, so both phase edges of a stage come from the
* same clock edge through matched paths.
.subckt phasegen_stage next nextb clk zt zc vdd vss
Xtrue next clk zt vdd vss phasegen_flop
Xcomp nextb clk zc vdd vss phasegen_flop
.ends

* phase buffer for 100 fF
.subckt phasegen_buffer in out vdd vss
Xfirst in mid vdd vss phasegen_inverter wn=3 wp=6 $ sets the rising edge with XM7, wide for matching
Xlast mid out vdd vss phasegen_inverter wn=6 wp=12 $ 100 fF, rising edge about 110 ps at tt
.ends

.subckt phasegen clk rstb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 pcnt vdd vss

* local clock driver
Xclk1 clk clkb vdd vss phasegen_inverter wn=4 wp=8 $ about 15 fF on clkbuf
Xclk2 clkb clki vdd vss phasegen_inverter wn=16 wp=32 $ ten flops, 160 to 210 fF of gate (tt, ac) and 139 fF of extracted wire

* reset retiming, rst goes low two clocks after rstb rises
* The complement gates take sync2 from its flop, so a release reaches both halves of a stage one
* gate after the clock, as the count does.
Xsync1 rstb clki sync1 vdd vss phasegen_flop
Xsync2 sync1 clki sync2 vdd vss phasegen_flop
Xrst sync2 rst vdd vss phasegen_inverter wn=1 wp=2 $ four gate inputs

* next state, true halves
* Stage 2 takes q1 only while q2 is high or q4 is low, which returns every state with matching
* halves to the eight-state cycle within five clocks.
Xnext1 rst q4 next1 vdd vss phasegen_nor2
Xnext2 rst qb1 qb2 q4 next2 vdd vss phasegen_aoi
Xnext3 rst qb2 nq2 nqb3 next3 vdd vss phasegen_oaoi
Xnext4 rst qb3 next4 vdd vss phasegen_nor2

* next state, complement halves
Xnextb1 sync2 qb4 nextb1 vdd vss phasegen_nand2
Xnextb2 sync2 q1 q2 qb4 nextb2 vdd vss phasegen_oai
Xnextb3 sync2 q2 nqb2 nq3 nextb3 vdd vss phasegen_aoai
Xnextb4 sync2 q3 nextb4 vdd vss phasegen_nand2

* repair of halves that disagree
* Gates on the taps alone can't repair halves that disagree, because the state with every flop
* output high and the one with every output low would trade places on each clock. Stage 3 sets
* both its flops when either half of stage 2 is set while that half of stage 3 is clear, through
* inverted taps that never decide a gate in the eight-state cycle and so may settle a clock late.
* Every one of the 256 states returns to the cycle within nine clocks.
Xinvt2 q2 nq2 vdd vss phasegen_inverter
Xinvc2 qb2 nqb2 vdd vss phasegen_inverter
Xinvt3 q3 nq3 vdd vss phasegen_inverter
Xinvc3 qb3 nqb3 vdd vss phasegen_inverter

* counter stages
Xstage1 next1 nextb1 clki zt1 zc1 vdd vss phasegen_stage
Xstage2 next2 nextb2 clki zt2 zc2 vdd vss phasegen_stage
Xstage3 next3 nextb3 clki zt3 zc3 vdd vss phasegen_stage
Xstage4 next4 nextb4 clki zt4 zc4 vdd vss phasegen_stage

* logic taps, one inverter on every flop output so all see the same load
* Four times the minimum width, because the drawn tap nets carry up to 23 fF and the count must settle
* in one period at slow with that wire doubled.
Xtapt1 zt1 q1 vdd vss phasegen_inverter wn=1.68 wp=3.36
Xtapt2 zt2 q2 vdd vss phasegen_inverter wn=1.68 wp=3.36
Xtapt3 zt3 q3 vdd vss phasegen_inverter wn=1.68 wp=3.36
Xtapt4 zt4 q4 vdd vss phasegen_inverter wn=1.68 wp=3.36
Xtapc1 zc1 qb1 vdd vss phasegen_inverter wn=1.68 wp=3.36
Xtapc2 zc2 qb2 vdd vss phasegen_inverter wn=1.68 wp=3.36
Xtapc3 zc3 qb3 vdd vss phasegen_inverter wn=1.68 wp=3.36
Xtapc4 zc4 qb4 vdd vss phasegen_inverter wn=1.68 wp=3.36

* count tap
Xcount1 q1 countb vdd vss phasegen_inverter wn=0.6 wp=1.2 $ small load on the tap
Xcount2 countb pcnt vdd vss phasegen_inverter wn=2 wp=4 $ drives the calibration counters

* phase buffers
Xbuffer0 zc1 ph0 vdd vss phasegen_buffer
Xbuffer1 zc2 ph1 vdd vss phasegen_buffer
Xbuffer2 zc3 ph2 vdd vss phasegen_buffer
Xbuffer3 zc4 ph3 vdd vss phasegen_buffer
Xbuffer4 zt1 ph4 vdd vss phasegen_buffer
Xbuffer5 zt2 ph5 vdd vss phasegen_buffer
Xbuffer6 zt3 ph6 vdd vss phasegen_buffer
Xbuffer7 zt4 ph7 vdd vss phasegen_buffer

* supply decoupling in the empty row ends, gates across the rails
* Fingers are 4 um long as drawn, 0.29 pF for each 9.2 um NMOS finger and 0.19 pF for each 6.4 um
* PMOS finger at tt, with a series resistance of 3.5 and 18 ohm (ac, 1 GHz).
Xdecapn1 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=73.6 l=4 $ lower margin, eight fingers, 2.3 pF
Xdecapp1 vdd vss vdd vdd sky130_fd_pr__pfet_01v8 w=51.2 l=4 $ lower margin, eight fingers, 1.5 pF
Xdecapn2 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=73.6 l=4 $ upper margin, eight fingers, 2.3 pF
Xdecapp2 vdd vss vdd vdd sky130_fd_pr__pfet_01v8 w=51.2 l=4 $ upper margin, eight fingers, 1.5 pF
Xdecapn3 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=9.2 l=4 $ middle row filler, one finger, 0.29 pF
Xdecapp3 vdd vss vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=4 $ middle row filler, one finger, 0.19 pF
.ends
