* known two-pole differential loop, broken as in the loop benches
.param gm1=1m r1=1.5meg c1=106.1p r2=1k c2=106.1p
.param cs=3p cf=6p cin=9p
.include ../../benches/loop_gain.inc

Vvcm vcm 0 1.5

* two poles: transconductance into an rc node, then a buffered rc
Gap 0 ap inp inn {gm1}
Rap ap 0 {r1}
Cap ap 0 {c1}
Gan 0 an inn inp {gm1}
Ran an 0 {r1}
Can an 0 {c1}
Ebp bp 0 ap 0 1
Rbp bp cp {r2}
Ccp cp 0 {c2}
Ebn bn 0 an 0 1
Rbn bn cn {r2}
Ccn cn 0 {c2}
Eoutp outp vcm cp 0 1
Eoutn outn vcm cn 0 1

* input capacitance on the amplifier side of the break
Cinp inp 0 {cin}
Cinn inn 0 {cin}

* capacitive feedback, beta = cf/(cf+cs+cin)
Cfp sump outp {cf}
Cfn summ outn {cf}
Csp sump vcm {cs}
Csn summ vcm {cs}
Lsump sump outp 1t
Lsumm summ outn 1t

Vbreakp inp summ dc 0 ac 0
Vbreakn inn sump dc 0 ac 0
Ibreakp 0 inp dc 0 ac 0
Ibreakn 0 inn dc 0 ac 0

.control
alter @vbreakp[acmag] = 0.5
alter @vbreakn[acmag] = -0.5
alter @ibreakp[acmag] = 0
alter @ibreakn[acmag] = 0
ac dec 50 1 10g
set voltage_test = $curplot
let vdm = v(inp)-v(inn)
let idm = i(vbreakp)-i(vbreakn)
alter @vbreakp[acmag] = 0
alter @vbreakn[acmag] = 0
alter @ibreakp[acmag] = 0.5
alter @ibreakn[acmag] = -0.5
ac dec 50 1 10g
let vdm = v(inp)-v(inn)
let idm = i(vbreakp)-i(vbreakn)
let loop = dm_loop({$voltage_test}.vdm, {$voltage_test}.idm, vdm, idm)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fc_dm when loop_db=0 fall=1
meas ac phase_dm find loop_deg at=fc_dm
let dm_pm = margin_deg(phase_dm)
echo "dm_pm_deg = $&dm_pm"
echo "fc_dm_hz = $&fc_dm"
.endc
.end
