# Caesura-Shunt

Caesura-Shunt is a fully differential switched-capacitor current-sense channel on the IHP
SG13G2 3.3 V devices. It samples the voltage across an external shunt with bootstrapped
bottom-plate switches, amplifies it by 2 or 8 with a gain-boosted telescopic amplifier, and
hands a settled 2 Vpp differential output to the chip's 10-bit converter. It runs at
2 MS/s or, with its bias ten times lower, at 200 kS/s.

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
| boot_switch | xschem/boot_switch.sch | Bootstrapped NMOS input switch with 0.6 pF boot capacitor |
| cap_array | xschem/cap_array.sch | Cs, Cf, S2, S3, S5, the x2 T-switches and the p1 range latch |
| ota | xschem/ota.sch | Telescopic amplifier, two folded-cascode boost auxiliaries, SC CMFB |
| bias | xschem/bias.sch | Constant-gm core with start-up and power-down, 10:1 output scaling |
| clkgen | xschem/clkgen.sch | Non-overlapping p1 and p2 with advanced-edge copies p1p and p2p |
| lvlshift | xschem/lvlshift.sch | 1.2 V to 3.3 V level shifter |
| channel | spice/channel.spice | The leaf cells wired to the top ports |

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

## Results

All figures below come from one `signoff run signoff/caesura.toml` of this tree on
2026-12-21, on the schematics with estimated wire loads (no layout yet). Corners are tt
(3.3 V, 27 C), ss_hot (3.0 V, 125 C), ss_cold (3.0 V, -40 C) and ff_cold (3.6 V, -40 C).
A row marked open is listed with its reason in `signoff/pending`.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| Function, typical | at most 0.5 % FS | 0.038 % FS | tt, vicm 0.5 and 1.5 V | met |
| Function, every corner | at most 0.5 % FS | 0.019 to 0.038 % FS in 7 of 8 runs | ss_cold at vicm 1.5 V stopped | open |
| Settling, x8 | at most 0.05 % FS | 0.00023 % FS | worst at ss_hot | met |
| Settling, x2 | at most 0.05 % FS | 0.00045 % FS | worst at ss_cold | met |
| OTA DC gain | at least 90 dB | 138.4 to 143.3 dB (x8) | tt, ss_cold | open |
| Differential phase margin | at least 60 deg | 89.6 to 91.5 deg (x8) | tt, ss_cold | open |
| CMFB phase margin, p1 and p2 | at least 45 deg | 85.5 deg worst | tt, ss_hot, ff_cold | open |
| Boost phase margin | at least 45 deg | 57.6 deg worst | tt, ss_hot, ff_cold | open |
| Input-referred noise, x8 (estimate) | at most 120 uV | 81.0 uV (tt), 67.8 uV (ss_cold) | ss_hot, ff_cold missing | open |
| THD, x2, 1.8 Vpp | at most -66 dBc | -84.9 dBc | tt, vicm 0.5 and 1.5 V | met |
| Offset sigma, x8 / x2, 2 MS/s | at most 1.5 mV | 2.63 / 3.84 mV (26 of 30 samples) | tt | open |
| Offset sigma, x8 / x2, 200 kS/s | at most 1.5 mV | 2.15 / 2.84 mV (26 of 30 samples) | tt | open |
| Wake, 16 periods after pd | at most 0.1 % FS | 0.0006 and 0.0023 % FS | ff_cold, ss_hot; tt and ss_cold stopped | open |
| Bias start-up | at most 2000 ns | 398 ns | worst at ss_hot | met |
| Power, 2 MS/s | at most 6 mW | 1.29 mW | tt | met |
| Power, 200 kS/s | at most 1 mW | 0.161 mW | tt | met |
| Model agreement, SNDR, control logic | | not built | | open |

The noise figure is an estimate: `.noise` of the amplifier in the p2 state, integrated from
1 kHz to 1 GHz, plus the sampled kT/C of p1. ngspice has no periodic noise analysis.

## Simulation time

One ngspice thread runs each bench. The CPU times below are ngspice's own analysis times at
the typical corner from the same run, with eight runs sharing the machine's eight cores.

| Bench | What one run simulates | CPU time |
|---|---|---|
| function | 20 conversions at 2 MS/s, then 16 conditioning and 6 conversions at 200 kS/s | 310 s |
| settle | four records of 8 conversions, two with a tenfold amplify phase | 140 s |
| thd | 80 conversions at 2 MS/s | 546 s |
| offset (one mismatch sample) | 10 conversions at 2 MS/s, then 16 conditioning and 8 at 200 kS/s | 249 s |
| wake | a running reference and a wake from zero charge, 24 conversions | 160 s (ff_cold) |
| power | 10 periods at 2 MS/s, then 16 conditioning and 6 at 200 kS/s | 173 s |
| ota_loop, noise, bias_start | operating points, .ac and .noise, four short transients | under 6 min, 1 min, 1 min (wall) |

A 2 MS/s conversion of the whole channel costs about 7 s of CPU and a 200 kS/s conversion
about 4 to 8 s, taken from the two records of the same run. The spec check of the whole run
took 29 minutes of wall time on eight cores, and a whole `.ci/run` in a fresh clone took
about 30 minutes.

## Running it

The project needs ngspice 45, xschem, Python 3 with numpy, scipy and pytest, the IHP SG13G2
kit under `$PDK_ROOT`, and the sign-off command `signoff`, which is installed on the design
machines and is not part of this repository. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Run the main job (netlist the schematics, then sign off every configuration):

```
make signoff
```

Run the tests of the measurement scripts:

```
make test
```

`.ci/run` installs the Python packages, builds from source, runs both and prints the open
items. The benches are in `benches/`, the measurement scripts in `tools/`, the review of the
plan in `doc/design_review.rst` and the design failures met so far in `doc/notes/`.
