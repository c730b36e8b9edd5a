* ota1 open-loop gain over the output swing
.param ibias=10u

Vavdd avdd 0 {vdd}
Vavss avss 0 0
Iibias 0 ibias {ibias}
Ribias ibias 0 10meg
Cibias ibias 0 1p
Vvcm vcm_source 0 1.5
Rvcm vcm_source vcm 100

* clocks frozen in phase 2, refresh caps on the outputs
Vp1 p1_source 0 0
Rp1 p1_source p1 50
Vp1b p1b_source 0 {vdd}
Rp1b p1b_source p1b 50
Vp2 p2_source 0 {vdd}
Rp2 p2_source p2 50
Vp2b p2b_source 0 0
Rp2b p2b_source p2b 50

xbias ibias vbp vbcp vbn vbcn avdd avss bias
xota inp inn outp outn vcm vbp vbcp vbn vbcn p1 p1b p2 p2b avdd avss ota1

* inverting stage of gain -1 around the amplifier, so the output follows vd
Vd dd 0 dc 0 ac 1
Edp drvp vcm dd 0 0.5
Edn drvn vcm dd 0 -0.5
Rinp drvp inp 1g
Rfp outn inp 1g
Rinn drvn inn 1g
Rfn outp inn 1g

* the refresh branch settles cmc to vbn plus the output common-mode error,
* so the tie follows that value instead of a fixed one
Btie cm_tie 0 v=v(vbn)+0.5*(v(outp)+v(outn))-v(vcm)
Ltie cm_tie xota.cmc 1t

.nodeset v(outp)=1.5 v(outn)=1.5 v(inp)=1.5 v(inn)=1.5 v(xota.tail)=2.3
+ v(xota.foldp)=0.35 v(xota.foldn)=0.35 v(xota.srcp)=2.8 v(xota.srcn)=2.8
+ v(xota.cmc)=0.8 v(xota.reftp)=0.8 v(xota.reftn)=0.8 v(xota.refbp)=1.5 v(xota.refbn)=1.5

.control
op
let out_cm_err_mv = 1000*abs(0.5*(v(outp)+v(outn))-v(vcm))
print out_cm_err_mv

set least = 1000
foreach vod -1.6 -1.4 -1.2 -1.0 -0.8 -0.6 -0.4 -0.2 0 0.2 0.4 0.6 0.8 1.0 1.2 1.4 1.6
  alter vd dc = $vod
  ac lin 1 1 1
  let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
  echo "vod $vod V gain $&gain dB"
  if gain < $least
    set least = $&gain
  end
end
echo "gain_min_db = $least"
.endc
.end
