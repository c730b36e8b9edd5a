* sc1 switch on resistance at one switch voltage

.param vsw=1.5

* the test signal is a few mV on a node at 1 to 2 V, so the configuration's reltol of 1e-4 would
* stop newton with up to 1% error in the resistance
.options reltol=1e-7 vntol=1e-9

Vavdd avdd 0 {vdd}
Vavss avss 0 0

* every switch terminal at vsw
Vsw sw 0 {vsw}
Rvinp sw vinp 200
Rvinn sw vinn 200
Rvrefp sw vrefp 100
Rvrefn sw vrefn 100
Rvcm sw vcm 100
Vsump sump sw 0
Vsumm summ sw 0
Voutp outp sw 0
Voutn outn sw 0

* clock levels
Ron on avdd 50
Roff off avss 50

* one instance a gate group, closed with the gates of its own phase as in operation, so both
* plates of Cs have a dc path. With the top plate held only by open gates, the operating point
* failed at the cold corners and fell back to a transient one.
*                              p1  p1b p1d p1db p2  p2b dacp dacpb dacn dacnb rst rstb
xin   vinp vinn vrefp vrefn vcm sump summ outp outn on  off on  off  off on  off  on    off  on    off on   avdd avss sc1
xdacp vinp vinn vrefp vrefn vcm sump summ outp outn off on  off on   on  off on   off   off  on    off on   avdd avss sc1
xdacn vinp vinn vrefp vrefn vcm sump summ outp outn off on  off on   on  off off  on    on   off   off on   avdd avss sc1
xvcm  vinp vinn vrefp vrefn vcm sump summ outp outn on  off on  off  off on  off  on    off  on    off on   avdd avss sc1
xvgnd vinp vinn vrefp vrefn vcm sump summ outp outn off on  off on   on  off on   off   off  on    off on   avdd avss sc1

* test current into the far side of each closed gate, one ampere a volt of vctl
Vctl ctl 0 0
Gin_p    0 xin.bottom_p   ctl 0 1
Gin_n    0 xin.bottom_n   ctl 0 1
Gdacp_p  0 xdacp.bottom_p ctl 0 1
Gdacp_n  0 xdacp.bottom_n ctl 0 1
Gdacn_p  0 xdacn.bottom_p ctl 0 1
Gdacn_n  0 xdacn.bottom_n ctl 0 1
Gvcm_p   0 xvcm.top_p     ctl 0 1
Gvcm_n   0 xvcm.top_n     ctl 0 1
Gvgnd_p  0 xvgnd.top_p    ctl 0 1
Gvgnd_n  0 xvgnd.top_n    ctl 0 1

.control
set num_threads=1
dc Vctl -10u 10u 20u

* resistance from the two test currents
let span = v(ctl)[1] - v(ctl)[0]
let in_p = (v(xin.bottom_p)[1] - v(vinp)[1] - v(xin.bottom_p)[0] + v(vinp)[0])/span
let in_n = (v(xin.bottom_n)[1] - v(vinn)[1] - v(xin.bottom_n)[0] + v(vinn)[0])/span
let refp_p = (v(xdacp.bottom_p)[1] - v(vrefp)[1] - v(xdacp.bottom_p)[0] + v(vrefp)[0])/span
let refn_n = (v(xdacp.bottom_n)[1] - v(vrefn)[1] - v(xdacp.bottom_n)[0] + v(vrefn)[0])/span
let refn_p = (v(xdacn.bottom_p)[1] - v(vrefn)[1] - v(xdacn.bottom_p)[0] + v(vrefn)[0])/span
let refp_n = (v(xdacn.bottom_n)[1] - v(vrefp)[1] - v(xdacn.bottom_n)[0] + v(vrefp)[0])/span
let vcm_p = (v(xvcm.top_p)[1] - v(vcm)[1] - v(xvcm.top_p)[0] + v(vcm)[0])/span
let vcm_n = (v(xvcm.top_n)[1] - v(vcm)[1] - v(xvcm.top_n)[0] + v(vcm)[0])/span
let vgnd_p = (v(xvgnd.top_p)[1] - v(sump)[1] - v(xvgnd.top_p)[0] + v(sump)[0])/span
let vgnd_n = (v(xvgnd.top_n)[1] - v(summ)[1] - v(xvgnd.top_n)[0] + v(summ)[0])/span

* worst side and worst gate
let ron_vgnd_ohm = vgnd_p
if vgnd_n > ron_vgnd_ohm
  let ron_vgnd_ohm = vgnd_n
end
let ron_ref_ohm = refp_p
if refn_n > ron_ref_ohm
  let ron_ref_ohm = refn_n
end
if refn_p > ron_ref_ohm
  let ron_ref_ohm = refn_p
end
if refp_n > ron_ref_ohm
  let ron_ref_ohm = refp_n
end
let ron_in_ohm = in_p
if in_n > ron_in_ohm
  let ron_in_ohm = in_n
end
let ron_vcm_ohm = vcm_p
if vcm_n > ron_vcm_ohm
  let ron_vcm_ohm = vcm_n
end

print ron_vgnd_ohm
print ron_ref_ohm
print ron_in_ohm
print ron_vcm_ohm
.endc

.end
