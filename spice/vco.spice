* Ring VCO with band bank and clock buffer
.subckt vco en vctrl band2 band1 band0 ib_v2i ib_amp ib_ring clk vdd vss
Xv2i en vctrl ib_v2i ib_amp pstarve nstarve vdd vss v2i
Xring en pstarve nstarve ib_ring n1 n2 n3 vdd vss ring
Xbank n1 band2 band1 band0 vdd vss capbank
Xbuf n3 clk vdd vss clkbuf
.ends vco
