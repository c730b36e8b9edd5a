* open-loop gain, output limits and offset of one amplifier, switches frozen in phase 2
* model_params.py puts the amplifier's cell name in place of AMPLIFIER
.param ibias=10u

Vavdd avdd 0 {vdd}
Vavss avss 0 0
Iibias 0 ibias {ibias}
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

xbias ibias vbp vbcp vbn vbcn avdd avss bias

* gain and limits: inverting stage of gain -1, so the output follows vd until it clips
xota inp inn outp outn vcm vbp vbcp vbn vbcn p1 p1b p2 p2b avdd avss AMPLIFIER
Vd dd 0 dc 0 ac 1
Edp drvp vcm dd 0 0.5
Edn drvn vcm dd 0 -0.5
Rinp drvp inp 1g
Rfp outn inp 1g
Rinn drvn inn 1g
Rfn outp inn 1g
Btie cm_tie 0 v=v(vbn)+0.5*(v(outp)+v(outn))-v(vcm)
Ltie cm_tie xota.cmc 1t

* offset: unity feedback, so the differential output is the input offset within 1/gain
xoff offn offp offp offn vcm vbp vbcp vbn vbcn p1 p1b p2 p2b avdd avss AMPLIFIER
Btieo cm_tieo 0 v=v(vbn)+0.5*(v(offp)+v(offn))-v(vcm)
Ltieo cm_tieo xoff.cmc 1t

.nodeset v(outp)=1.5 v(outn)=1.5 v(inp)=1.5 v(inn)=1.5 v(xota.tail)=2.3
+ v(xota.foldp)=0.35 v(xota.foldn)=0.35 v(xota.srcp)=2.8 v(xota.srcn)=2.8
+ v(xota.cmc)=0.8 v(xota.reftp)=0.8 v(xota.reftn)=0.8 v(xota.refbp)=1.5 v(xota.refbn)=1.5
.nodeset v(offp)=1.5 v(offn)=1.5 v(xoff.tail)=2.3
+ v(xoff.foldp)=0.35 v(xoff.foldn)=0.35 v(xoff.srcp)=2.7 v(xoff.srcn)=2.7
+ v(xoff.cmc)=0.8 v(xoff.reftp)=0.8 v(xoff.reftn)=0.8 v(xoff.refbp)=1.5 v(xoff.refbn)=1.5

.control
op
let offset_mv = 1000*(v(offp)-v(offn))
print offset_mv

foreach vod -1.6 0 1.6
  alter vd dc = $vod
  ac lin 1 1 1
  let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
  echo "gain_at_vod $vod $&gain"
end

* limits: ask for twice the swing, from mid swing outwards
dc vd 0 3.2 0.02
let vod = v(outp)-v(outn)
let vid = v(inp)-v(inn)
wrdata up_vod.txt vod
wrdata up_vid.txt vid
dc vd 0 -3.2 -0.02
let vod = v(outp)-v(outn)
let vid = v(inp)-v(inn)
wrdata down_vod.txt vod
wrdata down_vid.txt vid
.endc
.end
