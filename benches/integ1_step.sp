* integrator 1 settling after a 1 V differential input step and after the largest step

.include solver.inc

.param ibias=10u
.param tperiod=488.28125n tclk=100n thold=4u
* step a: references at vcm, input 0 to 1 V, sampled in cycle 3, phase 2 of cycle 3 held
.param tstep={tclk+2.75*tperiod} ta={tclk+3.5*tperiod}
* step b: real references, y = 0, 0.7 V in, first phase 2 after reset held
.param tb={ta+thold} tbrst={tb+0.25*tperiod} tbrel={tb+2.25*tperiod} tbhold={tb+2.5*tperiod}
.param tend={tbhold+thold}
.csparam cs_ta={ta}
.csparam cs_tbhold={tbhold}
.csparam cs_tend={tend}
.csparam cs_half={vdd/2}
.csparam cs_final_a={tb-5n}
.csparam cs_final_b={tend-5n}

* supplies
Vavdd avdd 0 {vdd}
Vavss avss 0 0

* clock with two long phase-2 periods
Vclk clk_source 0 pwl(0 0 {tclk} 0 {tclk+2n} {vdd}
+ {tclk+0.5*tperiod} {vdd} {tclk+0.5*tperiod+2n} 0 {tclk+tperiod} 0 {tclk+tperiod+2n} {vdd}
+ {tclk+1.5*tperiod} {vdd} {tclk+1.5*tperiod+2n} 0 {tclk+2*tperiod} 0 {tclk+2*tperiod+2n} {vdd}
+ {tclk+2.5*tperiod} {vdd} {tclk+2.5*tperiod+2n} 0 {tclk+3*tperiod} 0 {tclk+3*tperiod+2n} {vdd}
+ {ta} {vdd} {ta+2n} 0 {tb} 0 {tb+2n} {vdd}
+ {tb+0.5*tperiod} {vdd} {tb+0.5*tperiod+2n} 0 {tb+tperiod} 0 {tb+tperiod+2n} {vdd}
+ {tb+1.5*tperiod} {vdd} {tb+1.5*tperiod+2n} 0 {tb+2*tperiod} 0 {tb+2*tperiod+2n} {vdd}
+ {tbhold} {vdd} {tbhold+2n} 0)
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 {tclk+2.25*tperiod} 0 {tclk+2.25*tperiod+2n} {vdd} {tbrst} {vdd} {tbrst+2n} 0
+ {tbrel} 0 {tbrel+2n} {vdd})
Rrst rst_source rst_n 50

* input, references and common mode through their source resistance
Vinp inp_source 0 pwl(0 1.5 {tstep} 1.5 {tstep+2n} 2.0 {tbrst} 2.0 {tbrst+2n} 1.85)
Rinp inp_source vinp 200
Vinn inn_source 0 pwl(0 1.5 {tstep} 1.5 {tstep+2n} 1.0 {tbrst} 1.0 {tbrst+2n} 1.15)
Rinn inn_source vinn 200
Vrefp refp_source 0 pwl(0 1.5 {tbrst} 1.5 {tbrst+2n} 2.0)
Rrefp refp_source vrefp 100
Vrefn refn_source 0 pwl(0 1.5 {tbrst} 1.5 {tbrst+2n} 1.0)
Rrefn refn_source vrefn 100
Vvcm vcm_source 0 1.5
Rvcm vcm_source vcm 100
Iibias 0 ibias {ibias}
Ribias ibias 0 10meg
Cibias ibias 0 1p

* decision held at 0, so dacn selects the references
Vy y_source 0 0
Ry y_source y 50

* integrators, clock generator and dacsel under the instance names of the whole-modulator fixture, so
* the running start is the same include
.subckt step_circuit avdd avss vinp vinn vrefp vrefn vcm ibias clk rst_n y
xclk clk rst_n p1 p1b p1d p1db p2 p2b p2d p2db rst rstb ck avdd avss clkgen
xbias ibias vbp vbcp vbn vbcn avdd avss bias
xi1 vinp vinn vrefp vrefn vcm v1p v1n sum1p sum1m sum1m sum1p vbp vbcp vbn vbcn
+ p1 p1b p1d p1db p2 p2b dacp dacpb dacn dacnb rst rstb avdd avss integ1
xi2 v1p v1n vrefp vrefn vcm v2p v2n sum2p sum2m sum2m sum2p vbp vbcp vbn vbcn
+ p1 p1b p1d p1db p2 p2b dacp dacpb dacn dacnb rst rstb avdd avss integ2
xdac y p2d dacp dacpb dacn dacnb avdd avss dacsel

* wire loads as in the top level
xw_p1 p1 avss cparasitic c=60f
xw_p1b p1b avss cparasitic c=60f
xw_p1d p1d avss cparasitic c=60f
xw_p1db p1db avss cparasitic c=60f
xw_p2 p2 avss cparasitic c=60f
xw_p2b p2b avss cparasitic c=60f
xw_dacp dacp avss cparasitic c=50f
xw_dacpb dacpb avss cparasitic c=50f
xw_dacn dacn avss cparasitic c=50f
xw_dacnb dacnb avss cparasitic c=50f
xw_v1p v1p avss cparasitic c=20f
xw_v1n v1n avss cparasitic c=20f
xload_ck ck avss cparasitic c=10f
.ends step_circuit

xdut avdd avss vinp vinn vrefp vrefn vcm ibias clk rst_n y step_circuit

* integrators running, clock in phase 2
.include dsm2_running.sp
.ic v(xdut.p1)=0 v(xdut.p1d)=0 v(xdut.p2)={vdd} v(xdut.p2d)={vdd}

.control
shell grep "^\* " cells.spice
save v(xdut.v1p) v(xdut.v1n) v(xdut.p2)
tran 1n $&cs_tend 0 1n
let vd = v(xdut.v1p) - v(xdut.v1n)

meas tran start_a when v(xdut.p2)=$&cs_half rise=1 from=$&cs_ta
meas tran v0_a find vd at=$&start_a
meas tran vf_a find vd at=$&cs_final_a
let tol_a = 5e-4*abs(vf_a - v0_a)
let err_a = abs(vd - vf_a)
meas tran last_a when err_a=$&tol_a fall=last from=$&start_a to=$&cs_final_a
let settle_ns = (last_a - start_a)*1e9
let step_a_v = vf_a - v0_a

meas tran start_b when v(xdut.p2)=$&cs_half rise=1 from=$&cs_tbhold
meas tran v0_b find vd at=$&start_b
meas tran vf_b find vd at=$&cs_final_b
let tol_b = 5e-4*abs(vf_b - v0_b)
let err_b = abs(vd - vf_b)
meas tran last_b when err_b=$&tol_b fall=last from=$&start_b to=$&cs_final_b
let settle_large_ns = (last_b - start_b)*1e9
let step_b_v = vf_b - v0_b

print settle_ns settle_large_ns step_a_v step_b_v
.endc
.end
