* known two-pole differential loop with a broken element line
.include ../../benches/loop_gain.inc
Vvcm vcm 0 1.5
Gap 0 ap inp inn
Rap ap 0 1.5meg
Eoutp outp vcm ap 0 1
Eoutn outn vcm 0 ap 1
Vbreakp inp outn dc 0 ac 0.5
Vbreakn inn outp dc 0 ac -0.5
.control
ac dec 50 1 10g
let loop = dm_loop(v(inp), i(vbreakp), v(inn), i(vbreakn))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fc_dm when loop_db=0 fall=1
meas ac phase_dm find loop_deg at=fc_dm
let dm_pm = margin_deg(phase_dm)
echo "dm_pm_deg = $&dm_pm"
.endc
.end
