* comparator offset and kickback with integrator 2 as its source, one mismatch sample a run

* the solver settings of the modulator fixture
.options klu cshunt=1e-15

.param tperiod=488.28125n tdelay=20n
.param ncycles=15 vstart=-15m vstep=2m
.param rplace=1 rideal=1e12
* v1 for the phase 1 of cycle k applies from the middle of the phase 2 before it
.param tb2={tdelay+1.75*tperiod} tb4={tdelay+3.75*tperiod}
.param tbr={tdelay+(ncycles+3.75)*tperiod} tbz={tdelay+(ncycles+5.75)*tperiod}
.param tbm={tdelay+(ncycles+6.75)*tperiod} tbe={tdelay+(ncycles+10.75)*tperiod}
.csparam vh={vdd/2}

Vavdd avdd 0 {vdd}
Vavss avss 0 0

* clock and reset, 50 ohm and 2 ns edges; reset ends in the phase 1 of cycle 2
Vclk clk_source 0 pulse(0 {vdd} {tdelay} 2n 2n {tperiod/2-2n} {tperiod})
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 {tdelay+2.25*tperiod} 0 {tdelay+2.25*tperiod+2n} {vdd})
Rrst rst_source rst_n 50

* references at vcm, so the decision moves the reference gates but adds no charge
Vref vref_source 0 1.5
Rrefp vref_source vrefp 100
Rrefn vref_source vrefn 100
Vvcm vcm_source 0 1.5
Rvcm vcm_source vcm 100
Iibias 0 ibias 10u
Ribias ibias 0 10meg
Cibias ibias 0 1p

* integrator 1 outputs: two cycles to vstart, the slow ramp, then full scale both ways
Vv1 v1d 0 pwl(0 0 {tb2} 0 {tb2+2n} {vstart} {tb4} {vstart} {tb4+2n} {2*vstep}
+ {tbr} {2*vstep} {tbr+2n} 1.6 {tbz} 1.6 {tbz+2n} 0 {tbm} 0 {tbm+2n} -1.6 {tbe} -1.6 {tbe+2n} 0)
Bv1p v1p_source 0 v=1.5+v(v1d)/2
Bv1n v1n_source 0 v=1.5-v(v1d)/2
Rv1p v1p_source v1p 100
Rv1n v1n_source v1n 100

* the same ramp from ideal sources through 1 kohm, as in comp_offset
Vvd vd 0 pwl(0 0 {tdelay+4*tperiod} {vstart} {tdelay+(ncycles+4)*tperiod} {vstart+ncycles*vstep})
Binp inp_ideal 0 v=1.5+v(vd)/2
Binn inn_ideal 0 v=1.5-v(vd)/2

* comparator on integrator 2 (rplace) or on the ideal sources (rideal)
Rplace_p v2p inp {rplace}
Rplace_n v2n inn {rplace}
Rideal_p inp_ideal inp {rideal}
Rideal_n inn_ideal inn {rideal}

xclk clk rst_n p1 p1b p1d p1db p2 p2b p2d p2db rst rstb ck avdd avss clkgen
xbias ibias vbp vbcp vbn vbcn avdd avss bias
xi2 v1p v1n vrefp vrefn vcm v2p v2n sum2p sum2m sum2m sum2p vbp vbcp vbn vbcn
+ p1 p1b p1d p1db p2 p2b dacp dacpb dacn dacnb rst rstb avdd avss integ2
xcmp inp inn p1 p1b rst y yb avdd avss comp
xdac y p2d dacp dacpb dacn dacnb avdd avss dacsel

