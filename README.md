# Caesura-Shunt

Caesura-Shunt is a fully differential switched-capacitor current-sense channel on the IHP
SG13G2 3.3 V devices. It samples the voltage across an external shunt with bootstrapped
bottom-plate switches, amplifies it by 2 or 8 with a gain-boosted telescopic amplifier, and
hands a settled 2 Vpp differential output to the chip's 10-bit converter. It runs at
2 MS/s or, with its bias ten times lower, at 200 kS/s. If you integrate it, the
[datasheet](doc/datasheet.rst) gives its pins, operating conditions, characteristics over the
corners, timing and modes.

```
            shunt                  vcmi (S2 on p1p)                     vcmo
              |                         |                                 |
 inp --[boot_switch p1]--bp--[Cs 8Cu]---+-- xp --+---------------+        |
                          |                      |   ota         |-- outp --> converter (smp = p2p)
                    S3 on p2 (short)             |  gain-boosted |-- outn -->
                          |                      |  SC CMFB      |
 inn --[boot_switch p1]--bn--[Cs 8Cu]---+-- xn --+---------------+
                                        +--[Cf: 1Cu in x8, 4Cu in x2]-- out, S5 shorts the outputs on p1

 clk, pd, range_x8, speed_fast (1.2 V) --> lvlshift --> clkgen (p1 p1p p2 p2p), bias, cap_array latch
```

## Blocks

| Cell | Source | Contents |
|---|---|---|
| boot_switch | xschem/boot_switch.sch | Bootstrapped 32 um NMOS input switch with 2.4 pF boot capacitor, control levels one threshold below vdd |
| cap_array | xschem/cap_array.sch | Cs, Cf, S2, S3, S5, the x2 T-switches and the p1 range latch |
| ota | xschem/ota.sch | Telescopic amplifier, two folded-cascode boost auxiliaries, SC CMFB |
| bias | xschem/bias.sch | Core of a vbe and a difference of vbe over rppd, with a start-up that injects whenever the core current is low, power-down, 10:1 output scaling |
| clkgen | xschem/clkgen.sch | Non-overlapping p1 and p2 with advanced-edge copies p1p and p2p |
| lvlshift | xschem/lvlshift.sch | 1.2 V to 3.3 V level shifter |
| channel | spice/channel.spice | The leaf cells wired to the top ports |
| caesura | spice/caesura.spice | The channel with its control logic cs_ctrl, which runs in Icarus under ngspice's d_cosim |
| cs_ctrl | rtl/cs_ctrl.sv | Control logic on vddd: request synchronisers, wake count, valid and the range tag of each sample |
| caesura (model) | model/caesura.sv | Real-number model of `channel`, with its record testbench `model/caesura_record_tb.sv` |

| Top port | Direction | Function |
|---|---|---|
| inp, inn | in | Shunt voltage, common mode 0.5 to 1.5 V |
| outp, outn | out | 2 Vpp differential full scale about vcmo |
| vcmi, vcmo | in | Amplifier input and output common mode (1.6 V, 1.2 V) |
| clk | in | Sample clock on vddd, 2 MHz or 200 kHz; high is p1 (sample) |
| pd | in | Power-down, active high |
| range_x8 | in | 1 selects x8, 0 selects x2 |
| speed_fast | in | 1 selects the 2 MS/s bias, 0 the 200 kS/s bias |
| smp | out | p2p, the converter's sampling strobe |
| vdd, vddd, vss | supply | 3.0 to 3.6 V, 1.08 to 1.32 V, ground |

These are the ports of `channel`. The top level with the logic, `caesura`, takes rst_n, en,
range_req and fast_req in place of pd, range_x8 and speed_fast and gives valid and range_tag;
the datasheet (`doc/datasheet.rst`) gives its pins and sequences.

## Layout

The amplifier `ota` (main amplifier, both gain-boost auxiliaries and the CMFB with its
capacitors) is drawn by a Magic script, `layout/ota.tcl`, from the kit's device generators.
It measures 92.4 um by 463.5 um, with a common-centroid input pair, common-centroid NMOS
current sources, matched CMFB capacitors, dummies and a guard ring around every row. `make
layout` builds it in `build/layout/`, and `make extract` extracts it with the sign-off
command (capacitance only) and merges the fingers that Magic extracts one by one back into
devices, so that a channel transient evaluates about 120 amplifier devices and not 410. The
note on the amplifier layout in `doc/notes/` gives the floorplan and the extracted wiring
capacitance.

