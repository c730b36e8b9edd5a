* loop-gain arithmetic of the loop benches, also run by tests/test_loop_gain.py
.control

* double injection: vv, iv from the voltage test, vi, ii from the current test
define dm_loop(vv, iv, vi, ii) -1/(1-1/(2*(iv*vi-vv*ii)+vv+ii))

* cmfb loop with the gm of its devices cancelled and a test current in their place
define cm_loop(vcmc, vtest) -vcmc/vtest

define margin_deg(phase) 180+phase
.endc
