comparator input offset with a slow differential ramp, one mismatch sample a run
.param tperiod=488.28125n tdelay=20n
.param ncycles=30 vstart=-30m vstep=2m
.param tramp={tdelay+6*tperiod}
.param tstop={tramp+(ncycles+2)*tperiod}
.csparam tstop={tstop}
.csparam vh={vdd/2}

Vavdd avdd 0 {vdd}
Vavss avss 0 0

* phase 1 clock and its complement, 50 ohm and 2 ns edges
Vp1 p1_source 0 pulse(0 {vdd} {tdelay} 2n 2n {tperiod/2-12n} {tperiod})
Rp1 p1_source p1 50
Vp1b p1b_source 0 pulse({vdd} 0 {tdelay} 2n 2n {tperiod/2-12n} {tperiod})
Rp1b p1b_source p1b 50

* reset over the first two decisions
Vrst rst_source 0 pwl(0 {vdd} {tdelay+1.6*tperiod} {vdd} {tdelay+1.6*tperiod+2n} 0)
Rrst rst_source rst 50

* differential input, held in reset, full scale both ways, then the ramp
Vdiff vd 0 pwl(0 0.1
+ {tdelay+1.6*tperiod} 0.1 {tdelay+1.6*tperiod+2n} 1.6
+ {tdelay+2.6*tperiod} 1.6 {tdelay+2.6*tperiod+2n} -1.6
+ {tdelay+3.6*tperiod} -1.6 {tdelay+3.6*tperiod+2n} 1.6
+ {tdelay+4.6*tperiod} 1.6 {tdelay+4.6*tperiod+2n} -1.6
+ {tdelay+5.6*tperiod} -1.6 {tdelay+5.6*tperiod+2n} {vstart}
+ {tramp} {vstart} {tramp+(ncycles+2)*tperiod} {vstart+(ncycles+2)*vstep})

* integrator 2 outputs, about 1 kohm each, at vcm 1.5 V
Binp inp_source 0 v={1.5}+v(vd)/2
Binn inn_source 0 v={1.5}-v(vd)/2
Rinp inp_source inp 1k
Rinn inn_source inn 1k

xdut inp inn p1 p1b rst y yb avdd avss comp

* dacsel and outbuf inputs, with wiring
xwy y avss cparasitic c=10f
xwyb yb avss cparasitic c=10f
xly1p ly1 y avdd avdd sg13_hv_pmos w=1.5u l=0.45u
xly1n ly1 y avss avss sg13_hv_nmos w=0.5u l=0.45u
xly2p ly2 y avdd avdd sg13_hv_pmos w=1u l=0.45u
xly2n ly2 y avss avss sg13_hv_nmos w=1u l=0.45u
xlyb1p lyb1 yb avdd avdd sg13_hv_pmos w=1.5u l=0.45u
xlyb1n lyb1 yb avss avss sg13_hv_nmos w=0.5u l=0.45u
xlyb2p lyb2 yb avdd avdd sg13_hv_pmos w=1u l=0.45u
xlyb2n lyb2 yb avss avss sg13_hv_nmos w=1u l=0.45u

.ic v(p1)=0 v(p1b)={vdd} v(rst)={vdd} v(y)=0 v(yb)={vdd}

.control
set num_threads=1
save vd p1 y yb vavdd#branch
let tp = 488.28125e-9
let t0 = 21e-9
let tr = t0 + 6*tp

* coarse pass, 2 mV a cycle
tran 1n $&tstop 0 10n

* held at 0 through reset
let t_rst = t0 + 1.6*tp
meas tran y_rst_max max v(y) from=0 to=$&t_rst

* full-scale decisions after reset
let t2 = t0 + 2*tp
let t3 = t0 + 3*tp
meas tran rise_at when v(y)=$&vh rise=1 td=$&t2
meas tran fall_at when v(y)=$&vh fall=1 td=$&t3
let decide_rise_ns = 1e9*(rise_at - t2)
let decide_fall_ns = 1e9*(fall_at - t3)

* supply current over the coarse ramp
let t_end = tr + 30*tp
meas tran iavg avg i(vavdd) from=$&tr to=$&t_end
let iavg_ua = -1e6*iavg

* first sample that gives 1
meas tran coarse_at when v(y)=$&vh rise=1 td=$&tr
let t_edge = t0 + floor((coarse_at - t0)/tp)*tp
meas tran coarse_v find v(vd) at=$&t_edge

echo "decide_rise_ns = $&decide_rise_ns"
echo "decide_fall_ns = $&decide_fall_ns"
echo "y_rst_max_v = $&y_rst_max"
echo "iavg_ua = $&iavg_ua"

* fine pass, 0.2 mV a cycle over the last coarse step
let fine_start = coarse_v - 4e-3
alterparam vstart = $&fine_start
alterparam vstep = 0.2e-3
reset
tran 1n $&tstop 0 10n
meas tran trip_at when v(y)=$&vh rise=1 td=$&tr
let t_edge = t0 + floor((trip_at - t0)/tp)*tp
meas tran trip_v find v(vd) at=$&t_edge
let offset_mv = 1e3*(trip_v - 0.1e-3)
let decide_trip_ns = 1e9*(trip_at - t_edge)

echo "offset_mv = $&offset_mv"
echo "decide_trip_ns = $&decide_trip_ns"
.endc
.end