* wire loads as in the top level, outbuf as the y and ck load
xw_p1 p1 avss cparasitic c=60f
xw_p1b p1b avss cparasitic c=60f
xw_p1d p1d avss cparasitic c=60f
xw_p1db p1db avss cparasitic c=60f
xw_p2 p2 avss cparasitic c=60f
xw_p2b p2b avss cparasitic c=60f
xw_p2d p2d avss cparasitic c=10f
xw_dacp dacp avss cparasitic c=50f
xw_dacpb dacpb avss cparasitic c=50f
xw_dacn dacn avss cparasitic c=50f
xw_dacnb dacnb avss cparasitic c=50f
xw_rst rst avss cparasitic c=40f
xw_rstb rstb avss cparasitic c=40f
xw_v2p v2p avss cparasitic c=10f
xw_v2n v2n avss cparasitic c=10f
xw_y y avss cparasitic c=10f
Vdvdd dvdd 0 {dvdd}
xout y ck bs clkd dvdd avss outbuf
xload_bs bs 0 cparasitic c=20f
xload_clkd clkd 0 cparasitic c=20f

.ic v(v2p)=1.5 v(v2n)=1.5 v(sum2p)=1.5 v(sum2m)=1.5 v(xi2.xota.cmc)=0.9
.ic v(p1)=0 v(p1d)=0 v(p2)={vdd} v(p2d)={vdd} v(y)=0 v(yb)={vdd}

.control
set num_threads=1
let tp = 488.28125e-9
let first = 4

* passes: coarse and fine in place, then fine on the ideal sources with the same mismatch sample
let ramp_cycles = vector(3)
let ramp_cycles[0] = 15
let ramp_cycles[1] = 20
let ramp_cycles[2] = 30
set start = -15m
set step = 2m
let pass = 0

