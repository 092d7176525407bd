# Wakquad

Wakquad is a quadrature LO generator IP on IHP SG13G2. It takes a differential LO of 1.5 to 6 GHz and
gives I and Q, 90 degrees apart, to drive a transceiver's quadrature mixers. The quadrature comes from a
four-stage RC-CR polyphase filter (PPF) of rppd and cap_cmim with staggered poles. A degenerated npn13G2
pair with a resistive 100 ohm match amplifies the LO ahead of it, and emitter followers drive the mixer
gates. It runs from one 1.71 to 1.89 V supply over -40 to 85 C.

```
          +----------------------- input_buffer -----------------------+
LOP ----->| 100R tapped     degenerated    Rc     AC         pre-EF    |--AC--> ppf --> driver (I) --> IP, IN
LON ----->| termination --> npn pair ----> loads --> coupling --> x2   |                driver (Q) --> QP, QN
          +------------------------------------------------------------+
bias: flat reference current, npn mirror base line VMIR to every sink, VB_PAIR about 0.35 V below VCC
```

Q lags I by 90 degrees. The LO inputs sit at VB_PAIR through the termination's centre tap, so the LO
source must be AC-coupled or floating. The outputs sit about one Vbe below VCC and are meant to be
AC-coupled into the mixer.

## Results

Every figure is the worst over the five corners (tt; ss_cold and ss_hot at 1.71 V; ff_cold and ff_hot at 1.89 V; -40 and 85 C), from `signoff run` of both configurations in a fresh clone at commit 2d48640 (`.ci/run`), the run that `doc/datasheet.rst` reports. The whole-circuit rows simulate the drawn core (`quad_core`, the PPF and both drivers) from its extracted netlist, with the bias and the input buffer as schematics with estimated wire loads, because those two are not drawn yet. Rows marked open stand in `signoff/pending`.

| row | limit | worst | corner | netlist |
|---|---|---|---|---|
| I/Q amplitude imbalance, 1.5 to 6 GHz | at most 0.5 dB | 0.013 dB | ff_hot | core extracted |
| phase error, 1.5 to 6 GHz | at most 3 deg | 0.65 deg | ff_cold | core extracted |
| phase error at tt (stretch) | at most 1 deg | 0.65 deg | tt | core extracted |
| phase error at 3 GHz, mean plus and minus three sigma of 30 mismatch samples | within 3 deg | -2.63 to +2.24 deg | ss_hot | core extracted |
| imbalance of the fundamental at a 0 dBm LO | at most 0.5 dB | 0.017 dB | ff_hot | core extracted |
| phase error of the fundamental at a 0 dBm LO | at most 3 deg | 0.63 deg | tt | core extracted |
| differential VSWR into 100 ohm | at most 2.0 | 1.10 | ff_hot | core extracted |
| gain to each output, -10 dBm LO | at least -4 dB | -3.26 dB | ss_hot | core extracted |
| input P1dB at 6 GHz | at least 0 dBm | +2.06 dBm | ss_hot | core extracted |
| input P1dB at 6 GHz at tt (stretch) | at least 3 dBm | +2.31 dBm (missed, open) | tt | core extracted |
| largest HBT Vce, DC and 0 dBm LO | at most 1.6 V | 1.31 V | ff_hot | core extracted |
| supply current | at most 30 mA | 26.1 mA | tt | core extracted |
| delay of Q behind I at 3 GHz, -10 dBm | 87 to 93 deg | 89.5 deg | tt | core extracted |
| smaller I or Q swing at 3 GHz, -10 dBm | at least 178 mV | 233 mV | ff_hot | core extracted |
| settling after a 100 ns supply ramp | at most 1000 ns | 419 ns | ss_cold | core extracted |
| idle ripple on each output, VMIR and VB_PAIR | at most 1 mV | under 0.0001 mV | all | core extracted |
| model gain against the transistors at 3 GHz | at most 0.5 dB | 0.027 dB | ss_hot | model, against the core extracted |
| zero-crossing delay at 0 dBm, distance from 90 deg (own row) | at most 3 deg | 2.17 deg | tt | core extracted |
| end of a 100 ns ramp against the live op point (own row) | at most 5 % | 0.0009 % | ff_cold | core extracted |
| end of a 1 ms ramp against the live op point (own row) | at most 5 % | 0.0009 % | ff_cold | core extracted |
| supply current of that op point (own row) | at least 15 mA | 23.9 mA | ss_hot | core extracted |
| largest supply current on the 100 ns ramp over its final value (own row) | at most 10 % | 15.2 % (missed, open) | ss_cold | core extracted |
| largest VMIR on the 100 ns ramp over its final value (own row) | at most 10 mV | 6.1 mV | ss_cold | core extracted |
| largest supply current on the 1 ms ramp over its final value (own row) | at most 10 % | 2.9 % | ff_cold | core extracted |
| largest VMIR on the 1 ms ramp over its final value (own row) | at most 10 mV | 4.4 mV | ff_hot | core extracted |
| VB_PAIR shift from attaching the LO (own row) | at most 5 mV | 0.0003 mV | ss_hot | core extracted |
| phase margin of the bias core loop (own row) | at least 45 deg | 77.5 deg | ff_hot | core extracted |
| phase margin of the base-line helper loop (own row) | at least 45 deg | 67.1 deg | ff_cold | core extracted |
| op point of each loop-gain run against the end of the 100 ns ramp (own rows) | at most 1 mV | 0.0002 mV | ss_hot | core extracted |
| model gain to each output, 1.5 to 6 GHz (own row) | at least -4 dB | -3.33 dB | ss_hot | model |
| phase error of the core alone, 1.5 to 6 GHz (`quad_core`, own row) | at most 3 deg | 0.65 deg | ff_cold | extracted |