![ota layout](doc/plots/ota_layout.png)

## Results

The figures below were simulated at the four corners tt (3.3 V, 27 C), ss_hot (3.0 V, 125 C),
ss_cold (3.0 V, -40 C) and ff_cold (3.6 V, -40 C), in the runs named after the tables. In every channel bench the amplifier is its extracted layout (merged fingers,
the input pair in its drawn units) and the other blocks are their schematics with estimated
wire loads. The sign-off command reports such rows as "on the schematic", because the other
blocks are schematics. The function and wake benches run the channel with its control logic
under d_cosim. The model rows come from the real-number model, whose parameters the model
bench takes from block simulations and a zero-input run of the channel at the same corner,
never from the transistor record that it compares the model with. A row marked open is listed with its
reason in `signoff/pending`.

| Row | Limit | Result | Worst at | Status |
|---|---|---|---|---|
| Function, typical | at most 0.5 % FS | 0.019 to 0.020 % FS | tt, vicm 1.5 V | met |
| Function, every corner | at most 0.5 % FS | 0.016 to 0.025 % FS | ff_cold, vicm 1.5 V | met |
| Settling, x8 | at most 0.05 % FS | 0.0046 % FS | ss_hot | met |
| Settling, x2 | at most 0.05 % FS | 0.00014 % FS | ss_cold | met |
| OTA DC gain | at least 90 dB | 116.5 to 148.1 dB | ss_hot, slow x2 p2 | met |
| Differential phase margin | at least 60 deg | 85.4 to 91.1 deg | ss_cold | met |
| CMFB phase margin, p1 and p2 | at least 45 deg | 85.9 to 90.6 deg | ff_cold | met |
| Boost phase margin | at least 45 deg | 56.6 to 76.2 deg | ff_cold, PMOS boost | met |
| Phase margin, amplifier alone (drawn) | at least 60 deg | 85.4 to 91.1 deg | ss_cold | met |
| Input-referred noise, x8 (estimate) | at most 120 uV | 76.9 to 100.8 uV | ss_hot | met |
| Input-referred noise, x8, stretch | at most 100 uV | 100.8 uV | ss_hot | missed (stretch, gates nothing) |
| THD, x2, 1.8 Vpp | at most -66 dBc | -84.3 to -84.1 dBc | tt, vicm 1.5 V | met |
| Offset sigma, x8, 2 MS/s | at most 1.5 mV | 0.76 mV (30 samples) | tt | met |
| Offset sigma, x2, 2 MS/s | at most 1.5 mV | 0.92 mV (30 samples) | tt | met |
| Offset sigma, x8, 200 kS/s | at most 1.5 mV | 0.63 mV (30 samples) | tt | met |
| Offset sigma, x2, 200 kS/s | at most 1.5 mV | 0.78 mV (30 samples) | tt | met |
| Wake, 16 periods after pd | at most 0.1 % FS | 0.00001 to 0.00012 % FS | ss_hot | met |
| Bias start-up | at most 2000 ns | 658 to 931 ns | ss_hot | met |
| Power, 2 MS/s | at most 6 mW | 1.60 mW | tt | met |
| Power, 200 kS/s | at most 1 mW | 0.229 mW | tt | met |
| Model against transistors, 16-step x8 staircase | at most 0.02 % FS | 0.0058 to 0.0177 % FS (run U) | ff_cold | met |
| SNDR, x8, long record (model), stretch | at least 58 dB | 57.9 to 60.2 dB | ss_hot | missed at ss_hot (stretch, gates nothing) |
| Control logic testbench failures | 0 | 0 | | met |
| Unknown outputs after reset (Icarus) | 0 | 0 | | met |
| Worst slack, slow corner, 5 % derate | at least 0 ns | 0.409 ns | | met |
| Worst slack, fast corner, 5 % derate | at least 0 ns | 0.142 ns | | met |
| Routing violations | 0 | 0 | | met |

