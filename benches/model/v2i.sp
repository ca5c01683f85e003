* V-to-I lag for the loop model
.csparam vsup={vdd}

* supply and enable
vsupply vdd 0 {vdd}
ren vdd bias_en 1k

* vctrl with a small-signal drive, set for each point below
vctl vctrl_drive 0 dc {0.5*vdd} ac 1
rctl vctrl_drive vctrl 100
cctl vctrl 0 1p

* band 3 through a register's output resistance; the bank hangs on n1, away from the starve lines
vb2 band2_drive 0 0
vb1 band1_drive 0 {vdd}
vb0 band0_drive 0 {vdd}
rb2 band2_drive band2 1k
rb1 band1_drive band1 1k
rb0 band0_drive band0 1k

xbias bias_en ib_v2i ib_amp ib_ring vdd 0 bias
xvco bias_en vctrl band2 band1 band0 ib_v2i ib_amp ib_ring clk vdd 0 vco
cclk clk 0 48f

.control
set num_threads=1
* lag of each starve line at 1 MHz, near the loop's crossover, as one pole: tau = tan(-phase) / w
foreach share 0.25 0.70
  let vc = $share * vsup
  alter vctl dc = $&vc
  ac lin 1 1e6 1e6
  let tau_n = tan(-ph(v(xvco.nstarve))) / (2 * pi * 1e6)
  let tau_p = tan(-ph(v(xvco.pstarve))) / (2 * pi * 1e6)
  echo V2I $share $&tau_n $&tau_p
  destroy all
end
quit
.endc
.end
