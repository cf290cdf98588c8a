# Kaolin

Kaolin sizes baseline holders (BLH) for the shaper loops of radiation detector front-ends. It follows the analysis in "Stability of the Baseline Holder in Readout Circuits for Radiation Detectors" (IEEE Transactions on Nuclear Science, vol. 63, no. 1, 2016). It is written for a CdZnTe spectroscopy front-end whose baseline holder has shown self-triggered triangular undershoots, which a small-signal phase margin never predicts.

The project proves its sizing on one real BLH built from IHP SG13G2 thick-oxide devices. You get its layout, DRC, LVS, parasitic extraction and re-simulation of the extracted netlist. A second design, a test-pulse clock, goes through the same sign-off.

## The design

The BLH sits in the feedback path of the shaper. It senses the shaper output, compares it with a reference level and feeds a slow correction current back to the shaper input, so that the baseline stays put while detector leakage changes. Its stages are listed below. The netlist is in `cells/blh.spice`.

| Stage | Purpose |
| --- | --- |
| Error amplifier | Compares the shaper output SENSE with REF |
| Non-linear stage | Follows the amplifier output and drives the low-pass stage |
| Low-pass stage | Sets the slow loop pole, with a current limiter and a source shift |
| Output transconductor | Returns the correction current on FB |
| Start-up | Pre-charges the low-pass node and speeds up the loop at power-up, when VDD rises faster than the timer node |
| Bias | Derives the stage currents from IBIAS |

The ports of the `blh` subcircuit are these.

| Port | Direction | Function |
| --- | --- | --- |
| VDD | supply | Positive supply |
| VSS | supply | Ground |
| SENSE | input | Shaper output |
| REF | input | Baseline reference level |
| FB | output | Correction current into the shaper input |
| IBIAS | input | Bias reference current |

The testbenches drive the BLH with a behavioural shaper in `benches/shaper.spice`. Its transimpedance is 130 dB (3.162 MOhm) with three poles at a 167 ns time constant. A charge of 4.7 fC drawn out of its input gives a 20 mV peak at the output.

## Getting started

On a fresh machine, run these two commands from the root of your clone.

```
make
make test
```

`make` creates the Python environment in `.venv` when it is missing, with the pinned packages of `requirements.txt`, the `kaolin` package and its optuna extra. It then runs Kaolin on the default specification, `specs/blh_sg13g2.yaml`, and writes the design point to `build/design/blh.point.json`. It sizes every device of that point from the device tables into `build/design/blh.sizes.json` and renders the netlist `build/netlist/blh.spice` from it. Last it draws every layout from the committed sizes file `cells/blh.sizes.json`. Until the whole block is drawn, those are the stages drawn so far, the low-pass stage, the error amplifier, the bias and the output stage, in `build/gds/`. `make test` runs the Python tests, then the guard-ring check of the drawn cells, then the sign-off of every configuration, and then prints the open items in `signoff/pending`. A full sign-off takes a few minutes.

`make` rebuilds `.venv` whenever `requirements.txt` or `pyproject.toml` changes. It uses `/usr/bin/python3` where that exists, and you can name another Python 3.12 or later with `make BASE_PYTHON=...`.

The other make targets are these.

| Target | Action |
| --- | --- |
| `make venv` | Creates `.venv` with the pinned packages and the package |
| `make design` | Runs Kaolin on the default specification |
| `make sizes` | Sizes every device of the design point from the device tables |
| `make netlist` | Renders the netlist from the built sizes file |
| `make views` | Copies the built sizes file and netlist over `cells/blh.sizes.json` and `cells/blh.spice` |
| `make tables` | Reruns the device characterisation into `data/devices`, `JOBS` ngspice runs at a time |
| `make gds` | Draws the layouts from `cells/blh.sizes.json` with KLayout and the SG13_dev PCells |
| `make pytest` | Runs the Python tests |
| `make check-rings` | Checks that every MOS of the drawn cells lies in a closed guard ring of its kind |
| `make signoff` | Runs the sign-off of every configuration |
| `make pending` | Prints the open items |
| `make report` | Writes `doc/report.rst` from the last sign-off run of `signoff/blh.toml` |
| `make bench` | Compares the two optimisers, and times the flow to a netlist beside one op bench run |
| `make clean` | Removes `build/` |
| `make help` | Lists the targets |