while pass lt 3
  let nr = ramp_cycles[pass]
  let nf = 0
  if pass eq 0
    let nf = 1
  end
  let t_stop = 60n + (nr + first - 0.5 + 9*nf)*tp
  alterparam ncycles = $&nr
  alterparam vstart = $start
  alterparam vstep = $step
  if pass eq 2
    alterparam rplace = 1e12
    alterparam rideal = 1k
  end
  reset
  save inp inn v2p v2n p1 y
  tran 1n $&t_stop 0 1n
  let vdi = v(inp) - v(inn)
  let vdo = v(v2p) - v(v2n)
  let vco = (v(v2p) + v(v2n))/2

  * ramp cycles, then the full-scale ones at +1.6 V (y = 1) and -1.6 V (y = 0)
  let count = nr + 4*nf
  let cycles = vector(count)
  let i = 0
  while i lt nr
    let cycles[i] = first + i
    let i = i + 1
  end
  if nf eq 1
    let cycles[nr] = first + nr + 2
    let cycles[nr + 1] = first + nr + 3
    let cycles[nr + 2] = first + nr + 7
    let cycles[nr + 3] = first + nr + 8
  end

  * input before each decision, the decision, and the output disturbance until phase 1 ends
  let vin_at = vector(count)
  let y_at = vector(count)
  let kick_cm = vector(count)
  let kick_dm = vector(count)
  let rest_cm = vector(count)
  let rest_dm = vector(count)
  let i = 0
  while i lt count
    let edge = cycles[i] + 1
    meas tran t_rise when v(p1)=$&vh rise=$&edge
    meas tran t_fall when v(p1)=$&vh fall=$&edge
    let t_pre = t_rise - 2n
    let t_dec = t_rise + 40n
    let t_end = t_fall - 2n
    meas tran vin_pre find vdi at=$&t_pre
    meas tran y_dec find v(y) at=$&t_dec
    meas tran cm_pre find vco at=$&t_pre
    meas tran dm_pre find vdo at=$&t_pre
    meas tran cm_hi max vco from=$&t_pre to=$&t_end
    meas tran cm_lo min vco from=$&t_pre to=$&t_end
    meas tran dm_hi max vdo from=$&t_pre to=$&t_end
    meas tran dm_lo min vdo from=$&t_pre to=$&t_end
    meas tran cm_end find vco at=$&t_end
    meas tran dm_end find vdo at=$&t_end
    let vin_at[i] = vin_pre
    let y_at[i] = y_dec
    let up = cm_hi - cm_pre
    let down = cm_pre - cm_lo
    let kick_cm[i] = up
    if down gt up
      let kick_cm[i] = down
    end
    let up = dm_hi - dm_pre
    let down = dm_pre - dm_lo
    let kick_dm[i] = up
    if down gt up
      let kick_dm[i] = down
    end
    let rest_cm[i] = abs(cm_end - cm_pre)
    let rest_dm[i] = abs(dm_end - dm_pre)
    let i = i + 1
  end

  * first decision of 1 after a 0 on the ramp, and how often the decision changed
  let trip = -1
  let changes = 0
  let i = 1
  while i lt nr
    let now = y_at[i] gt vh
    let before = y_at[i - 1] gt vh
    if now ne before
      let changes = changes + 1
      if trip lt 0
        let trip = i
      end
    end
    let i = i + 1
  end
  let above = vin_at[trip]
  let below = vin_at[trip - 1]
  let offset_mv = 1e3*(above + below)/2
  let step_mv = 1e3*(above - below)
  let kick_cm_mv = 1e3*vecmax(kick_cm[0,nr - 1])
  let kick_dm_mv = 1e3*vecmax(kick_dm[0,nr - 1])
  let rest_cm_mv = 1e3*vecmax(rest_cm[0,nr - 1])
  let rest_dm_mv = 1e3*vecmax(rest_dm[0,nr - 1])

  if pass eq 0
    let fs_kick_cm_mv = 1e3*vecmax(kick_cm[nr,count - 1])
    let fs_kick_dm_mv = 1e3*vecmax(kick_dm[nr,count - 1])
    let fs_rest_cm_mv = 1e3*vecmax(rest_cm[nr,count - 1])
    let fs_rest_dm_mv = 1e3*vecmax(rest_dm[nr,count - 1])
    let fs_high = vin_at[nr]
    let fs_low = vin_at[count - 1]
    let fs_y_high = y_at[nr]
    let fs_y_low = y_at[count - 1]
    echo "coarse_offset_mv = $&offset_mv"
    echo "kick_cm_mv = $&kick_cm_mv"
    echo "kick_dm_mv = $&kick_dm_mv"
    echo "rest_cm_mv = $&rest_cm_mv"
    echo "rest_dm_mv = $&rest_dm_mv"
    echo "fs_kick_cm_mv = $&fs_kick_cm_mv"
    echo "fs_kick_dm_mv = $&fs_kick_dm_mv"
    echo "fs_rest_cm_mv = $&fs_rest_cm_mv"
    echo "fs_rest_dm_mv = $&fs_rest_dm_mv"
    echo "fs_high_v = $&fs_high"
    echo "fs_low_v = $&fs_low"
    echo "fs_y_high_v = $&fs_y_high"
    echo "fs_y_low_v = $&fs_y_low"

    * fine ramp from 1 mV under the last 0, by the integrator's measured step and start
    let gain = (vin_at[1] - vin_at[0])/2m
    let zero = vin_at[0] - gain*(-15m)
    let fine_start = (below - 1m - zero)/gain
    set start = "$&fine_start"
    set step = 0.2m
  end
  if pass eq 1
    echo "offset_place_mv = $&offset_mv"
    echo "step_place_mv = $&step_mv"
    echo "changes_place = $&changes"
    let ideal_start = 1e-3*offset_mv - 3m
    set start = "$&ideal_start"
  end
  if pass eq 2
    * integrator 2 without the comparator on it: the glitches of its own switches
    echo "offset_ideal_mv = $&offset_mv"
    echo "step_ideal_mv = $&step_mv"
    echo "changes_ideal = $&changes"
    echo "bare_kick_cm_mv = $&kick_cm_mv"
    echo "bare_kick_dm_mv = $&kick_dm_mv"
    echo "bare_rest_cm_mv = $&rest_cm_mv"
    echo "bare_rest_dm_mv = $&rest_dm_mv"
  end
  setplot const
  let pass = pass + 1
end
.endc
.end
