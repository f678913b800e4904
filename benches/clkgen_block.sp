clkgen_block: blechop_clkgen phases, hold pulse, supply current and static states
*==============================================================================
* clkgen_block.sp
* Clock generator timing, current and static phases
*==============================================================================

.option method=gear reltol=1e-4 rshunt=1e12
* The plain first Newton step from zero ran into NaN, so start with gmin stepping.
.option noopiter

*------------------------------------------------------------------------------
* Supplies and logic inputs
*------------------------------------------------------------------------------
VDD   vdd       0  {vdd}
VDIG  vdig      0  {vdig}

* Chopping is enabled 3 ns after the first CLK edge and sampled from the second.
VCLK  clk_src   0  DC 0 PULSE(0 {vdig} 10n 1n 1n 77.125n 156.25n)
VEN   en_src    0  DC 0 PWL(0 0 13n 0 14n {vdig})
VSEL  sel_src   0  DC 0
RCLK  clk_src   clk      500
REN   en_src    chop_en  500
RSEL  sel_src   chop_sel 500

*------------------------------------------------------------------------------
* Block and loads
*------------------------------------------------------------------------------
* BIAS_RDY is tied high: the bias is ready before the first clock.
X1    vdd 0 vdig clk chop_en chop_sel vdd ph1 ph1b ph2 ph2b hold holdb blechop_clkgen

* chopper switch gates
CL1   ph1   0  150f
CL2   ph1b  0  150f
CL3   ph2   0  150f
CL4   ph2b  0  150f

* DAC latch and switch drivers
CL5   hold  0  60f
CL6   holdb 0  60f

.save v(vdd) v(vdig) v(clk) v(ph1) v(ph1b) v(ph2) v(ph2b) v(hold) i(VDD)

.control
set noaskquit

*------------------------------------------------------------------------------
* Transient, ten clocks
*------------------------------------------------------------------------------
tran 5p 1580n 0 50p

let t_end    = 0
let t_end    = time[length(time)-1]
let supply   = v(vdd)[0]
let level    = v(vdig)[0]
set supply_v = "$&supply"
set level_v  = "$&level"
set t_stop   = "$&t_end"

* Crossings are taken from time integrals on a uniform grid, because meas
* prints every intermediate result. Each 60 ns window after a CLK edge holds
* one HOLD pulse and one transition of each phase line.
linearize
let thd      = $level_v/2
let thv      = $supply_v/2
let step     = time[1] - time[0]
let period   = 156.25n
let failed   = 0
if $t_stop lt 1579n
  let failed = 1
end

let hold_worst = 0
let gap_worst  = 0
let rise_worst = 0
let lead_worst = 0
let lag_worst  = 0
let fall_worst = 0
let skew_worst = 0

* Edges 2 to 9 cover both chop directions four times each.
let k = 2
while k lt 10
  let t_on   = 10n + k*period
  let t_a    = t_on - 3n
  let t_b    = t_a + 60n
  let i_a    = floor(t_a/step)
  let i_b    = floor(t_b/step)
  let window = (time gt t_a)*(time lt t_b)

* CLK rises once and HOLD pulses once inside the window.
  let clk_high  = window*(v(clk) gt thd)
  let tclk      = t_b - step*length(time)*mean(clk_high)
  let hold_high = window*(v(hold) gt thv)
  let width     = step*length(time)*mean(hold_high)
  let centre    = step*length(time)*mean(hold_high*time)/width
  let thr       = centre - width/2
  let thf       = centre + width/2
  if v(hold)[i_a] gt thv | v(hold)[i_b] gt thv | width lt 1n
    let failed = 1
  end