The image rejection computed from the small-signal imbalance and phase error is 44.8 dB with the worst of each taken together (0.013 dB and 0.65 deg), from the same run. At a 0 dBm LO the peak-to-peak imbalance is 0.22 dB at worst (ff_hot) and the least emitter-follower current 0.37 mA (ss_cold). The core passes DRC and LVS in the same run. The whole run of `.ci/run` took 2 min 28 s on 8 cores with an empty HOME.

The additive noise floor at 3 GHz is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. From `.noise` at the operating point, with no LO swing, against the carrier at a 0 dBm LO, it is -148.4 dBc/Hz at worst (ss_hot), half AM and half PM, with an output density of up to 9.6 nV/sqrt(Hz) on each differential pair and a noise figure of 25.1 dB against the 100 ohm source (`make noise` on the extracted core at commit 37c14b8, figures of every corner in `doc/noise.csv`).

The model sweeps (`make sweep-frequency sweep-compare` at commit 18c9d88) give the model's gain within 0.18 dB of the transistors' from 0.5 to 8 GHz at every corner, and its input P1dB at 6 GHz 0.32 to 0.43 dB above the transistors' `p1db` bench. On the model the zero-crossing delay stays within 3 deg of 90 up to +1 dBm, and the image rejection of the fundamental above 44.7 dB up to +5 dBm. The tables, pictures and every disagreement are in `doc/sweeps.rst`, and the datasheet is `doc/datasheet.rst`.

Outside CI, on the extracted core: `make crossings` met every row at x_slow_hv, x_fast_lv, x_rc_hi and x_rc_lo (commit cd28e11, the circuit and layout of this run), and `make supply-sweep` and `make forced-states` found no second state at the five corners (same commit). The figures are in `doc/design_review.rst`.

## Use

Simulate the IP at the typical corner and print its table (every bench but the mismatch samples and the 1 ms ramp), on the drawn core's extraction:

    make tt

Run the tests (CI runs this through `.ci/run`):

    make test

`make test` checks that generated files are current, draws the core, compiles the model with OpenVAF, runs `signoff run` on `signoff/wakquad.toml` (the whole IP, five corners, 30 mismatch samples, planted faults) and on `signoff/quad_core.toml` (the drawn core: DRC, LVS, extraction and its own row), prints the open items of `signoff/pending`, and ends with the measurement tests (`N passed, N failed`).

Other targets, run outside CI:

| target | what it does |
|---|---|
| `make layout` | draws the core into `build/gds/quad_core.gds` |
| `make layout-report` | extracts the core and prints each PPF net's capacitance against the extraction budget |
| `make picture` | redraws `doc/quad_core.png` from the GDS |
| `make crossings` | the whole circuit's `sparam`, `drive` and `p1db` benches and the buffer's compression bench at x_slow_hv, x_fast_lv, x_rc_hi and x_rc_lo |
| `make supply-sweep` | the supply from 0 to 1.95 V and back at the five corners, with every snap and the hysteresis |
| `make forced-states` | starts from a dead base line and from the helper held off, at 1.71 and 1.89 V at the five corners |
| `make review` | block benches of the input buffer and the PPF |
| `make model` | compiles `model/wakquad.va` into `build/wakquad.osdi` (`make test` does this too) |
| `make datasheet-tables RUN=FOLDER` | writes `doc/datasheet_tables.rst` from a whole sign-off run in the clean clone FOLDER |
| `make noise` | the additive noise at 3 GHz and its floor against a 0 dBm LO's carrier at the five corners, into `doc/noise.csv` |
| `make model-fits` | the model bench at the five corners, into `build/model-fits` |
| `make sweep-frequency` | the fitted model from 0.5 to 8 GHz against the transistors' small-signal table |
| `make sweep-drive` | the fitted model from -20 to +10 dBm at 1.5 to 6 GHz, with P1dB over frequency |
| `make sweep-compare` | the transistors' `p1db` and `drive` benches beside the model's drive sweep |
| `make sweep-plots` | redraws the pictures in `doc/sweeps/` from its tables |

## Tools

| tool | use |
|---|---|
| ngspice 45 | every simulation, with the kit's models and OSDI devices |
| signoff | the project's sign-off: it runs the benches at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending` |
| tclsh 8.6 (Debian `tcl`) | measurement scripts, generators and tests |
| gnuplot (Debian `gnuplot-nox`, installed by `.ci/run`) | the pictures of the model sweeps (`make sweep-plots`), outside CI |
| KLayout (the image's, with the kit's PCells) | draws the core (`layout/quad_core.py`) and its picture |
| Magic and netgen (the image's) | DRC, extraction and LVS, run by signoff |
| OpenVAF (the image's) | compiles the Verilog-A model |
| make, patch, git (Debian) | the build, the planted faults, and the commit that names a run in the datasheet |

The kit is IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2`.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block (`bias`, `input_buffer`, `ppf`, `driver`), the drawn core `quad_core` (PPF and both drivers) and the top level `wakquad` |
| layout/ | the core's layout script, its capacitance report and its picture |
| benches/ | the signoff benches (plain ngspice decks), their shared fixtures, `model/` with the model bench's block runs and command, `sweeps/` with the model sweeps' decks, and `blocks/` with the block benches run outside CI |
| measure/ | Tcl scripts that turn each bench's tables into figures |
| model/ | the Verilog-A model of the whole IP and the fit of its parameters |
| tools/ | the corner table, the block-bench runner, the sweep runner and plot script, the crossings run, the generators of `benches/hbt_probes.inc` and `benches/nodeset.inc`, and the datasheet tables' generator |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | measurement tests, their cases, and the planted faults |
| doc/ | the datasheet, design notes, the design review, the layout note with its picture, and the model sweeps with their tables and pictures in `doc/sweeps/` |
