comparator and output buffer, delay from the rising clock edge to bs
.param tperiod=488.28125n tdelay=20n vsmall=5m
.param tstop={tdelay+5.5*tperiod}
.csparam tstop={tstop}
.csparam vh={vdd/2}
.csparam dh={dvdd/2}

Vavdd avdd 0 {vdd}
Vavss avss 0 0
Vdvdd dvdd 0 {dvdd}

* clock, 50 ohm and 2 ns edges, to p1 of the comparator and ck of the buffer
Vclk clk_source 0 pulse(0 {vdd} {tdelay} 2n 2n {tperiod/2-2n} {tperiod})
Rp1 clk_source p1 50
Rck clk_source ck 50
Vp1b p1b_source 0 pulse({vdd} 0 {tdelay} 2n 2n {tperiod/2-2n} {tperiod})
Rp1b p1b_source p1b 50

* reset over the first two decisions
Vrst rst_source 0 pwl(0 {vdd} {tdelay+1.6*tperiod} {vdd} {tdelay+1.6*tperiod+2n} 0)
Rrst rst_source rst 50

* small differential input, changed in phase 2: bs rises at edges 2 and 4 and falls at 3 and 5
Vdiff vd 0 pwl(0 {-vsmall}
+ {tdelay+1.6*tperiod} {-vsmall} {tdelay+1.6*tperiod+2n} {vsmall}
+ {tdelay+2.6*tperiod} {vsmall} {tdelay+2.6*tperiod+2n} {-vsmall}
+ {tdelay+3.6*tperiod} {-vsmall} {tdelay+3.6*tperiod+2n} {vsmall}
+ {tdelay+4.6*tperiod} {vsmall} {tdelay+4.6*tperiod+2n} {-vsmall})

* integrator 2 outputs, about 1 kohm each, at vcm 1.5 V
Binp inp_source 0 v={1.5}+v(vd)/2
Binn inn_source 0 v={1.5}-v(vd)/2
Rinp inp_source inp 1k
Rinn inn_source inn 1k

xdut inp inn p1 p1b rst y yb avdd avss comp
xout y ck bs clkd dvdd avss outbuf

* dacsel input gates and the wiring of y and ck
xwy y avss cparasitic c=10f
xwck ck avss cparasitic c=10f
xly1p ly1 y avdd avdd sg13_hv_pmos w=1.5u l=0.45u
xly1n ly1 y avss avss sg13_hv_nmos w=0.5u l=0.45u
xly2p ly2 y avdd avdd sg13_hv_pmos w=1u l=0.45u
xly2n ly2 y avss avss sg13_hv_nmos w=1u l=0.45u

* decimator inputs and their wiring
xwbs bs avss cparasitic c=20f
xwclkd clkd avss cparasitic c=20f

.ic v(p1)=0 v(p1b)={vdd} v(rst)={vdd} v(y)=0 v(yb)={vdd}

.control
set num_threads=1
save p1 y bs clkd
tran 0.1n $&tstop 0 1n
let tp = 488.28125e-9
let t0 = 20e-9

* each decision edge against the bs crossing that it causes
let rise_worst = 0
let fall_worst = 0
let k = 2
while k <= 5
  let t_from = t0 + k*tp - 5e-9
  meas tran clk_at when v(p1)=$&vh rise=1 td=$&t_from
  if k = 2 | k = 4
    meas tran bs_at when v(bs)=$&dh rise=1 td=$&t_from
    if bs_at - clk_at > rise_worst
      let rise_worst = bs_at - clk_at
    end
  else
    meas tran bs_at when v(bs)=$&dh fall=1 td=$&t_from
    if bs_at - clk_at > fall_worst
      let fall_worst = bs_at - clk_at
    end
  end
  let k = k + 1
end
let bs_rise_ns = 1e9*rise_worst
let bs_fall_ns = 1e9*fall_worst
let bs_delay_ns = bs_rise_ns
if bs_fall_ns > bs_rise_ns
  let bs_delay_ns = bs_fall_ns
end

* clkd follows clk through two inverters
let t_from = t0 + 2*tp - 5e-9
meas tran clk_at when v(p1)=$&vh rise=1 td=$&t_from
meas tran clkd_at when v(clkd)=$&dh rise=1 td=$&t_from
let clkd_delay_ns = 1e9*(clkd_at - clk_at)

echo "bs_delay_ns = $&bs_delay_ns"
echo "bs_rise_ns = $&bs_rise_ns"
echo "bs_fall_ns = $&bs_fall_ns"
echo "clkd_delay_ns = $&clkd_delay_ns"
.endc
.end