Rows of the project's own, which hold figures that the plan sets for the blocks:

| Row | Limit | Result | Worst at | Status |
|---|---|---|---|---|
| Saturation margin of the stacked devices | at least 0.1 V | 0.136 to 0.205 V | ss_hot, NMOS cascode | met |
| Lead of p1p and p2p | 1 to 3 ns | 1.28 to 2.54 ns | ff_cold | met |
| Non-overlap of p1 and p2 | 2 to 5 ns | 2.46 to 4.16 ns | ff_cold | met |
| Bias current spread | at most 15 % | 1.3 to 12.1 % | ss_cold | met |
| Boot-switch stress over the kit's ratings, both switches, vicm 0.5 and 1.5 V | at most 0 V | -0.3 to 0 V | tt and ff_cold (Mdio, gate to bulk at the supply) | met |
| Bias start-up after a 20 us or 200 us supply ramp and a dip to 1 V, pd low, 30 mismatch samples at tt and ss_cold | at most 2 us | 0 us in every sample | | met |
| The same at the four corners without mismatch | at most 2 us | 0 us | | met |
| Periods from the fall of pd to the rise of valid, channel with its logic | exactly 16 | 16 | | met |
| Reads whose range_tag differs from the gain that the output shows, both input common modes | 0 | 0 | | met |
| Finite-gain error of x8, 1/(beta A0), model parameter, tt | at most 0.01 % | 0.000079 % | tt | met |

The bias start-up figure is the time from the end of the ramp or dip until every output
current stays within 5 % of its final value, so 0 us means that every current is already
there when the ramp or dip ends.

The runs:

