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

Every figure below is the worst over the corners (tt, ss_hot, ss_cold, ff_cold) of the whole `.ci/run`
of commit 8ed61a4 on a clean clone ("CI 8ed61a4"). Where a row takes ibias, the swing or the switch
voltage through `at`, the worst over those values is given. Benches that hold integ1 or ota1 simulate
their extracted netlists (Magic's extraction with parallel fingers merged), and every other block is a
schematic. signoff labels such rows "on the schematic" because the bench also holds undrawn blocks.

| row | figure | limit | value | corner | source |
|---|---|---|---|---|---|
| ota1_gain | OTA1 DC gain over ±1.6 V differential output, 10 µA | ≥ 60 dB | 69.9 dB | ss_hot | extracted ota1 |
| ota1_gain_ibias | the same at 7 and 13 µA of ibias | ≥ 60 dB | 67.7 dB | ss_hot, 13 µA | extracted ota1 |
| ota1_pm, cmfb1_pm | OTA1 margins, phase 2 | ≥ 60°, ≥ 45° | 91.2°, 91.4° | ff_cold | extracted integ1 |
| ota1_pm_p1, ota1_pm_rst | OTA1 phase margin, phase 1 and reset | ≥ 60° | 80.3°, 77.8° | ff_cold | extracted integ1 |
| cmfb1_pm_p1, cmfb1_pm_rst | OTA1 CMFB margin, phase 1 and reset | ≥ 45° | 93.8°, 93.8° | ff_cold | extracted integ1 |
| ota1_pm_swing, ota1_pm_p1_swing | OTA1 phase margin with the outputs at ±0.8 V a side, 7 to 13 µA | ≥ 60° | 90.3°, 80.1° | ff_cold, 7 µA | extracted integ1 |
| cmfb1_pm_swing, cmfb1_pm_p1_swing | OTA1 CMFB margin at ±0.8 V a side | ≥ 45° | 90.9°, 93.5° | ff_cold, 7 µA | extracted integ1 |
| ota1_*_ibias (loop) | OTA1 margins at 7 and 13 µA, every phase | ≥ 60°, ≥ 45° | 77.9° (reset), 90.9° (CMFB) | ff_cold | extracted integ1 |
| ota1_out_cm, ota1_loop_cm | OTA1 output common mode against vcm | ≤ 50 mV | 11.6 mV | ss_hot, 13 µA | extracted |
| ota2_pm, cmfb2_pm | OTA2 margins, phase 2 | ≥ 60°, ≥ 45° | 86.8°, 88.3° | ff_cold | schematic |
| ota2_pm_p1, ota2_pm_rst | OTA2 phase margin, phase 1 and reset | ≥ 60° | 73.2°, 71.8° | ff_cold | schematic |
| cmfb2_pm_p1, cmfb2_pm_rst | OTA2 CMFB margin, phase 1 and reset | ≥ 45° | 85.2°, 85.9° | ss_cold | schematic |
| ota2_pm_swing, cmfb2_pm_swing | OTA2 margins at ±0.8 V a side | ≥ 60°, ≥ 45° | 73.2° (phase 1), 85.2° | ff_cold, ss_cold | schematic |
| ota2_loop_cm | OTA2 output common mode against vcm | ≤ 50 mV | 21.3 mV | ss_hot | schematic |
| ota1_offset | OTA1 input offset, 3σ of 30 samples | ≤ 5 mV | 4.52 mV | tt | extracted ota1, mismatch |
| ota1_noise_snr | SNR of kT/C and OTA1 noise for a -6 dBFS tone, an estimate from .noise | ≥ 85 dB | 86.6 dB | ss_hot | extracted ota1 |
| integ1_settle | integrator 1, 1 V step to 0.05% | ≤ 200 ns | 124.7 ns | ss_hot | extracted integ1 |
| integ1_settle_large | integrator 1, largest step (0.85 V a side) | ≤ 215 ns | 140.5 ns | ss_hot | extracted integ1 |
| integ1_settle_ibias, integ1_settle_large_ibias | the same at 7 and 13 µA | ≤ 200 ns, ≤ 215 ns | 153.8 ns, 178.3 ns | ss_hot, 7 µA | extracted integ1 |
| sc1_ron_vgnd, sc1_ron_ref | sc1 virtual-ground and reference gates, 1.0 to 2.0 V | ≤ 500 Ω | 430.7 Ω | ss_hot, 1.5 V | schematic |
| sc1_ron_in, sc1_ron_vcm | sc1 input and vcm gates, 1.0 to 2.0 V | ≤ 1 kΩ | 861.5 Ω | ss_hot, 1.5 V | schematic |
| comp_offset | comparator offset, σ of 30 samples | ≤ 8 mV | 2.81 mV | tt | schematic, mismatch |
| clkgen_gap | least non-overlap gap | ≥ 5 ns | 5.47 ns | ff_cold | schematic |
| clkgen_p1d_lag, clkgen_p2d_lag | delayed phase after its phase | ≥ 3 ns | 3.64, 3.48 ns | ff_cold | schematic |
| clkgen_current | clock generator with dacsel and the gates it drives | ≤ 25 µA | 18.3 µA | ff_cold | schematic |
| dc_track_tt | sinc2 mean of 256 bits against −0.6, 0.05 and 0.7 V, tt | ≤ 1% FS | 0.0145% FS | tt, 0.05 V | extracted integ1 |
| dc_track | the same at every corner | ≤ 1% FS | 0.0266% FS | ss_cold, 0.7 V | extracted integ1 |
| startup | cycles until both output common modes stay within 50 mV | ≤ 32 | 9 | tt | extracted integ1 |
| startup_loop | decisions that change in the last 32 start-up cycles | ≥ 8 | 20 | ff_cold | extracted integ1 |
| power | analog supply power, 3.3 V, 27 C | ≤ 1.8 mW | 1.136 mW | tt | extracted integ1 |
| model_sndr, model_agree | model SNDR and agreement | ≥ 78 dB, ≤ 0.5% FS | not built | | |
| decim_bench, decim_reset, decim_route, decim_setup, decim_hold | decimator | | not built | | |

The same run of signoff/integ1.toml found no DRC error, an LVS match of 75 devices and 29 ports, and
2294 fF of wiring capacitance on integ1 (110,413 µm²). Its row integ1_settle is met at every corner on
the extracted cell (124.7 ns at ss_hot), but the tool holds the row open because integ1_step also holds
undrawn blocks (a 'tool:' row of the open items). The planted faults were caught in the same run: the
cascode-bias fault in ota1's schematic and layout fails ota1_gain on the extracted ota1, and the open
Ci unit in the layout fails LVS of integ1.

OTA1's offset rose from 3.25 mV (3σ, schematic, `signoff sim ota1_offset` on the resized ota1) to
4.52 mV on the extracted netlist, within the 5 mV of its row. The crossings (doc/crossings.rst) and the
comparator on integrator 2 (doc/notes/comp.rst) were run outside CI.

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

The 288-cycle transients of the whole modulator set the time of CI. Timed runs of 16 cycles on the
extracted integ1 (`make time-run CORNER=tt` and `CORNER=ss_cold`, ngspice on one thread) took 4.80 s and
4.82 s a clock cycle, which projects 23 minutes for one modulator_dc run. Magic's extraction with every
finger as a device of its own had taken 10.8 s a cycle, so the simulated netlists merge parallel
fingers (doc/notes/layout.rst). The two configurations run side by side. The clean-clone `.ci/run` of
commit 8ed61a4 took 47.7 minutes of wall time on 8 cores (2861 s), against the 30 minutes that CI aims
at. The bench `minutes` allow 7 s a cycle, twice over.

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
