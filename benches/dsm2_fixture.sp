.include ../spice/dsm2.spice

.include solver.inc

* the whole-modulator runs alone take a charge tolerance of 5e-14 in the step control (ngspice's
* default is 1e-14): about 1.4 times fewer Newton iterations, and the same decoded means within one
* step of the decoder (doc/notes/modulator.rst, Speed of the whole-modulator runs). 1e-13 stopped with
* "Timestep too small" at ff_cold.
.options chgtol=5e-14

* the log names every cell that was read, and which of them were extracted
.control
shell grep "^\* " cells.spice
.endc

* supplies, flat unless s0 < 1 (power-up from s0 times their level)
Vavdd avdd 0 pwl(0 {s0*vdd} {tramp} {vdd})
Vavss avss 0 0
Vdvdd dvdd 0 pwl(0 {s0*dvdd} {tramp} {dvdd})

* input, reference and common mode through their source resistance
Vinp inp_source 0 pwl(0 {s0*(1.5+vin/2)} {tramp} {1.5+vin/2})
Rinp inp_source vinp 200
Vinn inn_source 0 pwl(0 {s0*(1.5-vin/2)} {tramp} {1.5-vin/2})
Rinn inn_source vinn 200
Vrefp refp_source 0 pwl(0 {s0*2.0} {tramp} 2.0)
Rrefp refp_source vrefp 100
Vrefn refn_source 0 pwl(0 {s0*1.0} {tramp} 1.0)
Rrefn refn_source vrefn 100
Vvcm vcm_source 0 pwl(0 {s0*1.5} {tramp} 1.5)
Rvcm vcm_source vcm 100

* bias current into the pin
Iibias 0 ibias pwl(0 {s0*10u} {tramp} 10u)
Ribias ibias 0 10meg
Cibias ibias 0 1p

* clock and reset, 50 ohm and 2 ns edges
Vclk clk_source 0 pulse(0 {vdd} {tclk} 2n 2n {tperiod/2-2n} {tperiod})
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 {trst} 0 {trst+2n} {vdd})
Rrst rst_source rst_n 50

xdut avdd avss dvdd vinp vinn vrefp vrefn vcm ibias clk rst_n bs clkd dsm2

* decimator inputs
xload_bs bs 0 cparasitic c=20f
xload_clkd clkd 0 cparasitic c=20f