| Run | Command | Commit |
|---|---|---|
| H | `signoff run signoff/caesura.toml`: every bench, 30 offset samples, the S5 fault. Its ota_loop run at ss_cold gave no value, so the loop figures come from run I | 4149b79 |
| I | `signoff sim signoff/caesura.toml ota_loop noise --corner tt,ss_hot,ss_cold,ff_cold`, after the bias nodeset of the loop and noise decks | 90a1959 |
| J | `signoff run signoff/ota.toml`, and `signoff sim signoff/caesura.toml boot_stress` at the four corners | e0bcfcd |
| K | `signoff sim signoff/caesura.toml offset --corner tt --samples 30`, and thd and power at tt, with the shorter records of the offset, thd and power benches | 35cd306 with those benches changed |
| L | a closing `.ci/run` in a fresh clone with an empty HOME | 0499c9c |
| M | the transient benches at the four corners, recorded in the document *Crossings* | d603e98 |
| N | a closing `.ci/run` in a fresh clone with an empty HOME, after the bias start-up and the boot switch were mended, on a machine shared with other simulations | f17d89c |
| O | a `.ci/run` in a fresh clone with the model bench, the logic in the function and wake benches and the boost fault; the model bench stopped at ss_hot (see the note *Slew step with the loop fixtures*) | f6f0566 |
| P | the closing `.ci/run` in a fresh clone with an empty HOME: `signoff run` of both configurations and the tests | e75fb02 |
| Q | a `.ci/run` in a fresh clone with an empty HOME, after the offset and function records were shortened (see the note *CI over its CPU budget*, section *The host's speed*); green, 2.8 CPU-minutes over the budget | ea7e83c |
| R | a `.ci/run` with every channel transient at reltol 5e-4, stopped after its first function runs (see the note *Transient tolerance and CI time*) | 04e683e |
| S | a `.ci/run` with the offset deck alone at reltol 5e-4 with KLU; three of the 30 offset samples stopped with "Timestep too small", and the deck was taken back to run Q's (same note) | 97b1487 |
| T | a `.ci/run` in a fresh clone with an empty HOME, with the offset deck at reltol 2e-4 and the saturation-margin cases of ota_loop trying the larger pivot first (notes *Transient tolerance and CI time* and *CI over its CPU budget*); green and under the budget of 200 CPU-minutes that held then | 28b784d |
| U | `signoff sim signoff/caesura.toml model --corner C` at each of the four corners, with the output at zero input from a run of its own (note *Model injection from the compared record*) | ddbd343 |
| V | a `.ci/run` in a fresh clone with an empty HOME, with the probe deck; green, in a slow hour of the host | c252130 |
| W | the closing `.ci/run` in a fresh clone with an empty HOME; green, 310.7 CPU-minutes and 85.9 minutes of wall time, probe 53.9 s | 2a89bbc |

Every figure in the tables comes from run P, but the model's agreement, which comes from run U.
Runs V and W, the last two `.ci/run` of this tree, gave the same figure as the tables for
every row, the model's agreement included. Run T gave every row within 0.01 % of run Q's figure, and run Q gave the same
figures as run P to the digits printed here (it moved two rows, by 3e-6 % FS and 0.09 uV). Run O gave the same figure for every row that it
measured, and did not measure the model rows at ss_hot. Run N, before the function, wake and
offset benches changed, gave the same figures as run P for every other row. Runs L and earlier
were made before the boot switch was widened, which moved the THD, offset and power figures
(see the note *Second harmonic of the single-sided input at 3.0 V*).

The noise figure is an estimate: `.noise` of the amplifier in the p2 state, integrated from
1 Hz to 1 GHz, the share of the p1 noise that S5 stores on Cf, and the sampled kT/C of the
summing-node capacitance measured at the instant S2 opens. ngspice has no periodic noise
analysis. Magic's extraction counts each transistor's gate area once more as poly over the
substrate, so the amplifier's inputs and vcmfb carry about 110 to 130 fF more than the layout does,
which makes the offset, noise and settling figures slightly pessimistic.

The crossings outside the sign-off corners are recorded in the document *Crossings*. The
datasheet (`doc/datasheet.rst`) gives the figures over the corners for a designer who
integrates the channel, and the document *Real-number model* describes the model and its bench.

## Simulation time

One ngspice thread runs each simulation, and CI runs at most four at once. The times below
come from run P, whose function and offset records were longer than those described here:
eight warm-up conversions on the slow bias, and ten conversions at 2 MS/s. For the deck benches they are ngspice's analysis times, which its timer
counts as elapsed time while other runs share the machine, so they are upper bounds of the
CPU time. The model bench and ota_loop print the CPU time of their simulations.

| Bench | What one run simulates | Runs in CI | Time of all runs |
|---|---|---|---|
| function | with the logic, one record: the wake, 20 conversions at 2 MS/s, and 11 at 200 kS/s with six warm-up conversions on the slow bias | 8, and 2 for the S5 fault | 37 min, and 13 min |
| settle | four records of 8 conversions, two with a tenfold amplify phase | 4 | 9 min |
| thd | 72 conversions at 2 MS/s | 2 | 20 min |
| offset | 9 conversions at 2 MS/s, 4 conditioning periods and 2 conversions at 200 kS/s, one record | 30 | 74 min |
| wake | with the logic, one record: a wake from zero charge and 22 conversions | 4 | 16 min |
| power | 10 periods at 2 MS/s, then 10 conditioning and 3 at 200 kS/s | 1 | 5.2 min |
| model | cap_array at 1 MHz, 4 loop cases with .ac, 2 charge steps, the noise deck, a zero-input record of 12 conversions and a staircase record of 24 conversions of the channel at 2 MS/s, then 2 model runs in Icarus | 4, and 1 for the boost fault | 39.9 CPU-min, and 7.7 CPU-min for the boost fault (run V, in a slow hour) |
| ota_loop | 16 operating points with .ac, 4 margin operating points | 4, 4 in the amplifier's configuration, and 4 for the boost fault | 9.0 CPU-min, 7.9 CPU-min in the amplifier's configuration, and 4.8 CPU-min for the boost fault |
| bias_ramp | the bias cell through two supply ramps and a dip | 64, and 4 for the injector fault | under 10 s each |
| boot_stress | 2.2 us of the clock path, both switches and the capacitor array | 8 | under 1 min each |
| noise, clock, bias_start | operating points, .ac and .noise, short transients | 4 each | under 1 min each |

Run P took 259.7 user and 1.6 system CPU-minutes (every ngspice run, the extraction, the flow, the
faults and the tests included) and 74.6 minutes of wall time on eight cores. Run Q, with the
shorter offset and function records described in the table above, took 201.8 user and 1.0
system CPU-minutes and 56.1 minutes, still over the budget of 200 CPU-minutes. Run T, with the
offset deck at reltol 2e-4 and the saturation-margin cases of ota_loop trying the larger pivot
first, took 175.5 user and 0.9 system CPU-minutes and 48.2 minutes of wall time, under the
budget of 200 CPU-minutes that held then. A fixed probe deck took 41.8 CPU-seconds before it
and 38.1 after it. Run V, the closing run with the model's zero-input run and the probe in
`.ci/run`, took 361.1 user and 1.9 system CPU-minutes and 98.3 minutes of wall time on eight
cores at four simulations at once, with the probe at 58.0 CPU-seconds before it and 61.6 after
it. `.ci/run` printed 250.3 CPU-minutes scaled to a 40 s probe, against the budget of 150. Run
W, the closing run, took 309.1 user and 1.6 system CPU-minutes and 85.9 minutes with the probe
at 53.9 s, 230.6 scaled. The budget stays open in `signoff/pending`. The same deck alone takes 36.8 to 70 CPU-seconds on this
machine with its host's load (see the note *CI over its CPU budget*, section *The host's
speed*). Run O, the same benches
with eight simulations at once, took 320.0 user and 1.5 system CPU-minutes and 52.4 minutes
(see the note *CI over its CPU budget*, section *Eight simulations at once*).