The continuous integration script `.ci/run` installs the apt packages that `make` needs and calls `make test`.

## Tools

The machine image provides these tools on your PATH. The project does not install them, and a check fails when one of them is missing.

| Tool | Used for |
| --- | --- |
| ngspice | Simulation of every testbench |
| KLayout | Layout drawing and the layout checks of the sign-off |
| Magic | Extraction in the sign-off |
| Netgen | Netlist comparison in the sign-off |
| signoff | The sign-off verdict |

The PDK is IHP SG13G2 in `$PDK_ROOT`. `signoff help` documents the sign-off tool and its configuration files.

## Reading the sign-off verdict

Each configuration in `signoff/` is judged as a whole, and the last line that `signoff` prints is its verdict. Only a last line of `SIGNOFF PASS` means that the design is signed off.

| Last line | Meaning |
| --- | --- |
| `SIGNOFF PASS` | Every check passed. The design is signed off. |
| `SIGNOFF OPEN` | Some checks failed, and every failing item is listed in `signoff/pending`. The design is not signed off. |
| `SIGNOFF FAIL` | A check failed that is not listed in `signoff/pending`. |
| `SIGNOFF ERROR` | The configuration could not be read. |

A row in `signoff/pending` names an item that is still run and printed but not yet met. Remove the row when nothing under it fails any more.

## Sizing

Kaolin evaluates the large-signal analysis of "Stability of the Baseline Holder in Readout Circuits for Radiation Detectors" (Sections III and IV) and chooses the BLH's currents, capacitors and gains from a YAML specification. You run it as `python -m kaolin` from the environment that `make` creates.

| Command | Action |
| --- | --- |
| `python -m kaolin paper` | Recomputes Table I of the paper |
| `python -m kaolin design SPEC` | Chooses a design point for SPEC and writes it as JSON |
| `python -m kaolin predict POINT` | Prints the predicted figures of a design point |

`design` writes `build/design/blh.point.json` unless you give `--out FILE`. It uses scipy unless you give `--optimiser optuna`, which runs optuna's TPE sampler with the specification's fixed seed. Both `design` and `predict` print each predicted figure at each corner against its bound, with the margin. A point file is either the JSON that `design` writes or a YAML file of quantities with units, such as `specs/hand_point.yaml` for the hand-sized netlist.

The specification holds the shaper, the supply, the search ranges, the fixed parts of the block, the event rate of the rate bench with the K_a of (5) fitted to it, the margins that Kaolin sizes to, the corners and the seeds. The limits themselves are read from the file that its `limits` key names, `signoff/blh.limits.toml` for the default specification. A relative path there is taken from the specification's own folder, so you can keep a specification and its limits file beside your own project, and the default one reads `../signoff/blh.limits.toml`. A specification with a missing, unknown or garbled key, or a value without its unit, stops Kaolin with status 2. The message names the file and the key, and nothing is written. Where no point meets every constraint, Kaolin names each constraint that fails at the best point found and by how much, and also exits with status 2.

This is the start of `python -m kaolin paper`.

```
icmax_ratio = 129.8
t_dis_us = 1.168
vfp19_mv_0v8 = 3.916
vfp19_mv_0v3 = 1.469
a_cl_kohm = 2.326
f21 = 66.37
```

This is part of `python -m kaolin design specs/blh_sg13g2.yaml`.

```
Design point for specs/blh_sg13g2.yaml

  i_nl             10 nA
  c1              0.1 pF
  i_lp             20 pA
  c2            1.833 pF
  a_amp          59.3
  g0            1.699 uS
  shift          0.28 V
  c_e      the spec's budget

constraint       figure                 corner          value      bound     margin  margin %  unit   result
------------------------------------------------------------------------------------------------------------
k_slew           k_v_per_us             tt                0.1       0.15       0.05     33.3%  V/us   pass
phase_margin     pm_deg                 tt              81.43         60      21.43     35.7%  deg    pass
vfp19            vfp19_mv               tt               1.97        2.5     0.5299     21.2%  mV     pass
```

