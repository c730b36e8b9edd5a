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

Integrator 1 (ota1, its switched-capacitor common-mode feedback, the sc1 switches and the common-centroid
unit capacitors) is drawn by one Magic script and is clean in DRC and LVS. Every bench that holds it
simulates its extracted netlist, and the other blocks are simulated as schematics. The ibias pin takes
10 µA ± 30%, and the amplifier rows hold over that range. The real-number model and the sinc3 decimator
are not built yet (see [Open items](#open-items)).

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

Every figure below is the worst over the corners (tt, ss_hot, ss_cold, ff_cold) from a simulation of the
schematic netlists with the kit's models. No block is drawn yet, so nothing is extracted. "CI 6847ed0"
is the whole `signoff run` of commit 6847ed0 on a clean clone. Two benches failed at ss_cold in that run
for reasons since mended (see doc/notes/modulator.rst), and their ss_cold figures come from the runs
named in the last column.

| row | figure | limit | value | corner | source | run |
|---|---|---|---|---|---|---|
| ota1_gain | OTA1 DC gain over ±1.6 V differential output | ≥ 60 dB | 65.9 dB | ss_hot | schematic | CI 6847ed0 |
| ota1_pm | OTA1 phase margin, phase 2 | ≥ 60° | 92.1° | ff_cold | schematic | CI 6847ed0, ss_cold 97.9° from `signoff sim ota1_loop` on klu |
| cmfb1_pm | OTA1 CMFB margin, phase 2 | ≥ 45° | 91.5° | ff_cold | schematic | as above, ss_cold 94.3° |
| ota1_pm_p1, ota1_pm_rst | OTA1 phase margin, phase 1 and reset | ≥ 60° | 81.8°, 79.6° | ff_cold | schematic | as above, ss_cold 86.0°, 84.2° |
| cmfb1_pm_p1, cmfb1_pm_rst | OTA1 CMFB margin, phase 1 and reset | ≥ 45° | 95.1°, 94.9° | ff_cold | schematic | as above, ss_cold 97.5°, 97.1° |
| ota1_out_cm, ota1_loop_cm | OTA1 output common mode against vcm | ≤ 50 mV | 11.5 mV | ss_hot | schematic | CI 6847ed0 |
| ota2_pm, cmfb2_pm | OTA2 margins, phase 2 | ≥ 60°, ≥ 45° | 87.4°, 89.2° | ff_cold | schematic | CI 6847ed0 |
| ota2_pm_p1, ota2_pm_rst | OTA2 phase margin, phase 1 and reset | ≥ 60° | 74.7°, 73.3° | ff_cold | schematic | CI 6847ed0 |
| cmfb2_pm_p1, cmfb2_pm_rst | OTA2 CMFB margin, phase 1 and reset | ≥ 45° | 86.1°, 86.9° | ss_cold | schematic | CI 6847ed0 |
| ota2_loop_cm | OTA2 output common mode against vcm | ≤ 50 mV | 21.6 mV | ss_hot | schematic | CI 6847ed0 |
| ota1_offset | OTA1 input offset, 3σ of 30 samples | ≤ 5 mV | 3.24 mV | tt | schematic, mismatch | CI 6847ed0 |
| integ1_settle | integrator 1, 1 V step to 0.05% | ≤ 200 ns | 123 ns | ss_hot | schematic | CI 6847ed0 |
| integ1_settle_large | integrator 1, largest step (0.85 V a side) | ≤ 215 ns | 139 ns | ss_hot | schematic | CI 6847ed0 |
| sc1_ron_vgnd, sc1_ron_ref | sc1 virtual-ground and reference gates, 1.0 to 2.0 V | ≤ 500 Ω | 431 Ω | ss_hot, 1.5 V | schematic | CI 6847ed0 |
| sc1_ron_in, sc1_ron_vcm | sc1 input and vcm gates, 1.0 to 2.0 V | ≤ 1 kΩ | 863 Ω | ss_hot, 1.5 V | schematic | CI 6847ed0 |
| comp_offset | comparator offset, σ of 30 samples | ≤ 8 mV | 2.81 mV | tt | schematic, mismatch | CI 6847ed0 |
| clkgen_gap | least non-overlap gap | ≥ 5 ns | 5.47 ns | ff_cold | schematic | CI 6847ed0 |
| clkgen_p1d_lag, clkgen_p2d_lag | delayed phase after its phase | ≥ 3 ns | 3.64, 3.48 ns | ff_cold | schematic | CI 6847ed0 |
| clkgen_current | clock generator with dacsel and the gates it drives | ≤ 25 µA | 18.3 µA | ff_cold | schematic | CI 6847ed0 |
| dc_track_tt | sinc2 mean of 256 bits against −0.6, 0.05 and 0.7 V, tt | ≤ 1% FS | 0.019% FS | tt, −0.6 V | schematic | CI 6847ed0 |
| dc_track | the same at every corner | ≤ 1% FS | 0.032% FS | ff_cold, −0.6 V | schematic | CI 6847ed0 |
| startup | cycles until both output common modes stay within 50 mV | ≤ 32 | 10 | tt, ss_hot, ff_cold | schematic | CI 6847ed0, ss_cold 9 from its saved waveforms with the mended run check |
| startup_loop | decisions that change in the last 32 start-up cycles | ≥ 8 | 20 | ff_cold, ss_cold | schematic | as above |
| power | analog supply power, 3.3 V, 27 C | ≤ 1.8 mW | 1.13 mW | tt | schematic | CI 6847ed0 |
| model_sndr, model_agree | model SNDR and agreement | ≥ 78 dB, ≤ 0.5% FS | not built | | | |
| decim_bench, decim_reset, decim_route, decim_setup, decim_hold | decimator | | not built | | | |

The planted fault (ota1's NMOS cascode gates on vbn instead of vbcn) fails ota1_gain in the same run.

## Tools

The project needs ngspice (45), xschem, Magic, the IHP SG13G2 PDK under `$PDK_ROOT` and the sign-off
command `signoff`, which judges every figure against the specification's rows, and runs DRC, LVS and
extraction on the drawn cell. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the list of open items. GNU make,
Python 3 and patch come from Debian. The layout plot needs the klayout module of `$PYTHON_EXE`.

## Commands

On a fresh machine each of these commands does all of its own set-up:

| command | what it does |
|---|---|
| `bash scripts/setup.sh && make run` | the main job: the whole modulator at typical for one DC input (`VIN=0.05` by default, in volts), printing its bitstream, the sinc2-weighted bit mean and the error in % FS |
| `bash scripts/setup.sh && make test` | the tests: the unit tests of the measurement and netlist code, then `signoff run` on each configuration in `signoff/`, side by side |

`.ci/run` runs the second command from a clean tree. These targets are run by hand, outside CI:

| target | what it does |
|---|---|
| `make layout` | writes the layout of integ1 into build/layout and the netlists that LVS reads into build/lvs |
| `make extracted` | extracts integ1 and ota1 with `signoff extract` and merges parallel fingers into the simulated netlists |
| `make time-run CORNER=tt` | 16 timed cycles of the whole modulator, for the estimate of CI time |
| `make crossings JOBS=2` | each block's shortest bench at the three corners that cross the specification's ranges (doc/crossings.rst) |
| `make comp-in-place JOBS=2` | the comparator's offset and kickback with integrator 2 as its source |
| `make png` | the layout plot doc/integ1_layout.png from the built layout |

## CI time

The 288-cycle transients of the whole modulator set the time of CI. Timed runs of 16 cycles
(`make time-run CORNER=tt` and `CORNER=ss_cold`, ngspice on one thread with nothing else running) took
5.9 s and 8.1 s a clock cycle, which projects 29 and 40 minutes for one 288-cycle run. In CI, with eight
runs side by side on eight cores, the runs took 5.7 to 7.0 s a cycle. The twelve runs of dc_track and
dc_track_tt, the four start-up runs and the block benches took 61 minutes of wall time in the CI run of
commit 6847ed0, about twice the 30 minutes that CI aims at. The bench `minutes` of modulator_dc is 80,
twice the projected ss_cold run.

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
| `spice/` | the hand-written levels integ1, integ2 and dsm2, with estimated wire loads where nothing is drawn |
| `layout/` | the Magic script of integ1 |
| `benches/` | ngspice decks of the block benches, the fixture of the whole-modulator runs and their shared includes |
| `scripts/` | the command benches of the whole modulator, their measurement code, the finger merge of the extracted netlists and the layout plot |
| `tests/` | unit tests, their inputs (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `signoff/` | the configurations, the locked rows and the list of open items |
| `offline/` | configurations of the runs outside CI (crossings, timing, comparator in place), which include signoff/modulator.toml |
| `doc/` | the design review, the crossings, the design notes of each block with the failures met on the way, and the layout plot |

## Open items

`signoff/pending` lists every row that is not met yet and every part that is not built, with its reason.
CI prints it in every run.
