* small-signal step of integrator 1 with the switches frozen in phase 2, for the margin seen in time
.param ibias=10u
.param tstep=200n tend=500n

Vavdd avdd 0 {vdd}
Vavss avss 0 0
Iibias 0 ibias {ibias}
Ribias ibias 0 10meg
Cibias ibias 0 1p

* input, references and common mode through their source resistance; the references step by
* 10 mV differential, which moves the outputs by about 5 mV
Vvcm vcm_source 0 1.5
Rvcm vcm_source vcm 100
Vinp inp_source 0 1.5
Rinp inp_source vinp 200
Vinn inn_source 0 1.5
Rinn inn_source vinn 200
Vrefp refp_source 0 pwl(0 2.0 {tstep} 2.0 {tstep+1n} 2.005)
Rrefp refp_source vrefp 100
Vrefn refn_source 0 pwl(0 1.0 {tstep} 1.0 {tstep+1n} 0.995)
Rrefn refn_source vrefn 100

* phase 2 with dacn selected, frozen
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp1d p1d 0 0
Vp1db p1db 0 {vdd}
Vp2 p2 0 {vdd}
Vp2b p2b 0 0
Vdacp dacp 0 0
Vdacpb dacpb 0 {vdd}
Vdacn dacn 0 {vdd}
Vdacnb dacnb 0 0
Vrst rst 0 0
Vrstb rstb 0 {vdd}

xbias ibias vbp vbcp vbn vbcn avdd avss bias
xi1 vinp vinn vrefp vrefn vcm outp outn sump summ summ sump vbp vbcp vbn vbcn
+ p1 p1b p1d p1db p2 p2b dacp dacpb dacn dacnb rst rstb avdd avss integ1

* integrator 2 samples v1 in phase 1, its other side held at vcm
xsc2 outp outn vrefp vrefn vcm vcm vcm vcm vcm p1 p1b p1d p1db p2 p2b
+ dacp dacpb dacn dacnb rst rstb avdd avss sc2
xw_v1p outp avss cparasitic c=20f
xw_v1n outn avss cparasitic c=20f

* dc paths for the summing nodes and the cmfb node, open within the run
Lsump sump outp 1t
Lsumm summ outn 1t
Btie cm_tie 0 v=v(vbn)+0.5*(v(outp)+v(outn))-v(vcm)
Ltie cm_tie xi1.xota.cmc 1t

.nodeset v(outp)=1.5 v(outn)=1.5 v(sump)=1.5 v(summ)=1.5
+ v(xi1.xota.tail)=2.3 v(xi1.xota.foldp)=0.35 v(xi1.xota.foldn)=0.35 v(xi1.xota.srcp)=2.7
+ v(xi1.xota.srcn)=2.7 v(xi1.xota.cmc)=0.8

.options klu

.control
save v(outp) v(outn)
tran 0.02n 500n 0 0.02n
let vd = v(outp)-v(outn)
meas tran v_before find vd at=195n
meas tran v_final find vd at=495n
let step_mv = 1000*(v_final - v_before)
let sign = step_mv/abs(step_mv)
let toward = sign*(vd - v_final)*1000
meas tran peak_mv max toward from=201n to=495n
let overshoot_pct = 100*peak_mv/abs(step_mv)
let level_10 = v_before + 0.1*(v_final - v_before)
let level_90 = v_before + 0.9*(v_final - v_before)
meas tran t10 when vd=level_10 cross=1 from=200n
meas tran t90 when vd=level_90 cross=1 from=200n
let rise_ns = (t90 - t10)*1e9
print step_mv overshoot_pct rise_ns
.endc
.end