The design notes, "BLH design notes", explain the figures, the design point and the prediction for the hand-sized circuit that came before it.

## Device sizing and the netlist

Kaolin turns the design point into a transistor netlist in two more steps, and `make` runs both.

```
.venv/bin/python -m kaolin size build/design/blh.point.json --out build/design/blh.sizes.json
.venv/bin/python -m kaolin.netlist build/design/blh.sizes.json --out build/netlist/blh.spice
```

`kaolin size` reads the characterisation tables in `data/devices` and gives every device of the block its W, L, fingers and series stack, and C1 and C2 their cap_cmim units. It then predicts the levels, currents, stage gains and mismatch of the sized block at every corner of the specification. It puts the realised gains, currents and capacitors into the engine's loop and pulse model, which gives the phase margin, the unity-gain frequency, the leakage gain, both undershoots and the recovery, and writes all of them into the sizes file beside the sizes. `kaolin.netlist` renders the netlist from `kaolin/templates/blh.spice.j2`. The netlist keeps the subcircuits, ports and labelled nets of the block, and holds kit devices only.

| Stage | Sizing rule |
| --- | --- |
| Error amplifier | Pair and load lengths that give the gain nearest A_AMP, and the least total area whose Pelgrom sum meets the offset sigma of the specification. The load diode centres V_AMP on the balanced output over the corners |
| NL stage | I_NL mirrored from the IBIAS diode, C1 as one square unit |
| LP stage | M2 and M0 as series stacks of 10 um devices, wide enough that the limit stays above I_LP at `limit_sigmas` at the coldest corner. The source-shift diode sets V_LP0 minus V_E0 to the point's shift at tt |
| Output | The output nMOS carries the current that gives g0 at the V_LP of the specification, and its pMOS source and the start-up replica copy it |
| Bias and start-up | Mirrors from IBIAS with the ratios that the currents need, the timer at half the I_LP bias current |

Kaolin refuses a point that the devices cannot realise, with status 2 and nothing written. It names the level, the corner and the amount, for example `lp_shift_v at ss_cold: 0.188 V is 0.012 V below its least of 0.2 V` for a point whose shift is 0.22 V at tt. The levels are those of the op bench, the amplifier's balance and output range, the source shift and the headroom of each current source. A current density outside the tables is refused too, since Kaolin never extrapolates a table.

The committed `cells/blh.sizes.json` and `cells/blh.spice` are what sign-off simulates and what the layout draws. Sign-off's rebuilt check compares them with the files that `make` builds, so a change of the specification, the tables or the template that is not committed fails CI. After such a change, run `make views` and commit both files.

The tables come from `data/devices/characterise.py`, which `make tables` reruns in under a minute. They hold I_D/W, gm/I_D, gds/I_D, n and the gate and drain capacitance per width of both thick-oxide devices at every corner, over finger width, length, series stack, V_SB, V_DS and V_GS, as well as the cap_cmim capacitance per area and perimeter and the Pelgrom coefficients from a mismatch run of the kit's models.

After `make signoff`, `make report` writes `doc/report.rst`, which sets each figure that Kaolin predicts beside the figure that a bench measured, at every corner.

## Repository layout

