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

RESULTS_TABLE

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
