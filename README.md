# arlmonitoradc

arlmonitoradc is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator,
delivered as hard IP on IHP SG13G2 for the diagnostics channel of an optical-transceiver chip. It digitises
laser bias, photodiode power, supply and temperature. The modulator runs at fs = 2.048 MHz with an
oversampling ratio of 128, so the signal band is 8 kHz. Full scale is ±1.0 V differential, set by a 1.0 V
differential reference, and 1% of full scale (FS) is 10 mV. The analog supply is 3.0 to 3.6 V over -40 to
105 C. Every analog block is built from sg13_hv transistors and cap_cmim capacitors.

Two delaying integrators in the Boser–Wooley arrangement weight input and feedback by the same
Cs/Ci = 1/2, so the output is Y = X z^-2 + E (1 - z^-1)^2. The path is fully differential. The sampling
capacitors use bottom-plate sampling on delayed phases, and each amplifier has switched-capacitor
common-mode feedback. Cs of integrator 1 is 3 pF a side, sized for kT/C at 105 C.

This release holds the whole modulator on first-cut transistors, simulated at schematic level. The
real-number model, the sinc3 decimator and the layout of integrator 1 are not built yet (see
[Open items](#open-items)).

## Block diagram

```
vinp,vinn ──►┌──────────────┐ v1p,v1n ┌──────────────┐ v2p,v2n ┌────────────┐ y ┌────────┐
             │ integ1       ├────────►│ integ2       ├────────►│ comp       ├──►│ outbuf ├──► bs, clkd (dvdd)
vrefp,vrefn ►│ sc1 + ota1   │         │ sc2 + ota2   │         │ StrongARM  │   └────────┘
vcm ────────►│ Cs 3p Ci 6p  │         │ Cs .5p Ci 1p │         │ + SR latch │
             └──────▲───────┘         └──────▲───────┘         └─────┬──────┘
                    │ dacp, dacn and complements                     │ y
                    └────────────────────────┴──────── dacsel ◄──────┘
clk ──► clkgen ──► p1 p1d p2 p2d and complements, to every block
ibias ─► bias ───► vbp vbcp vbn vbcn, to ota1 and ota2
rst_n ─► clkgen ─► rst, rstb to the integrator reset switches and the comparator
```

## Results

RESULTS_TABLE

## Tools

The project needs ngspice (45), xschem, the IHP SG13G2 PDK under `$PDK_ROOT` and the sign-off command
`signoff`, which judges every figure against the specification's rows. The last line of `signoff run` is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
list of open items. GNU make, Python 3 and patch come from Debian.

## Commands

On a fresh machine each of these commands does all of its own set-up:

| command | what it does |
|---|---|
| `bash scripts/setup.sh && make run` | the main job: the whole modulator on transistors at typical for one DC input (`VIN=0.05` by default, in volts), printing its bitstream, the sinc2-weighted bit mean and the error in % FS |
| `bash scripts/setup.sh && make test` | the tests: the measurement unit tests, then `signoff run` on each configuration in `signoff/` |

`.ci/run` runs the second command from a clean tree.

## CI time

CI_TIME

## Top level

| port | direction | level | function |
|---|---|---|---|
| avdd, avss | supply | 3.0 to 3.6 V, 0 V | analog supply of every block but outbuf |
| dvdd | supply | 1.08 to 1.32 V | supply of outbuf, the decimator's domain |
| vinp, vinn | input | vcm ± 0.5 V | differential input, ±1.0 V full scale |
| vrefp, vrefn | input | vcm ± 0.5 V | 1.0 V differential reference |
| vcm | input | 1.5 V | common mode of input, reference, top plates and amplifier outputs |
| ibias | input | 10 µA into the pin | reference current of the bias tree |
| clk | input | avdd CMOS, 2.048 MHz | phase 1 while high, phase 2 while low |
| rst_n | input | avdd CMOS | low shorts both integrating capacitors and holds y at 0 |
| bs | output | dvdd CMOS | bitstream, 1 for a positive decision, valid from shortly after clk rises to the next rising edge |
| clkd | output | dvdd CMOS | copy of clk for the decimator, which registers bs on its falling edge |

## Sources

| path | contents |
|---|---|
| `xschem/` | the leaf cells: clkgen, bias, ota1, ota2, sc1, sc2, comp, dacsel, outbuf |
| `spice/` | the hand-written levels integ1, integ2 and dsm2, with estimated wire loads |
| `benches/` | ngspice decks of the block benches and the fixture of the whole-modulator runs |
| `scripts/` | the command benches of the whole modulator and their measurement code |
| `tests/` | unit tests of the measurement code, their inputs (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `signoff/` | the configuration, the locked rows and the list of open items |
| `doc/` | the design review and the design notes of each block, with the failures met on the way |

## Open items

`signoff/pending` lists every row that is not met yet and every part that is not built, with its reason.
CI prints it in every run.