| Folder | Contents | Present |
| --- | --- | --- |
| `kaolin/` | The sizing engine, the bench figure reader and the ngspice runner, a Python package | Yes |
| `specs/` | Specifications and design points | Yes |
| `data/slope/` | Sub-threshold slope probe of the two thick-oxide devices | Yes |
| `data/devices/` | Device tables of the PDK and the script that writes them | Yes |
| `cells/` | The generated sizes file and netlist of the block | Yes |
| `layout/` | Layout scripts for KLayout, now the low-pass stage, the error amplifier, the bias and the output stage, and the guard-ring check | Yes |
| `benches/` | Testbenches, their post scripts and the behavioural shaper | Yes |
| `studies/` | Studies that you run outside CI: the undershoot, Table II, crossing and offset share studies | Yes |
| `signoff/` | Sign-off configurations, limits and the pending list | Yes |
| `tests/` | Python tests | Yes |
| `tests/cases/` | Test decks and inputs written for the tests | Yes |
| `tests/faults/` | Patches of the planted faults | Yes |
| `tests/fixtures/` | Test inputs taken from elsewhere | Not yet |
| `doc/` | Design notes and the review table | Yes |
| `veriloga/` | Verilog-A models | Not yet |

## Testbenches

Each testbench is an ngspice deck in `benches/` that closes the loop through the behavioural shaper. Sign-off runs every bench at every corner of `signoff/blh.toml`, and a post script reads the waveforms where a bench writes them.

| Bench | Deck and script | Stimulus | Figures |
| --- | --- | --- | --- |
| op | `op.sp` | DC, no leakage | supply current, offset, levels, headroom, M0's limit over I_LP |
| leak | `leak.sp` | DC at 0 and 5 nA of leakage | `gain_mv_per_na`, `gain_uv_per_na` |
| loop | `loop.sp`, `loopgain.py` | AC, loop broken at FB by Tian's probe | `pm_deg`, `ugf_khz`, `gain_db`, the stage gains |
| pulse | `pulse.sp`, `pulse.py` | one charge for a 20 mV peak, then one for 1 V | `vfp_mv`, `vfp_large_mv`, `recovery_us`, `peak_mv`, `peak_ratio`, `nl_slew_v_per_us` |
| startup | `startup.sp`, `settle.py` | supply ramped from zero with empty capacitors | `settle_ms`, `idd_peak_ua`, and after the ramp `idd_start_ua`, `idd_start_us`, `start_charge_pc` |
| dcpoint | `dcpoint.sp`, `dcpoint.py` | 400 us of transient from the operating point | `sense_drift_mv`, `node_drift_mv` |
| pair | `pair.sp`, `pair.py` | one charge for a 20 mV peak, then two such charges at each of four spacings taken from it | `vfp_mv`, the undershoot of each pair, the spacings, `t_dis_us`, the ratios to the single pulse |
| noise | `noise.sp`, `noise.py` | held gaussian current at the shaper input, sized for 10 mV rms at SENSE | `ic_sigma_pa`, `ic_peak_na`, `baseline_rms_mv`, `undershoot_mv`, `static_rms_mv`, `static_ratio`, the noise at SENSE by source |
| rate | `rate.sp`, `rate.py` | 40 charges for a 200 mV peak at 100 kHz | `shift_mv`, `shift_signed_mv`, `settle_mv` |
| kaolin | `python -m kaolin.corner` | none, it simulates nothing | Kaolin's prediction of ten figures of the op, leak, loop, pulse, pair and rate benches |

Every bench starts from the operating point that ngspice solves, and the dcpoint bench shows that this point is the circuit's own DC state. For that the configuration sets gmin to 1e-15 S for every bench, and each deck turns off ngspice's transient fallback with `optran 1 1 1 0 0 0`, so an operating point that ngspice cannot solve is an error and never a false point.

To run one bench while you work, use `signoff sim signoff/blh.toml BENCH --corner tt --schematic`. It prints every figure and leaves the deck and its log under `build/signoff/`.

The kaolin bench sets Kaolin beside the other benches in every sign-off run. Its command, `.venv/bin/python -m kaolin.corner cells/blh.sizes.json`, prints Kaolin's prediction at the signoff corner for `vfp_mv`, `vfp_large_mv`, `recovery_us`, `pm_deg`, `ugf_khz`, `gain_uv_per_na`, `nl_slew_v_per_us` and `idd_ua`, under the benches' names, and `vfp_pair_mv` and `shift_mv` for the pair and rate benches. Before it predicts, it renders the netlist from the sizes file and compares it, subcircuit by subcircuit and instance by instance, with the netlist that signoff hands to the bench, and it checks signoff's process, supply, temperature and MIM corner against the specification's corner of the same name. Any difference stops it with exit status 2 and no figure. A goal sees only the worst value of a row over its corners, so `signoff/blh.ratios.toml` gives each figure one stretch row per corner for the prediction and one for the bench, and a goal holds measured over predicted within 0.67 and 1.5. `signoff run` prints every ratio on its `figures:` line, and the report "BLH predictions and measurements" sets them out in a table.

