# pecshaper

pecshaper sizes and builds one front-end channel for strip-chamber readout on SKY130 3.3 V devices. The channel is a charge-sensitive amplifier (CSA) followed by a third-order complex-pole shaper, one real pole and one complex pair, as described in "Time over threshold with the VMM1 ASIC", section 2. Its output is read by a time-over-threshold discriminator, so the shape of the pulse must follow the analytic response over corners and mismatch, not only its peak.

The tool is a Tcl 8.6 program. From a peaking time and an input charge it sizes the devices, writes the values into the xschem schematics in `xschem/`, and the Magic Tcl scripts in `layout/` draw each cell whole from the same parameter file in `sizing/`. Only nfet_g5v0d10v5, pfet_g5v0d10v5, cap_mim_m3_1 and res_xhigh_po are used in the cells.

## 1 Set-up and use

The two commands below do all set-up on a fresh machine with the tools of section 2.

| command | does |
|---|---|
| `make` | sizes the default design (25 ns, 0 to 1 pC, 10 pF detector) and builds every schematic netlist (`build/netlist/`) and layout (`build/gds/`) of the cells built so far |
| `make test` | what CI runs: builds everything from source, runs the Tcl tests, then `signoff run signoff/channel.toml` whole |

CI runs `.ci/run`, which installs the Debian packages it needs, creates `~/.xschem` and calls `make test`. It prints `signoff/pending` at the end.

The tool's commands are listed below.

| command | does |
|---|---|
| `./pecshaper analytic [-peaking T] [-threshold F] [-extra LIST] [-scale F] [-amplitudes LIST]` | poles, residues and peak of the closed-form shaper, the ToT reference curve against the fit of the VMM1 note, and with `-extra` (time constants such as `2n,1n`) and `-scale` (alpha multiplied by F) the ToT error of the response with extra poles |
| `./pecshaper check-analytic [-peaking T] [-threshold F] [-run DIR]` | runs the same transfer function in ngspice (XSPICE s_xfer) and holds its ToT curve to the closed form within 0.1 ns |
| `./pecshaper fit -peaking T -extra LIST [-factors LIST]` | refits the real pole, f0 and Q of the shaper around extra amplifier poles (time constants such as `2n,1n`) for the smallest ToT error against the reference with the peak at most 1.06 times T, and reports the error with every extra time constant at 0.8 and 1.25 times its value; with `-factors` (three factors such as `2,0.8,1`) it reports the same figures at those factors without a search |
| `./pecshaper chain -candidate N [-buffer yes\|no] [-bias reference\|trimmed] [-amp I] [-peak T] [-impedance R] [-rest V] [-corners LIST] [-count N] [-factors LIST] [-run DIR]` | runs one shaper candidate of the chain study (1 to 4) around the sized csa and amp cells in ngspice, fits its real pole, f0 and Q at tt with N runs (with the small-signal peak at most T, 26.5 ns unless given; `-impedance` sets the Sallen-Key resistors and `-rest` the CSA rest level of candidate 3), and prints peak, ToT error, loop gain, swing margins, reference droop, power and ENC at tt, ss and ff; `make chain-study` makes the study's runs on the rebuilt cells in `doc/chain/` (outside CI) |
| `./pecshaper size -peaking T -charge Q [-cdet C] [-out DIR] [-kit NAME]` | sizes the cells and writes the parameter file, the schematics and their netlists |
| `./pecshaper devices [-kit NAME] [-out DIR]` | rebuilds the gm/Id tables of the two transistors from the kit's models |
| `./pecshaper check-csa [-params FILE] [-netlist FILE] [-kit NAME]` | compares the CSA time constant of the sizing with an ngspice run, and checks that the 1 pC edge is not slew limited |
| `./pecshaper check-amp [-params FILE] [-netlist FILE] [-kit NAME]` | compares the unity-gain frequency of the A2 sizing with an ngspice run, checks its phase margin and gain, its loop gain at f0 inside the Sallen-Key of the shaper (at least 10) and its supply current against its 170 uA, and measures its input capacitance as a follower |
| `./pecshaper chain-bench [-corner tt\|ss\|ff] [-vdd V] [-temp T] [-netlist DIR] [-run DIR]` | runs the chain bench `bench/chain.sp` (csa and shaper with bench bias sources and the trim set by bench resistors) on the given netlists and prints peak, full scale, ToT and ToT error at 0.1 to 1 of full scale, and the amplitude term; it fails on a missed trim, an output away from vref, a pulse that crosses the threshold more than twice, or any ngspice error |

Values take SI suffixes (25n, 1p). Bad input stops the tool with one line naming the value, and nothing is written.

## 2 Tools

The project needs these programs on the PATH: `tclsh` 8.6, `make`, `ngspice`, `xschem`, `magic`, `netgen`, `klayout`, and `signoff`, the sign-off command that judges the built views against the specification in `signoff/channel.limits.toml`. The SKY130 kit is found through `PDK_ROOT` and `PDK` (default `sky130A`).

Only a last line of `SIGNOFF PASS` from `signoff run signoff/channel.toml` is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every row, cell and fault of the design not built yet, with its reason.

The datasheet will be driven by CACE (the PyPI package `cace`) with a plain ngspice fallback. Neither is built yet (pending rows `pecshaper:datasheet:cace` and `pecshaper:datasheet:fallback`), so no package beyond those above is installed.

## 3 Cells

The cells built so far are listed below with their ports.

| cell | function | ports |
|---|---|---|
| `csa` | charge-sensitive amplifier, one NMOS input device, cascoded PMOS load, Cf and Rf in feedback (Rf Cf is the shaper's real pole), and an offset sink on the holder's gate with its return branch | in, out, ibias, hold, vcasn, vcasp, vdd, vss |
| `amp` | A2, the unity-gain follower of the Sallen-Key low-pass: a current-mirror OTA into an NMOS common-source output whose PMOS source has its gate held to VDD | inp, inn, out, ibias, vdd, vss |
| `shaper` | A2 with the Sallen-Key's resistors and capacitors, and the baseline holder that drives the CSA's offset sink | in, out, vref, iamp, iblh, hold, vdd, vss |

The bias currents and cascode voltages enter through ports until the bias cell exists. Their values are given in `doc/cells.rst`.
