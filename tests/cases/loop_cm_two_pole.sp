* known two-pole common-mode loop, broken at the control devices as in the loop benches
.param gm=1m rfold=100k cfold=1.592p r2=1k c2=1.592p cc=0.4p cg=0.2p
.csparam cs_gm={gm}
.include ../../benches/loop_gain.inc

* control devices on cmc pull current from the fold nodes
Gdevp foldp 0 cmc 0 {gm}
Gdevn foldn 0 cmc 0 {gm}
Rfoldp foldp 0 {rfold}
Cfoldp foldp 0 {cfold}
Rfoldn foldn 0 {rfold}
Cfoldn foldn 0 {cfold}

* second pole, buffered
Ebp bp 0 foldp 0 1
Rbp bp cp {r2}
Ccp cp 0 {c2}
Ebn bn 0 foldn 0 1
Rbn bn cn {r2}
Ccn cn 0 {c2}
Eoutp outp 0 cp 0 1
Eoutn outn 0 cn 0 1

* output common mode sensed on cmc through cc, dc tie as in the benches
Ccp_cmc outp cmc {cc}
Ccn_cmc outn cmc {cc}
Cg cmc 0 {cg}
Ltie cmc 0 1t

* the break of the benches
Ecmc_buffer cmc_buffer 0 cmc 0 1
Lcmc_dc cmc_buffer cmc_dc 1meg
Rcmc_dc cmc_dc 0 1
Gcancelp 0 foldp cmc cmc_dc 0
Gcanceln 0 foldn cmc cmc_dc 0
Vtest vtest 0 dc 0 ac 0
Gtestp foldp 0 vtest 0 0
Gtestn foldn 0 vtest 0 0

.control
set gm_p = $&cs_gm
set gm_n = $&cs_gm
alter @vtest[acmag] = 1
alter gcancelp gain = $gm_p
alter gcanceln gain = $gm_n
alter gtestp gain = $gm_p
alter gtestn gain = $gm_n
ac dec 50 1 10g
let loop = cm_loop(v(cmc), v(vtest))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fc_cm when loop_db=0 fall=1
meas ac phase_cm find loop_deg at=fc_cm
let cm_pm = margin_deg(phase_cm)
echo "cm_pm_deg = $&cm_pm"
echo "fc_cm_hz = $&fc_cm"
.endc
.end
