* ota2 loop gain in integrator 2 with the switches frozen
.param ibias=10u
.csparam cs_vdd={vdd}

Vavdd avdd 0 {vdd}
Vavss avss 0 0
Iibias 0 ibias {ibias}
Ribias ibias 0 10meg
Cibias ibias 0 1p

* references and common mode through their source resistance, input from ota1 at vcm
Vvcm vcm_source 0 1.5
Rvcm vcm_source vcm 100
Vinp inp_source 0 1.5
Rinp inp_source vinp 100
Vinn inn_source 0 1.5
Rinn inn_source vinn 100
Vrefp refp_source 0 2.0
Rrefp refp_source vrefp 100
Vrefn refn_source 0 1.0
Rrefn refn_source vrefn 100

* switch controls as dc levels, set per phase below
Vp1 p1_source 0 0
Rp1 p1_source p1 50
Vp1b p1b_source 0 0
Rp1b p1b_source p1b 50
Vp1d p1d_source 0 0
Rp1d p1d_source p1d 50
Vp1db p1db_source 0 0
Rp1db p1db_source p1db 50
Vp2 p2_source 0 0
Rp2 p2_source p2 50
Vp2b p2b_source 0 0
Rp2b p2b_source p2b 50
Vdacp dacp_source 0 0
Rdacp dacp_source dacp 50
Vdacpb dacpb_source 0 0
Rdacpb dacpb_source dacpb 50
Vdacn dacn_source 0 0
Rdacn dacn_source dacn 50
Vdacnb dacnb_source 0 0
Rdacnb dacnb_source dacnb 50
Vrst rst_source 0 0
Rrst rst_source rst 50
Vrstb rstb_source 0 0
Rrstb rstb_source rstb 50

xbias ibias vbp vbcp vbn vbcn avdd avss bias
xi2 vinp vinn vrefp vrefn vcm outp outn sump summ inp inn vbp vbcp vbn vbcn
+ p1 p1b p1d p1db p2 p2b dacp dacpb dacn dacnb rst rstb avdd avss integ2

* differential loop broken between the summing nodes and the amplifier input pins of integ2,
* with a voltage and a current test source on each side for the double-injection method
Vbreakp inp summ dc 0 ac 0
Vbreakn inn sump dc 0 ac 0
Ibreakp 0 inp dc 0 ac 0
Ibreakn 0 inn dc 0 ac 0

* comparator input and v2 wiring, estimated
xload_v2p outp avss cparasitic c=30f
xload_v2n outn avss cparasitic c=30f

* dc ties in place of the clocked paths, open above 1 Hz; inductors because a 1 Tohm
* resistor leaves ngspice without an operating point
Lsump sump holdp 1t
Lsumm summ holdn 1t
Btie cm_tie 0 v=v(vbn)+0.5*(v(outp)+v(outn))-v(vcm)
Ltie cm_tie xi2.xota.cmc 1t

* the hold sources set the charge on Ci at dc, so the outputs sit at vcm plus and minus
* the hold while the summing nodes stay at vcm
Vholdp outp holdp dc 0
Vholdn outn holdn dc 0

* common-mode loop broken at the cmfb device gates: their gm is cancelled in ac and
* replaced by a test current of the same gain. The low-pass that feeds the cancellation
* is an inductor into 1 ohm, so cmc_dc equals cmc exactly at dc; with 1 Mohm and 1 F the
* operating point of the cancelled loop landed on a false solution (ff_cold, 13 uA).
Ecmc_buffer cmc_buffer 0 xi2.xota.cmc 0 1
Lcmc_dc cmc_buffer cmc_dc 1meg
Rcmc_dc cmc_dc 0 1
Gcancelp avss xi2.xota.foldp xi2.xota.cmc cmc_dc 0
Gcanceln avss xi2.xota.foldn xi2.xota.cmc cmc_dc 0
Vtest vtest 0 dc 0 ac 0
Gtestp xi2.xota.foldp avss vtest 0 0
Gtestn xi2.xota.foldn avss vtest 0 0

* the extracted cell has no single cmfb device to read gm from, so gm comes from a 1 Hz run with
* cmc driven by a test current and each fold node held at ac ground by 1 F
Idrive 0 xi2.xota.cmc dc 0 ac 0
Cshortp xi2.xota.foldp 0 1e-21
Cshortn xi2.xota.foldn 0 1e-21

.include loop_gain.inc

.nodeset v(outp)=1.5 v(outn)=1.5 v(inp)=1.5 v(inn)=1.5 v(sump)=1.5 v(summ)=1.5
+ v(xi2.xota.tail)=2.3 v(xi2.xota.foldp)=0.35 v(xi2.xota.foldn)=0.35 v(xi2.xota.srcp)=2.7
+ v(xi2.xota.srcn)=2.7 v(xi2.xota.cmc)=0.8 v(xi2.xota.reftp)=0.8 v(xi2.xota.reftn)=0.8
+ v(xi2.xota.refbp)=1.5 v(xi2.xota.refbn)=1.5

.control
let hi = cs_vdd
set worst_cm = 0
set worst_hold = 0

