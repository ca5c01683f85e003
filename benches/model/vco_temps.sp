* VCO band ends over temperature for the loop model
.csparam vsup={vdd} temp1={temp1} temp2={temp2} temp3={temp3} own={own}
.csparam check0={check0} check1={check1} check14={check14} check15={check15}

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
let start = vector(16) * 0
set fest = 1e9
foreach step 1 2 3
  let tc = temp$step
  option temp = $&tc
  * at the bench's own temperature, bands 0 and 7 alone check the VCO deck's table
  let checking = (tc eq own)
  foreach band 0 1 2 3 4 5 6 7
    let inner = ($band gt 0) * ($band lt 7)
    if checking * inner eq 0
      let b2 = floor($band / 4)
      let b1 = floor(($band - 4 * b2) / 2)
      let b0 = $band - 4 * b2 - 2 * b1
      alter vb2 dc = $&b2 * $&vsup
      alter vb1 dc = $&b1 * $&vsup
      alter vb0 dc = $&b0 * $&vsup

      * measure vhi, where the ring starts at once, then vlo, as the model bench's VCO deck does
      foreach end 0 1
        let share = 0.70 - 0.45 * $end
        let vc = share * vsup
        alter vctl dc = $&vc
        * start from the same point at the last temperature, which lies within the window below
        let slot = 2 * $band + $end
        if start[$&slot] > 0
          let f = start[$&slot]
          set fest = "$&f"
        end
        * start a check point from the VCO deck's own estimate, since the frequency read over a window
        * of 14 cycles moves by about 0.1 % with the estimate that sets the window
        if checking eq 1
          let f = check$&slot
          set fest = "$&f"
        end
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
          echo ENDS $&tc $band $&share $fest
          let start[$&slot] = $fest
        else
          echo FAIL $&tc $band $&share
        end
        * guess vlo from vhi, and the next band's vhi from vlo
        let f = (0.58 + 1.36 * $end) * $fest
        set fest = "$&f"
      end
    end
  end
end
quit
.endc
.end
