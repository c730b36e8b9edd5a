* step responses of both integrators: a 1 V input step through integrator 1 in a held phase 2,
* then its output step through integrator 2 in the next phase 2, also held

.include ../solver.inc

.param ibias=10u
.param tperiod=488.28125n tclk=100n thold=1u
* the input steps in phase 2 of cycle 2 and is sampled in cycle 3
.param tstep={tclk+2.75*tperiod} ta={tclk+3.5*tperiod}
.param tb={ta+thold+0.5*tperiod} tend={tb+thold}
.csparam cs_tend={tend}

* supplies
Vavdd avdd 0 {vdd}
Vavss avss 0 0

* clock: three plain cycles, phase 2 of cycle 3 held, a plain phase 1, then phase 2 held again
Vclk clk_source 0 pwl(0 0 {tclk} 0 {tclk+2n} {vdd}
+ {tclk+0.5*tperiod} {vdd} {tclk+0.5*tperiod+2n} 0 {tclk+tperiod} 0 {tclk+tperiod+2n} {vdd}
+ {tclk+1.5*tperiod} {vdd} {tclk+1.5*tperiod+2n} 0 {tclk+2*tperiod} 0 {tclk+2*tperiod+2n} {vdd}
+ {tclk+2.5*tperiod} {vdd} {tclk+2.5*tperiod+2n} 0 {tclk+3*tperiod} 0 {tclk+3*tperiod+2n} {vdd}
+ {ta} {vdd} {ta+2n} 0 {ta+thold} 0 {ta+thold+2n} {vdd} {tb} {vdd} {tb+2n} 0)
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 {tclk+2.25*tperiod} 0 {tclk+2.25*tperiod+2n} {vdd})
Rrst rst_source rst_n 50

* input, references at vcm and common mode through their source resistance
Vinp inp_source 0 pwl(0 1.5 {tstep} 1.5 {tstep+2n} 2.0)
Rinp inp_source vinp 200
Vinn inn_source 0 pwl(0 1.5 {tstep} 1.5 {tstep+2n} 1.0)
Rinn inn_source vinn 200
Vrefp refp_source 0 1.5
Rrefp refp_source vrefp 100
Vrefn refn_source 0 1.5
Rrefn refn_source vrefn 100
Vvcm vcm_source 0 1.5
Rvcm vcm_source vcm 100
Iibias 0 ibias {ibias}
Ribias ibias 0 10meg
Cibias ibias 0 1p

* decision held at 0
Vy y_source 0 0
Ry y_source y 50

* the circuit of integ1_step, under the instance names of the whole-modulator fixture
.subckt step_circuit avdd avss vinp vinn vrefp vrefn vcm ibias clk rst_n y
xclk clk rst_n p1 p1b p1d p1db p2 p2b p2d p2db rst rstb ck avdd avss clkgen
xbias ibias vbp vbcp vbn vbcn avdd avss bias
xi1 vinp vinn vrefp vrefn vcm v1p v1n sum1p sum1m sum1m sum1p vbp vbcp vbn vbcn
+ p1 p1b p1d p1db p2 p2b dacp dacpb dacn dacnb rst rstb avdd avss integ1
xi2 v1p v1n vrefp vrefn vcm v2p v2n sum2p sum2m sum2m sum2p vbp vbcp vbn vbcn
+ p1 p1b p1d p1db p2 p2b dacp dacpb dacn dacnb rst rstb avdd avss integ2
xdac y p2d dacp dacpb dacn dacnb avdd avss dacsel

* wire loads as in the top level, and the comparator's input estimated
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
xload_v2p v2p avss cparasitic c=30f
xload_v2n v2n avss cparasitic c=30f
xload_ck ck avss cparasitic c=10f
.ends step_circuit

xdut avdd avss vinp vinn vrefp vrefn vcm ibias clk rst_n y step_circuit

* integrators running, clock in phase 2
.include ../dsm2_running.sp
.ic v(xdut.p1)=0 v(xdut.p1d)=0 v(xdut.p2)={vdd} v(xdut.p2d)={vdd}

.control
save v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.p2) v(xdut.p2d) v(vinp) v(vinn)
tran 1n $&cs_tend 0 1n
let v1 = v(xdut.v1p)-v(xdut.v1n)
let v2 = v(xdut.v2p)-v(xdut.v2n)
let vin = v(vinp)-v(vinn)
let p2 = v(xdut.p2)
let p2d = v(xdut.p2d)
wrdata v1.txt v1
wrdata v2.txt v2
wrdata vin.txt vin
wrdata p2.txt p2
wrdata p2d.txt p2d
.endc
.end