* outputs at vcm first, then held at 0.8 V a side either way in phase 2 and phase 1
foreach hold 0 0.8 -0.8
  set suffix = ""
  if $hold ne 0
    set suffix = "_swing"
  end
  alter vholdp dc = $hold
  alter vholdn dc = -$hold

  foreach phase 2 1 0

    * reset shorts Ci, so its outputs are never held off vcm
    if $hold ne 0
      if $phase eq 0
        continue
      end
    end

    * switch levels of the phase
    let on_p1 = 0
    let on_p2 = 0
    let on_rst = 0
    if $phase eq 2
      let on_p2 = 1
      set dm_name = dm_pm{$suffix}_deg
      set cm_name = cm_pm{$suffix}_deg
    end
    if $phase eq 1
      let on_p1 = 1
      set dm_name = dm_pm_p1{$suffix}_deg
      set cm_name = cm_pm_p1{$suffix}_deg
    end
    if $phase eq 0
      let on_p1 = 1
      let on_rst = 1
      set dm_name = dm_pm_rst{$suffix}_deg
      set cm_name = cm_pm_rst{$suffix}_deg
    end
    let level = hi*on_p1
    alter vp1 dc = $&level
    alter vp1d dc = $&level
    let level = hi*(1-on_p1)
    alter vp1b dc = $&level
    alter vp1db dc = $&level
    let level = hi*on_p2
    alter vp2 dc = $&level
    alter vdacn dc = $&level
    let level = hi*(1-on_p2)
    alter vp2b dc = $&level
    alter vdacnb dc = $&level
    alter vdacpb dc = $&hi
    let level = hi*on_rst
    alter vrst dc = $&level
    let level = hi*(1-on_rst)
    alter vrstb dc = $&level

    * operating point
    alter gcancelp gain = 0
    alter gcanceln gain = 0
    alter gtestp gain = 0
    alter gtestn gain = 0
    op
    let cm_err = 1000*abs(0.5*(v(outp)+v(outn))-v(vcm))
    let hold_err = 1000*abs(v(outp)-v(outn)-2*$hold)
    if $hold eq 0
      if cm_err > $worst_cm
        set worst_cm = $&cm_err
      end
    end
    if hold_err > $worst_hold
      set worst_hold = $&hold_err
    end
    set cm_err = $&cm_err
    set hold_err = $&hold_err

    * cmfb device gm: the fold node takes j 2 pi C v(fold) = -gm v(cmc)
    alter @idrive[acmag] = 1e-12
    alter cshortp = 1
    alter cshortn = 1
    ac lin 1 1 1
    let gm_p = 2*pi*imag(v(xi2.xota.foldp)/v(xi2.xota.cmc))
    let gm_n = 2*pi*imag(v(xi2.xota.foldn)/v(xi2.xota.cmc))
    set gm_p = $&gm_p
    set gm_n = $&gm_n
    alter @idrive[acmag] = 0
    alter cshortp = 1e-21
    alter cshortn = 1e-21
    echo "hold $hold V, phase $phase: out cm error $cm_err mV, hold error $hold_err mV, cmfb gm $gm_p $gm_n"

    * differential loop, voltage test then current test
    alter @vbreakp[acmag] = 0.5
    alter @vbreakn[acmag] = -0.5
    alter @ibreakp[acmag] = 0
    alter @ibreakn[acmag] = 0
    alter @vtest[acmag] = 0
    ac dec 20 1 10g
    set voltage_test = $curplot
    let vdm = v(inp)-v(inn)
    let idm = i(vbreakp)-i(vbreakn)
    alter @vbreakp[acmag] = 0
    alter @vbreakn[acmag] = 0
    alter @ibreakp[acmag] = 0.5
    alter @ibreakn[acmag] = -0.5
    ac dec 20 1 10g
    let vdm = v(inp)-v(inn)
    let idm = i(vbreakp)-i(vbreakn)
    let loop = dm_loop({$voltage_test}.vdm, {$voltage_test}.idm, vdm, idm)
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    meas ac fc_dm when loop_db=0 fall=1
    meas ac phase_dm find loop_deg at=fc_dm
    let dm_pm = margin_deg(phase_dm)
    let dc_db = loop_db[0]
    echo "$dm_name = $&dm_pm"
    echo "hold $hold V, phase $phase: dm crossover $&fc_dm Hz, loop gain at 1 Hz $&dc_db dB"

    * common-mode loop
    alter @ibreakp[acmag] = 0
    alter @ibreakn[acmag] = 0
    alter @vtest[acmag] = 1
    alter gcancelp gain = $gm_p
    alter gcanceln gain = $gm_n
    alter gtestp gain = $gm_p
    alter gtestn gain = $gm_n
    ac dec 20 1 10g
    let loop = cm_loop(v(xi2.xota.cmc), v(vtest))
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    meas ac fc_cm when loop_db=0 fall=1
    meas ac phase_cm find loop_deg at=fc_cm
    let cm_pm = margin_deg(phase_cm)
    echo "$cm_name = $&cm_pm"
    let dc_db = loop_db[0]
    echo "hold $hold V, phase $phase: cm crossover $&fc_cm Hz, loop gain at 1 Hz $&dc_db dB"
  end
end
echo "out_cm_err_mv = $worst_cm"
echo "hold_err_mv = $worst_hold"
.endc
.end
