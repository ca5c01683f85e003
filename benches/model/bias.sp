* Bias start time for the loop model
.csparam vsup={vdd}

vsupply vdd 0 {vdd}

* enable rises at 5 ns through a register's output resistance
ven en_drive 0 pwl(0 0 5n 0 5.1n {vdd})
ren en_drive bias_en 1k
xbias bias_en ib_v2i ib_amp ib_ring vdd 0 bias

* v2i and ring inputs as diodes, each read by a zero-volt source
vmv2i ib_v2i load_v2i 0
vmring ib_ring load_ring 0
xmlv2i load_v2i load_v2i 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlring load_ring load_ring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwv2i ib_v2i 0 3f
cwring ib_ring 0 3f

.control
set num_threads=1
option method=trap klu
tran 1n 2u 0 1n
let np = length(time)
let ring_end = i(vmring)[np-1]
let v2i_end = i(vmv2i)[np-1]
let ring_at = 0.95 * ring_end
let v2i_at = 0.95 * v2i_end
meas tran t_ring when i(vmring) = $&ring_at rise = 1
meas tran t_v2i when i(vmv2i) = $&v2i_at rise = 1
let start = max(t_ring, t_v2i) - 5n
echo BIAS start $&start
echo BIAS current $&ring_end $&v2i_end
quit
.endc
.end
