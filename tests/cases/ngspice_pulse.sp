wrdata reference for the measurement tests
* A 1 GHz clock with 100 ps edges and a 1.8 V supply drawing 0.9 mA.
* Run from this folder with ngspice -b ngspice_pulse.sp
vclk clk 0 pulse(0 1.8 0.2n 100p 100p 0.4n 1n)
rclk clk 0 10k
vdd vdd 0 1.8
rload vdd 0 2k
.control
set wr_singlescale
set wr_vecnames
set num_threads=1
tran 100p 4n 0 100p
wrdata ngspice_pulse.txt v(clk) i(vdd)
.endc
.end