The pair bench first runs one 20 mV pulse and measures, in its control script, the peak time t_p, t_dis, the time from the pulse start to the lowest point of V_NL, and the recovery. From them it sets the spacing of a second, equal pulse for the four cases of Fig. 15 of "Stability of the Baseline Holder in Readout Circuits for Radiation Detectors". The close pair starts the second pulse at t_p/2 and the successive pair at t_dis. The early and late pairs start it one third and two thirds of the way from t_dis to the end of the recovery, where C2 charges again with M1 cut off. Each spacing is rounded to 10 ns, and each pair runs from the operating point. `pair.py` measures the single pulse again from its wave and fails unless the deck's timing agrees. It prints the largest undershoot of the four pairs as `vfp_mv`, which the stretch row vfp_pair reads. Kaolin's prediction for a discharge of 2 t_dis stands beside the successive pair in the ratio goals, though that pair's V_NL falls for 1.7 t_dis, and the worst pair lies up to 1.53 times above the prediction.

The noise bench repeats the transient noise simulations of "Stability of the Baseline Holder in Readout Circuits for Radiation Detectors" (Section IV.B and Table II). A trrandom source draws a new gaussian current every 20 ns and holds it, and it repeats for the same seed, which a test shows. Before the transient, the deck runs .noise at the operating point with the loop closed on a bench resistor whose thermal noise reaches FB by the same path, and it scales the source so that SENSE carries 10 mV rms over the band that the record resolves. It also prints the noise that the shaper's resistors and the block's own devices give at SENSE. A second shaper takes the same current, with the BLH's operating current in place of the BLH. The figures are these.

| Figure | Meaning |
| --- | --- |
| `ic_sigma_pa` | standard deviation of M1's drain current over the window |
| `ic_peak_na` | largest M1 drain current in the window, less I_LP at the operating point |
| `baseline_rms_mv` | rms of SENSE about its mean, which the project row noise_level holds within 9 and 11 mV |
| `undershoot_mv` | largest rise of the second shaper's output minus SENSE within 60 tau_SH, which holds the BLH's triangles and the loop's linear removal of low-frequency noise together |
| `static_rms_mv` | rms of the second shaper's output |
| `static_ratio` | `static_rms_mv` over that shaper's .noise integral, `held_noise_mv`, which the project row noise_static holds within 0.9 and 1.1 |

The record settles for 600 tau_SH and is then measured for `window_count` shaper time constants, 3000 by default. To double the window, add `--at window_count=6000` to `signoff sim`. Every corner runs with signoff's seed, so each corner sees the same sequence of noise values.

The rate bench applies 40 charges for a 200 mV peak at 100 kHz. The baseline of each pulse is SENSE at its start, and `shift_mv` is the mean baseline of the last 10 pulses less the operating point, as a magnitude, with its sign in `shift_signed_mv`. `rate.py` fails unless that mean lies within 0.02 mV of the mean of the 10 pulses before. Kaolin predicts the shift from (5) with the K_a that the specification records, fitted once at tt from this bench.

The Table II study, `studies/table2.py`, runs the noise bench at tt on blocks that Kaolin sizes with A_AMP fixed at 40 and at 100, and on the present block, each with the limiter and with M1's drain on V_S as in the fault m0_shorted. It writes `studies/table2.txt`. Run it with `.venv/bin/python studies/table2.py --jobs 3`, outside CI, since its twelve records of 2 ms took 22 minutes with three jobs.