## Running it

The project needs ngspice 45, xschem, Magic, Netgen, KLayout, Python 3 with numpy, scipy,
matplotlib and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which is
installed on the design machines and is not part of this repository. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Run the main job (netlist the schematics, draw and extract the amplifier, then sign off the
channel, signoff/caesura.toml, and the amplifier alone, signoff/ota.toml):

```
make signoff
```

Run the tests of the measurement scripts:

```
make test
```

Draw the datasheet plots from the last sign-off run, or from another run's folder with the
run's name for the plots' titles:

```
make plots
make plots RUN=build/run-n/caesura RUN_NAME="run N"
```

`tools/plots.py` reads the plots' benches at tt from a run folder (`build/signoff/caesura` by
default, or the `--out` folder of a `signoff sim`) and writes the plots below into
`doc/plots/`, next to the layout picture, which `make plots` redraws from a fresh layout. Each
title names the corner and the run (the folder when no name is given). The script recomputes
every figure that a plot shows and stops with an error before writing any plot when a file is
missing or garbled, or when a figure differs from the one in the run's log.

| Plot | Bench | Contents |
|---|---|---|
| settle.png | settle | x8 step from -0.95 to +0.95 FS with the converter's read, and the error against the tenfold amplify phase |
| loop_gain.png | ota_loop | Magnitude and phase of the differential loop gain in p2, x8 and x2, 2 MS/s bias |
| noise.png | noise | Density of the p2 amplifier noise divided by Cs/Cf, and the shares of the estimate |
| thd.png | thd | Spectrum of the 64 held samples at the input common mode with the higher THD |
| offset.png | offset | Histograms of the mismatch samples, both ranges and both speeds |
| wake.png | wake | Output after power-down ends against the running reference, with the 0.1 % FS band and the 16-period mark |

The plots now in `doc/plots/` were drawn from run P, the closing `.ci/run` on commit e75fb02,
so the offset histograms hold the 30 samples of the sign-off run.

Run each block's shortest bench at the crossings outside the sign-off corners (not part of
CI, about 30 minutes on eight cores):

```
make crossings
```

`.ci/run` installs the Python packages, builds from source, runs the probe deck, signs off
both configurations, prints the open items, runs the tests and prints the CPU time of the whole
run. The probe deck (`tools/probe.py`, the first 3 us of an offset sample at tt on the built
netlists) measures the host's speed, because the CPU time of the same work on the design
machines moves by up to two times with the host's load. The CI's budget is 150 CPU-minutes
scaled to a 40 s probe, and `.ci/run` prints the run's CPU time both as measured and scaled. The benches are in `benches/`, the measurement
scripts in `tools/`, the layout script in `layout/`, the review of the plan and of the first
landing in `doc/design_review.rst`, the crossings in `doc/crossings.rst` and the design
failures met so far in `doc/notes/`.
