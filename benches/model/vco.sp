* VCO frequency table for the loop model
.csparam vsup={vdd} last_band={last_band}

* supply and enable
vsupply vdd 0 {vdd}
ren vdd bias_en 1k

* vctrl, set for each point below
vctl vctrl_drive 0 {0.70*vdd}
rctl vctrl_drive vctrl 100
cctl vctrl 0 1p

* band bits through a register's output resistance
vb2 band2_drive 0 0
vb1 band1_drive 0 0
vb0 band0_drive 0 0
rb2 band2_drive band2 1k
rb1 band1_drive band1 1k
rb0 band0_drive band0 1k

xbias bias_en ib_v2i ib_amp ib_ring vdd 0 bias
xvco bias_en vctrl band2 band1 band0 ib_v2i ib_amp ib_ring clk vdd 0 vco

* divider and phase generator clock gates, 40 fF, and the 8 fF clock wire of the pll
cclk clk 0 48f

.ic v(xvco.n1)=0

.control
set num_threads=1
option method=trap klu
let half = 0.5 * vsup
set fest = 1e9
foreach band 0 1 2 3 4 5 6 7
  let b2 = floor($band / 4)
  let b1 = floor(($band - 4 * b2) / 2)
  let b0 = $band - 4 * b2 - 2 * b1
  alter vb2 dc = $&b2 * $&vsup
  alter vb1 dc = $&b1 * $&vsup
  alter vb0 dc = $&b0 * $&vsup

  * walk down the window from vhi, where the ring starts at once
  foreach share 0.70 0.61 0.52 0.43 0.34 0.25
    let vc = $share * vsup
    alter vctl dc = $&vc
    set ok = 0
    * rerun with a new estimate when the frequency lands outside 0.75 to 1.3 times the last one
    repeat 4
      let tstep = 1 / (60 * $fest)
      let tstop = 4e-9 + 14 / $fest
      let tfrom = tstop - 9 / $fest
      tran $&tstep $&tstop 0 $&tstep
      let tb = -1
      let te = -1
      meas tran tb when v(clk) = $&half rise = 1 from = $&tfrom
      meas tran te when v(clk) = $&half rise = 7 from = $&tfrom
      if tb > 0 & te > tb
        let f = 6 / (te - tb)
        let ratio = f / $fest
        set fest = "$&f"
        if ratio < 1.3
          if ratio > 0.75
            set ok = 1
          end
        end
      else
        let f = 0.6 * $fest
        set fest = "$&f"
      end
      destroy all
      if $ok = 1
        break
      end
    end
    if $ok = 1
      echo ROW $band $share $fest
    else
      echo FAIL $band $share
    end
  end

  * start the next band from this band's top, up to the last band that the bench asks for
  let f = 1.25 * $fest * 1.55
  set fest = "$&f"
  if $band >= last_band
    break
  end
end
quit
.endc
.end
