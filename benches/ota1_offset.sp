* ota1 input offset, one mismatch sample a run
Vavdd avdd 0 {vdd}
Vavss avss 0 0
Iibias 0 ibias 10u
Ribias ibias 0 10meg
Cibias ibias 0 1p
Vvcm vcm_source 0 1.5
Rvcm vcm_source vcm 100

* clocks frozen in phase 2
Vp1 p1_source 0 0
Rp1 p1_source p1 50
Vp1b p1b_source 0 {vdd}
Rp1b p1b_source p1b 50
Vp2 p2_source 0 {vdd}
Rp2 p2_source p2 50
Vp2b p2b_source 0 0
Rp2b p2b_source p2b 50

* unity feedback, so the differential output equals the input offset within 1/gain
xbias ibias vbp vbcp vbn vbcn avdd avss bias
xota outn outp outp outn vcm vbp vbcp vbn vbcn p1 p1b p2 p2b avdd avss ota1

* dc equivalent of the refresh branch, as in ota1_ac
Btie cm_tie 0 v=v(vbn)+0.5*(v(outp)+v(outn))-v(vcm)
Ltie cm_tie xota.cmc 1t

.nodeset v(outp)=1.5 v(outn)=1.5 v(xota.tail)=2.3
+ v(xota.foldp)=0.35 v(xota.foldn)=0.35 v(xota.srcp)=2.7 v(xota.srcn)=2.7
+ v(xota.cmc)=0.8 v(xota.reftp)=0.8 v(xota.reftn)=0.8 v(xota.refbp)=1.5 v(xota.refbn)=1.5

.control
op
let offset_mv = 1000*(v(outp)-v(outn))
let out_cm_v = 0.5*(v(outp)+v(outn))
print offset_mv out_cm_v
.endc
.end