The crossing study, `studies/crossings.py`, runs the op, loop, leak, pulse, startup, dcpoint, pair, rate and noise benches once at each of thirteen crossings of process, supply, temperature and passives that the specification allows, and checks that each bench's operating point lies within 0.1 mV of the end of the startup bench's power-up on SENSE. It writes `studies/crossings.txt` and the crossing tables of the design notes. Run it with `.venv/bin/python studies/crossings.py --jobs 4`, outside CI, after a change of the block. A crossing that misses a row or gives the worst value of a binding row becomes a corner of `signoff/blh.toml` and of the specification.

The offset share study, `studies/offsets.py`, runs the op bench's mismatch samples at tt, ss_cold and ff_hot with the kit's mismatch on one group of devices at a time, and writes each group's share of the offset variance to `studies/offsets.txt`. Run it with `.venv/bin/python studies/offsets.py --jobs 2`, outside CI, since it takes about 13 minutes.

The undershoot study, `studies/undershoot.py`, runs the pulse bench's decks at every corner as they are, with 2 fF more on node E and with the limiter taken out of the discharge. It writes the cases in `tests/cases/undershoot/`, against which `tests/test_undershoot.py` holds each term of Kaolin's undershoot and recovery model. Run it with `.venv/bin/python studies/undershoot.py --jobs 2` after a change of the model or the block, and commit the cases.

## Planted faults

Each planted fault is a patch in `tests/faults/`, named by a `[[fault]]` entry in `signoff/blh.toml`. Sign-off applies it to a copy of the project, rebuilds what it touches there, and expects the named row to fail. The first lines of each patch say that it is a deliberate test bug.

| Fault | What the patch does | Row that must fail |
| --- | --- | --- |
| `leak_open_loop` | holds the BLH's FB apart from the shaper input in the leak bench | `leak_gain_loop` |
| `m0_shorted` | takes the limiter M0 out of the discharge path in the netlist template | `vfp_large` |
| `inl_tenfold` | widens the NL sink tenfold in `cells/blh.sizes.json`, with C1 unchanged | `nl_slew` |

## Bench figures

Every testbench prints its results as lines of the form `name = number`, through ngspice's `print`, `echo` or `meas`. `kaolin/figures.py` reads them into a dictionary for the post scripts, the slope probe and the prediction report alike. It raises `FigureError` when the output is missing or empty, when a line of that form has no finite decimal number, when a name is given twice, or when a figure that you require is absent. Read from a file, the message names the file. A testbench whose figures cannot be read therefore fails and never passes. The same module holds `read_columns`, which reads the waveforms that a deck writes with `wrdata`, and `run_post`, which every post script calls. `run_post` prints the figures of the run folder that signoff names, or the reason and exit status 1 when they cannot be measured.

Signoff runs each post script with a plain `python3` that does not have Kaolin installed. Each script therefore puts the project's root first on its path and imports `kaolin.figures` from there, and that module uses the standard library only.

## Stand-alone ngspice runs

The device characterisation and the slope probe run ngspice outside signoff, through `run` in `kaolin/ngspice.py`. Each run gets its own folder with the deck, a copy of the kit's `.spiceinit`, which loads the PSP models, and the log `run.log`. The deck must set `num_threads=1`, and ngspice runs with `OMP_NUM_THREADS=1`. The run raises `NgspiceError` in any of these cases, and once ngspice has run, the message ends with the last lines of the log.

| Case | Message begins |
| --- | --- |
| The kit has no `.spiceinit` under the PDK root | `no ihp-sg13g2 .spiceinit at` |
| The deck lacks the line `set num_threads=1` | `run.sp has no line set num_threads=1` |
| ngspice is not on the PATH | `ngspice is not on the PATH` |
| ngspice runs past the time-out that the caller gives | `FOLDER: ngspice ran past its time-out` |
| ngspice exits with a status other than 0 | `FOLDER: ngspice failed with exit status` |
| A file that the caller expects is missing after the run | `FOLDER: ngspice wrote no` |

Neither script gives a time-out, so a run that never ends holds the script until you stop it.
