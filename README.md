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
| Start-up | Pre-charges the low-pass node at power-up and speeds up the loop until it has settled |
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

`make` builds every view of the default design. Until the whole block is drawn, that is the layout of the low-pass stage, `build/gds/lpstage.gds`. `make test` runs the Python tests, then the sign-off of every configuration, and then prints the open items in `signoff/pending`. A full sign-off takes many minutes.

The other make targets are these.

| Target | Action |
| --- | --- |
| `make gds` | Draws the layouts with KLayout and the SG13_dev PCells |
| `make pytest` | Runs the Python tests |
| `make signoff` | Runs the sign-off of every configuration |
| `make pending` | Prints the open items |
| `make clean` | Removes `build/` |
| `make help` | Lists the targets |

The tests run with the Python given by `PYTHON`. The continuous integration script `.ci/run` creates a virtual environment in `.venv`, installs `requirements.txt` into it and calls `make test` with that Python. You can do the same by hand.

```
python3 -m venv .venv
.venv/bin/python -m pip install -r requirements.txt
make pytest PYTHON=.venv/bin/python
```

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

Until the sizing engine arrives, the BLH netlist is sized by hand. The engine comes in a later issue as the Python package `kaolin`. It is written in Python with scipy, can use optuna where it is installed, and writes from Jinja2 templates. PyPI serves all three, and pytest, which the tests use.

## Repository layout

| Folder | Contents | Present |
| --- | --- | --- |
| `kaolin/` | The sizing engine, a Python package | Not yet |
| `specs/` | Specifications of the designs | Not yet |
| `data/devices/` | Device data of the PDK for the sizing engine | Not yet |
| `cells/` | Transistor-level netlists | Yes |
| `layout/` | Layout scripts for KLayout, now the low-pass stage | Yes |
| `benches/` | Testbenches, the behavioural shaper and the figure reader | Yes |
| `signoff/` | Sign-off configurations, limits and the pending list | Yes |
| `tests/` | Python tests | Yes |
| `tests/cases/` | Test decks and inputs written for the tests | Yes |
| `tests/fixtures/` | Test inputs taken from elsewhere | Not yet |
| `doc/` | Design notes and the review table | Yes |
| `veriloga/` | Verilog-A models | Not yet |

## Bench figures

Every testbench prints its results as lines of the form `name = number`, through ngspice's `print`, `echo` or `meas`. `benches/figures.py` reads them into a dictionary. It raises `FigureError` when the output is missing or empty, when a line of that form has no number, or when a figure that you require is absent. A testbench whose figures cannot be read therefore fails and never passes.
