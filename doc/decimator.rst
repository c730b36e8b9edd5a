Decimator
---------

sinc3_decimator (rtl/sinc3_decimator.sv) turns the modulator's bitstream into 16 kS/s words. It is a
third-order Hogenauer filter with a decimation ratio of 128: three integrators run at the bit rate and
three combs with a differential delay of one run at fs/128. It is built from sg13g2_stdcell cells and
runs on dvdd from clkd, the copy of the modulator clock that outbuf drives.

Operation
~~~~~~~~~

bs changes 15.6 to 34.8 ns after clkd rises over the four corners (datasheet, "Timing of bs and
clkd") and holds for the rest of the cycle, so it is taken on the falling edge of clkd into a
register of its own. Every other register is clocked on the rising edge.
bs is taken as 0 and 1, never as ±1, so the word is unsigned and all-ones fits.

The integrators and combs are 22 bits wide and wrap modulo 2^22. The integrators overflow in normal
operation. This is harmless because the combs subtract in the same modulo arithmetic and the true
result, at most 2^21, always fits in 22 bits.

A 7-bit counter sets the decimation phase. When it reaches 127, the combs take the third integrator,
data is loaded with the new word and valid is asserted for the next clkd cycle. data holds its value
until the next strobe.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clkd
     - input
     - 1
     - 2.048 MHz clock on dvdd, from outbuf
   * - rst_n
     - input
     - 1
     - active-low reset on dvdd, asserted asynchronously, released through a two-stage synchroniser on clkd
   * - bs
     - input
     - 1
     - bitstream, 1 for a positive decision, taken on the falling edge of clkd
   * - data
     - output
     - 22
     - unsigned output word, changes on the rising edge of clkd that asserts valid
   * - valid
     - output
     - 1
     - high for one clkd cycle in every 128 (16 kHz), while data holds a new word

Output format
~~~~~~~~~~~~~

A word is the sum of the last 382 bits, weighted by the sinc3 impulse response, which is three
128-tap boxcars convolved. The weights sum to 2^21. With a differential reference ref_v, the
differential input that a word stands for is ref_v (data - 2^20) / 2^20.

.. list-table:: Output word
   :header-rows: 1

   * - Input
     - Density of ones in bs
     - data
   * - negative full scale (bs all zeros)
     - 0
     - 0
   * - zero
     - 1/2
     - 2^20 = 1048576
   * - positive full scale (bs all ones)
     - 1
     - 2^21 = 2097152

Latency
~~~~~~~

Cycles are counted in rising edges of clkd, from the edge at which the modulator makes a decision
(edge 0) or from the release of rst_n (the first edge after it is edge 1). A decision is on bs within
40 ns of its edge, is taken at the next falling edge, and passes through the three integrator
registers before the combs see it.

.. list-table:: Latency in clkd cycles
   :header-rows: 1

   * - From
     - To
     - Cycles
   * - a decision
     - the first word that holds it
     - 4 to 131
   * - a step in the input bitstream
     - the first word that holds only bits after the step
     - 385 to 512
   * - a decision
     - the centre of the filter's impulse response (group delay)
     - 194.5
   * - rst_n rising
     - the first bit taken from bs (the falling edge after edge 2)
     - 2.5
   * - rst_n rising
     - the first valid strobe
     - 130
   * - rst_n rising
     - the first word that holds no reset state
     - 514

A word that is output within three words of a reset release or of a step holds part of the zeros of
the reset state or part of the old input. The first three words after reset are therefore
partial sums, and the fourth is the first complete one.

Reset
~~~~~

rst_n clears the synchroniser at once and, through it, every register, so data and valid are 0 from
the moment rst_n falls. After rst_n rises, the synchroniser holds the filter in reset for two more
rising edges of clkd. The modulator's own reset holds bs at 0 until its first decision, so no unknown
level reaches the filter in either order of the two resets.

Verification
~~~~~~~~~~~~

decim_tb (scripts/decim_tb.py, tb/decim_tb.sv) runs the decimator behind the real-number model of the
modulator with its ideal parameters. The testbench keeps every bit that the decimator takes and, at
each strobe, compares data with the direct convolution of the last 382 bits with the sinc3 impulse
response, with the latency above. It also counts as a mismatch a strobe that is not 128 cycles after
the last one, a gap of more than 131 cycles without one, a change of data without a strobe, and
a first strobe after a release of rst_n that does not come exactly on the 130th rising edge of clkd. The
reference restarts from zeros when rst_n falls and follows the synchroniser's two edges when it rises.

.. list-table:: Testbench cases
   :header-rows: 1

   * - Case
     - Stimulus
     - Cycles
     - Reset in the run
   * - dc
     - model, 0.37 V DC
     - 16384
     - at cycle 9000
   * - dc_negative
     - model, -0.61 V DC
     - 8192
     - none
   * - tone
     - model, 0.5 V peak at 1 kHz
     - 16384
     - at cycle 7001
   * - ones
     - bs held at 1, last word must be 2^21
     - 8192
     - none
   * - zeros
     - bs held at 0, last word must be 0
     - 8192
     - none
   * - reset
     - model, 0.2 V DC, released 300 cycles after the decimator
     - 4096
     - at cycle 2500

Each case runs in Icarus (iverilog -g2012) and in Verilator 5 (--binary --timing). The bench prints
failures, the sum of mismatches and missing words over both simulators. The Icarus runs also count
every X or Z bit on data and valid at each clkd edge from the first assertion of rst_n to the end,
printed as unknown_outputs. Verilator's -Wall lint of the RTL is printed as lint_warnings.

decim_flow (scripts/decim_flow.py, flow/decim/) runs the PDK's stock OpenROAD flow on the decimator with
the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners and a 5% derate. It prints the
router's violations and the worst setup and hold slack over both corners.

.. list-table:: Constraints (flow/decim/constraint.sdc)
   :header-rows: 1

   * - Item
     - Value
   * - clkd
     - 488.28125 ns (2.048 MHz), uncertainty 0.5 ns for setup and 0.05 ns for hold
   * - bs
     - input delay 0 ns (min) to 50 ns (max) after clkd rises
   * - rst_n
     - 20 ns at most to the synchroniser, no hold check
   * - data, valid
     - output delay 0 ns (min) to 100 ns (max), taken on the next rising edge of clkd
   * - derate
     - 0.95 early, 1.05 late

Results
~~~~~~~

The figures are in the datasheet's figures table (rows decim_bench, decim_reset, decim_route,
decim_setup, decim_hold and decim_lint). The worst setup slack is that of the 20 ns bound on rst_n.
In a run of decim_flow by ``signoff sim``, the worst register-to-register path, from the falling-edge register of bs to integrator 1, has half a period and about 240 ns of slack at the slow
corner. The hold slack lies just above the 0.1 ns margin that the flow repairs to, with one hold buffer
inserted after the clock tree. The routed block held 1393 cells (20851 um2 of cell area, 37% of the
core) on a die of 75702 um2. decim_tb takes about 30 s and decim_flow about 5 CPU minutes.