* old phase falls with its complement rising, new phase rises
  if v(ph1)[i_a] gt thv
    let tof  = t_a + step*length(time)*mean(window*(v(ph1) gt thv))
    let tofb = t_b - step*length(time)*mean(window*(v(ph1b) gt thv))
    let tnr  = t_b - step*length(time)*mean(window*(v(ph2) gt thv))
    let tnrb = t_a + step*length(time)*mean(window*(v(ph2b) gt thv))
    if v(ph1)[i_b] gt thv | v(ph2)[i_a] gt thv | v(ph2)[i_b] lt thv
      let failed = 1
    end
  else
    let tof  = t_a + step*length(time)*mean(window*(v(ph2) gt thv))
    let tofb = t_b - step*length(time)*mean(window*(v(ph2b) gt thv))
    let tnr  = t_b - step*length(time)*mean(window*(v(ph1) gt thv))
    let tnrb = t_a + step*length(time)*mean(window*(v(ph1b) gt thv))
    if v(ph2)[i_b] gt thv | v(ph1)[i_a] gt thv | v(ph1)[i_b] lt thv
      let failed = 1
    end
  end

  let width = width/1n
  let gap   = (tnr - tof)/1n
  let rise  = (thr - tclk)/1n
  let lead  = (tof - thr)/1n
  let lag   = (thf - tnr)/1n
  let fall  = (thf - tclk)/1n
  let skew  = abs(tofb - tof)/1n
  if abs(tnrb - tnr)/1n gt skew
    let skew = abs(tnrb - tnr)/1n
  end

* Width and gap report the edge farthest from the middle of their windows.
  if k eq 2 | abs(width - 21) gt abs(hold_worst - 21)
    let hold_worst = width
  end
  if k eq 2 | abs(gap - 6) gt abs(gap_worst - 6)
    let gap_worst = gap
  end
  if k eq 2 | rise gt rise_worst
    let rise_worst = rise
  end
  if k eq 2 | lead lt lead_worst
    let lead_worst = lead
  end
  if k eq 2 | lag lt lag_worst
    let lag_worst = lag
  end
  if k eq 2 | fall lt fall_worst
    let fall_worst = fall
  end
  if skew gt skew_worst
    let skew_worst = skew
  end
  let k = k + 1
end

* six whole clocks from just before edge 2
let t_first = 10n + 2*period - 5n
let window  = (time gt t_first)*(time lt t_first + 6*period)
let idd_ua  = -mean(window*i(VDD))/mean(window)/1u

if failed eq 0
  echo "hold_ns = $&hold_worst"
  echo "gap_ns = $&gap_worst"
  echo "hold_rise_ns = $&rise_worst"
  echo "hold_lead_ns = $&lead_worst"
  echo "hold_lag_ns = $&lag_worst"
  echo "hold_fall_ns = $&fall_worst"
  echo "skew_ns = $&skew_worst"
  echo "idd_ua = $&idd_ua"
else
  echo "clkgen_block: an edge window did not hold the expected transitions, no timing figure printed"
end

*------------------------------------------------------------------------------
* Static chop states, CLK low and CHOP_EN low
*------------------------------------------------------------------------------
set rail_v   = 0
foreach state 0 1
  if $state eq 1
    alter VSEL dc = $level_v
  end
  op
  let p1  = v(ph1)
  let p1b = v(ph1b)
  let p2  = v(ph2)
  let p2b = v(ph2b)
  let idle_ua = -i(VDD)/1u
  if $state eq 0
    let high_min = p1
    if p2b lt high_min
      let high_min = p2b
    end
    let low_max = p1b
    if p2 gt low_max
      let low_max = p2
    end
  else
    let high_min = p1b
    if p2 lt high_min
      let high_min = p2
    end
    let low_max = p1
    if p2b gt low_max
      let low_max = p2b
    end
  end
  if $state eq 0
    echo "sel0_ph1_v = $&p1"
    echo "sel0_ph1b_v = $&p1b"
    echo "sel0_ph2_v = $&p2"
    echo "sel0_ph2b_v = $&p2b"
    echo "sel0_idle_ua = $&idle_ua"
  else
    echo "sel1_ph1_v = $&p1"
    echo "sel1_ph1b_v = $&p1b"
    echo "sel1_ph2_v = $&p2"
    echo "sel1_ph2b_v = $&p2b"
    echo "sel1_idle_ua = $&idle_ua"
  end
  let err_pct = 100*($supply_v - high_min)/$supply_v
  if 100*low_max/$supply_v gt err_pct
    let err_pct = 100*low_max/$supply_v
  end
  if err_pct gt $rail_v
    set rail_v = "$&err_pct"
  end
end
echo "rail_error_pct = $rail_v"
.endc

.end
