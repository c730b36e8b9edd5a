Decimator notes
===============

Failures met while building the decimator, its testbench and its flow, with their cause and fix.

Hold repair ran out of buffers
------------------------------

The first flow run stopped after clock tree synthesis with RSZ-0060 (max buffer count reached). Every
register-to-register path missed hold by about 0.4 ns, because ``set_clock_uncertainty 0.5`` without
``-setup`` applies to hold as well, and HOLD_SLACK_MARGIN adds 0.1 ns on top. The SDC now gives
0.5 ns for setup and 0.05 ns for hold, and the flow inserts one hold buffer.

Icarus failed on a string in a continuous assignment
----------------------------------------------------

``assign bs = source == "ones" ? ...`` with ``source`` a string ran, printed its results and then
stopped with ``internal error: vvp_fun_concat: recv_string not implemented``. The stimulus choice is now a
2-bit code that the initial block sets from the plusarg.

Unknown outputs were never counted
----------------------------------

The first count of X and Z bits started at a clock edge seen while rst_n was low. The testbench releases
rst_n before the first clock edge, so the count never started and always gave 0. It now starts when
rst_n falls. A copy of the RTL with the reset of data removed gives 5698 unknown bits in the reset case,
and the mismatch count alone does not see it, since data is compared only at strobes.

Slow reference in Icarus
------------------------

Shifting a 385-entry bit history at every falling edge made a 16384-cycle case take 9.5 s in Icarus.
A circular buffer brings it to 1 s.

Slack for each corner
---------------------

The OpenROAD on this machine has scenes in OpenSTA. ``report_worst_slack`` takes no ``-corner`` and
``sta::find_corner`` does not exist, but ``sta::worst_slack -corner NAME -max`` (or ``-min``) works.
flow/decim/corner_slack.tcl uses it after the final report, and the bench checks the worst of the
two corners against the flow's own finish__timing__setup__ws and finish__timing__hold__ws.

Flow time
---------

The flow runs on one core (NUM_CORES=1), so its CPU time is its run time beside other benches. One run
took 4.5 minutes, most of it in detailed routing, which needs four iterations to clear its first 327
violations.
