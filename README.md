# Nonquil

Nonquil is a low-noise reference buffer hard macro for IHP SG13G2. It takes a 0.6 V reference
at `vin` and drives 0.9 V at `vout` into the 10 pF sampling network of a housekeeping ADC, with
a gain of 1.5 set by an rppd divider. Its integrated input noise from 1 kHz to 1 MHz is held
under 20 uVrms. It runs on sg13_lv devices from 1.08 to 1.32 V and -40 to 125 C, takes a 10 uA
bias current from the chip, and has a power-down pin that parks the output at vss. A
bias-presence detector holds the same state while the bias current is absent.

The amplifier is a two-stage Miller design. An NMOS-input folded cascode with PMOS folding
drives a PMOS common-source stage compensated by Cc and Rz. Every cascode gate is set by a single
diode-connected transistor of N series unit devices against cascode devices of M parallel
units, sized by the ACM cascode bias method (P. Aguirre and F. Silveira, "Bias Circuit Design
for Low-Voltage Cascode Transistors", SBCCI 2006, Sections 2 and 3) with A = 20 and a margin
of 5 thermal voltages. That holds for both stacks of the first stage and for the bias block's
own cascode on the pfold sink. The feeds of the first stage's cascode-bias diodes follow the
cascode branch through a replica of half the stage in the bias block. `sizing/acm.py` solves
the method's design equation, `sizing/design.py` holds every size and budget, and
`sizing/size.py` prints them with the solved stacks from gm/ID tables made in ngspice.

```
            ibias (10 uA)                          pd
              |                                    |
        +-----v------+                      +------v------+
        |    bias    |<--- gate lines ------| power_down  |---- parks vout
vin --> +--+---+---+-+                      +------+------+
   ntail   |   |   |  pfold, icn, icp              |
        +--v---v---v--------+   out1   +-----------v------+
 vin -->| folded_cascode    |--------->| output_stage     |--+--> vout
        | (inp)      (inn)  |<-Cc,Rz---| (PMOS CS, sink)  |  |   10 pF
        +------------^------+          +------------------+  |
                     | fb                                    |
                     +-------------[ feedback: Rf, Rg ]------+
```

## Running

On a fresh machine, from the repository root, the first command installs the system and Python
packages and runs the main job: it draws the first stage and runs the function testbench at tt
on the whole buffer, with the first stage extracted, and prints vout, the function_tt row with
its limit and its verdict. It takes about a minute after the install. The second runs the tests
and the whole sign-off.

```
bash .ci/install && make sim
make ci
```

`make ci` runs the tests (`make test`, pytest, after the gm/ID tables are built), draws
folded_cascode (`make layout`) and measures two of the kit's rules on its GDS (`make rules`),
runs the function testbench at tt (`make sim`), prints the headroom testbench at every corner
and the sizing report (`make size`, which fails when a stack's margin falls under 4.5 thermal
voltages at any corner), prints the power-down paths (`make powerdown_paths`, which fails over
0.8 uA), runs
`signoff run` on every configuration in `signoff/`, prints each testbench's number of runs and
its summed and longest wall time in those runs (`make times`, from the times of the run folders'
files), counts the extracted fingers (`make fingers`), checks that every zero junction area in
the extracted netlist lies on a rail-tied dummy (`make diffusion`) and prints `signoff/pending`.
`.ci/run` installs and runs `make ci` with an empty HOME and prints its wall time. One run in a
clean clone on 8 cores, on 2026-12-26, took 2852 s, past the 30 minutes that CI aims at. Of that,
the whole `signoff run signoff/nonquil.toml` took 876 s for its rows and 1767 s for its four
faults, and `signoff run signoff/folded_cascode.toml` about 50 s. The faults' time is set by the
planted fault that drives the ibias gate from hold: the buffer then stays held, and each of its
five late_bias runs, 12.6 us long, took 369 to 993 s (times of the run folders' files). Of the
rows, no_bias took 424 s at tt, and offset 1368 s summed over its 150 samples.

These targets are not part of CI:

| Target | Runs |
| --- | --- |
| `make records` | the model testbench at the five corners and the model's records (about 40 s on 3 cores) |
| `make headroom_mismatch` | the headroom testbench over 30 mismatch samples at tt and the spread of V_D1 |
| `make crossings` | seven testbenches at the 15 crossings outside the locked corners (about 40 minutes on 3 cores) |
| `make plots` | the testbenches behind the datasheet's plots, `make records` and `make picture`, then `doc/plots.py`, which redraws every PNG in `doc/` |
| `make characteristics` | `doc/characteristics.py` on the values of the last whole `signoff run signoff/nonquil.toml`, which writes `doc/characteristics.rst` |
| `make picture` | the layout and its picture `doc/folded_cascode.png` |
| `make glitch` | a 20 ns pulse on pd with the buffer settled, at the five corners: the pulse width, the lowest vout and the time to settle within 0.9 mV again (datasheet, Power-down; not run on the design as built) |
| `make rc` | openloop and loop at tt, fast and fast_hot with the drawn stage's wire resistance (`layout/rc.toml`) and with capacitance only, side by side; it fails when the phase margins lie more than a degree apart (about 6 minutes on 2 cores) |

The PNGs and `doc/characteristics.rst` are generated and committed, and CI does not remake them.

`make powerdown_paths` runs the schematic at the fast corner at 125 C
with pd high and prints the current of each leakage path where it leaves vdd or the ibias pin,
and the share of the power-down current that the named paths carry. It fails when that share
is under 90 %.

## Pins

| Pin | Direction | Level | Description |
| --- | --- | --- | --- |
| vdd | supply | 1.08 to 1.32 V | Analog supply |
| vss | ground | 0 V | Ground and substrate |
| vin | input | 0.6 V | Reference input, applied also in power-down |
| vout | output | 0.9 V | Buffered reference into 10 pF, held at vss in power-down |
| ibias | input | 10 uA | Bias current sourced into the pin, opened in power-down |
| pd | input | 0 or vdd | Power-down, active high |

## Results

The figures below come from the whole `signoff run signoff/nonquil.toml` on 2026-12-26, with
the extracted first stage (capacitance only) and the other blocks as schematics. Each row is
judged at the five locked corners (tt, slow, slow_cold, fast, fast_hot), and the worst corner is
named. signoff's own table marks these figures as schematic, since four blocks stay schematics.
The datasheet, `doc/datasheet.rst`, gives minimum, typical and maximum of each row with its
source and run, the main plots, and the model's records.

| Row | Limit | tt | Worst | Worst corner | Source | Status |
| --- | --- | --- | --- | --- | --- | --- |
| function_tt, vout | 0.8955 to 0.9045 V | 0.9001 V | 0.9001 V | tt | extracted first stage | met |
| function, vout | 0.8955 to 0.9045 V | 0.9001 V | 0.9026 V | fast_hot | extracted first stage | met |
| noise, 1 kHz to 1 MHz | at most 20 uVrms | 8.58 uVrms | 11.53 uVrms | slow | extracted first stage | met |
| noise_stretch | at most 12 uVrms | 8.58 uVrms | 11.53 uVrms | slow | extracted first stage | met (stretch, held by a goal) |
| dc_gain | at least 70 dB | 89.6 dB | 73.1 dB | fast_hot | extracted first stage | met |
| phase_margin | at least 55 deg | 69.2 deg | 63.5 deg | fast | extracted first stage | met |
| gain_margin | at least 10 dB | 18.9 dB | 16.1 dB | slow_cold | extracted first stage | met |
| settling, 100 mV step to 0.1 % | at most 1000 ns | 326 ns | 393 ns | slow | extracted first stage | met |
| wakeup | at most 5 us | 3.02 us | 3.46 us | slow_cold | extracted first stage | met |
| offset_sigma, 30 samples | at most 3 mV | 0.613 mV | 0.616 mV | fast | extracted first stage | met |
| supply_current (tt only) | at most 0.8 mA | 0.587 mA | 0.587 mA | tt | extracted first stage | met |
| powerdown_current (fast at 125 C only) | at most 1 uA | | 0.711 uA | fast, 125 C | extracted first stage | met |
| psrr_stretch, 100 kHz | at least 40 dB | 38.6 dB | 34.4 dB | slow | extracted first stage | missed (stretch) |
| model_noise | at most 1 dB | 0.181 dB | 0.283 dB | fast | model against the extracted first stage | met |
| no_bias_vout (project) | at most 50 mV | 0.0002 mV | 0.073 mV | fast_hot | extracted first stage | met |
| no_bias_supply (project) | at most 5 uA | 0.031 uA | 2.39 uA | fast_hot | extracted first stage | met |
| late_bias (project) | at most 5 us | 3.05 us | 3.47 us | slow_cold | extracted first stage | met |

Both configurations also hold the design's own goal of 73 dB DC gain at every corner, above the
specification's 70 dB, so that the gain window cannot shrink unseen, and the nonquil configuration
holds the stretch noise row at every corner with a goal of 12 uVrms. The same day's `signoff run
signoff/folded_cascode.toml` ends SIGNOFF PASS. The crossings of the specification's ranges, run
once outside CI with `make crossings`, are in the design notes (Crossings); they were last run on
the stage at half its current. The sizing report (`make size`, schematic) predicts each stack's
V_D1 within 2.5 % of the headroom testbench's at every corner, gives each stack's margin as run
(5.09 phi_t or more at tt, 4.60 or more at every corner) and fails under 4.5 phi_t. The headroom
testbench gives every cascoded and cascode device 54 mV or more above the V_DSsat of the kit's
model except M2n at slow, which keeps 36 mV (datasheet, Cascode bias). The M3 feeds follow the
cascode branch through a replica of half the stage in the bias block.

The first stage runs at twice the current of the first release at the same inversion levels,
with the divider at 1.5 kOhm units and Cc at 12.5 pF, for the stretch noise row (design notes,
The doubled first stage). The stretch supply-rejection row stays missed at 34.4 dB at slow after
three recorded attempts (design notes, Supply rejection at 100 kHz). The DC gain at fast_hot
holds the 73 dB goal by 0.12 dB, and by 0.03 dB with the wire resistance of `make rc`.

Against the first stage's schematic, the extraction of the doubled stage costs the loop 4.1
degrees of phase margin at fast (64.4 against 68.5 degrees in `signoff sim` runs of the loop
testbench on 2026-12-26), mostly from about 710 fF of wiring on each folding node. The function,
settle and supply testbenches start from the operating point with pd low, which dynamic gmin
stepping finds at all five corners. The wakeup testbench starts in power-down, 1 us before
release, and needs ngspice's transient fallback at slow_cold.

The last line of both whole runs is SIGNOFF PASS. The two stretch rows are printed as missed and
gate nothing. `signoff/pending` is empty. The extraction lumps each rail's diffusion on one
dummy and writes zero areas on the others (design notes, Junction areas of the extracted
devices), and `make diffusion` fails when a zero area lies on any other device.

Four circuit faults are planted, and `signoff run` checks that each one makes its row fail.

| Fault | Slip | Row that must fail |
| --- | --- | --- |
| `tests/faults/divider_exchanged.patch` | Rf and Rg exchanged, so the gain is 3 | function_tt |
| `tests/faults/bias_gate_exchanged.patch` | the gates of the ibias transmission gate exchanged, so the bias never starts after release | wakeup |
| `tests/faults/divider_unit_long.patch` | the divider units drawn 228 um long for 22.8 um, so Rf parallel Rg grows tenfold and the feedback pole falls near the crossover | phase_margin |
| `tests/faults/bias_gate_on_hold.patch` | the ibias transmission gate driven by hold, the internal power-down, in place of pd, so it blocks the current that the bias-presence detector waits for | late_bias |

The buffer contains no synthesised logic, so the specification's logic testbench, reset test,
slack rows and logic fault do not apply.

## Model

`model/nonquil.py` states the buffer's figures as equations of each block's small-signal
parameters: the input-referred noise density (the first stage's white and flicker terms, the
divider's 4kT (Rf parallel Rg), and the output stage's noise referred back through the first
stage's gain), its integral from 1 kHz to 1 MHz, the loop, gain error, output offset (mean, and
sigma from the kit's mismatch coefficients), and the settling of a step as slewing followed by
the linear loop. The parameters come from `benches/model_bench.py`, the command testbench
`model`, which runs each block at the corner through signoff's header and netlist and measures
it at its ports. No block is biased from a run of the whole buffer.

| Block run | Bias | Parameters |
| --- | --- | --- |
| feedback | top driven at 0.9 V, 1.5 times the 0.6 V reference | beta, Rf parallel Rg, input resistance |
| output_stage | loaded by the divider and 10 pF, out1 swept to the level that puts vout at 0.9 V | gm6, R2, Cin2, C2, Cc, Rz, noise fit, sink current |
| folded_cascode | both inputs at 0.6 V, out1 held at the output stage's level through 1 kOhm, inn swept to where the stage needs no current at out1 | gm1, R1, C1, noise fit, slewing current, p3, Cin1, Vos1 as inn - vin at that point, gm and drain current of each side of the input pair, M1p and M1n |

The testbench finds the devices of each matched side by their nets in the netlist that signoff
simulates, which also gives their gate area. It then runs the transistor `.noise` and operating
point of the whole buffer for comparison only. Three figures are predictions of the blocks alone:

- The noise is compared with the whole buffer's `.noise` as `noise_error_db`, which the
  model_noise row holds within 1 dB.
- The mean offset, (vin + Vos1) / beta - 1.5 vin, is compared with vout - 1.5 vin of the whole
  buffer (`transistor_offset_mv`), which the offset testbench without mismatch gives as well.
- The offset sigma takes the kit's Pelgrom coefficients over each side's gate area, refers each
  side's threshold and current mismatch to the input through the pair's own gm, and adds the
  rppd divider's ratio mismatch. It is compared with the offset_sigma row's 30 fixed-seed samples.

| Corner | Noise, model (uVrms) | Noise, transistors (uVrms) | Error (dB) | Mean offset, model (mV) | Mean offset, transistors (mV) | Sigma, model (mV) | Sigma, 30 samples (mV) | 90 % interval of sigma from the samples (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 8.400 | 8.577 | 0.181 | 0.0673 | 0.0672 | 0.693 | 0.613 | 0.506 to 0.784 |
| slow | 11.372 | 11.532 | 0.121 | 1.4137 | 1.4133 | 0.697 | 0.610 | 0.504 to 0.781 |
| slow_cold | 7.137 | 7.318 | 0.217 | -0.9942 | -0.9941 | 0.691 | 0.612 | 0.506 to 0.784 |
| fast | 6.521 | 6.737 | 0.283 | -0.2342 | -0.2343 | 0.690 | 0.616 | 0.508 to 0.788 |
| fast_hot | 10.749 | 10.950 | 0.160 | 2.6509 | 2.6498 | 0.696 | 0.612 | 0.506 to 0.784 |

Every column comes from the whole `signoff run signoff/nonquil.toml` on 2026-12-26, with the
extracted first stage: the model testbench at each corner, and the offset testbench's 30
fixed-seed samples for the sigma (the offset_sigma row in Results). The mean offsets agree
within 1.1 uV at every corner. Thirty samples bound a sigma only loosely: with 29 degrees of
freedom, the true sigma lies between 0.83 and 1.28 times the samples' own with 90 % confidence
(chi-square quantiles 17.71 and 42.56). The last column gives that interval. The model's sigma
(0.69 to 0.70 mV) lies inside it at every corner in this run, 12 to 14 % above the samples' own,
and the five corners share their seeds, so they are not five separate checks. Each change of the
netlist moves which mismatch draws fall on the first stage's devices (design notes, Offset
samples redrawn by the detector), and earlier runs of the stage at half its size put the model
both below and above the samples' interval, so 30 samples cannot place the model's error closer
than that. The noise fits of the same run leave an rms error under 1.0 % for the first stage and 1.7
to 3.8 % for the output stage (datasheet, Model).

`make records` runs the model testbench at the five corners and writes the model's records to
`build/model`: the noise spectrum of each term from 10 Hz to 10 MHz, settling against output step
size from 1 mV to 200 mV, and the gain error over the corners. `make headroom_mismatch` runs the
headroom testbench over 30 mismatch samples at tt and prints the spread of V_D1 in the three stacks
beside the spread that the cascode bias paper measured. The datasheet gives both records.

## Layout

folded_cascode is drawn by `layout/folded_cascode.py` from the kit's PCells and is 242.6 um by
195.8 um inside its prBoundary (189/0), which encloses every shape, the n-well included. The NMOS
rows sit over the substrate at the bottom and the PMOS rows above them in one n-well, with a gap
of 7 um between the two regions. Every row has a dummy at each end, and the rows are centred on
one axis. After every two rows a tie row runs under a wide Metal2 rail, so no device lies more
than one row from a substrate or n-well tie. The source, drain and gate tracks of each row run on
Metal2 over it and join Metal3 trunks in a channel on the west side. The header and both footers
sit at the channel's end of their rows. The unit sizes and counts are taken from the script's
`UNITS` and `COUNTS` tables, and any even count a side, any N from 2 to 6 and any M2n count from
16 to 32 can be drawn. M1p takes two units a row when its count a side is a multiple of four, and
one a row otherwise.

| Rows, bottom to top | Units | Placement |
| --- | --- | --- |
| tail | 12, four a row | tail footer at the west end of the last row |
| input pair | 20 a side in four rows | ABBA over BAAB |
| M1n | 8 a side in one row | ABBA repeated, mirror footer at the west end |
| M2n and M3n | 32 M2n, 4 M3n | M3n in the middle of the M2n row, same orientation, with a dummy in the middle when both counts are odd |
| M2p and M3p | 24 a side, 4 M3p | ABBA mirrored about the four M3p in the middle, header at the west end |
| M1p | 8 a side, two 32-finger units of one side a row | ABBAABBA from row to row |

Every net that carries a bias current is a Metal2 rail in each row where a device draws from it:
1.5 um for vdd, vss, vdd_fold, srct, tail, foot_mir, fold_n and fold_p, and 0.8 um for the
cascode branch's mir_in, mir_out and out1. Their trunks are as wide, and 2 um for vdd_fold, srct
and tail. Every change of layer is a via array. The drop of each net at the largest current that
it carries at any of the five corners is 0.85 mV at most (design notes, Rail drops).

The floorplan puts bias and power_down to the west, the output stage to the east, and vin and
the feedback divider to the south. Each port is a pin shape on Metal3 (30/2) under its label
(30/25), reaching the boundary on the side that faces its block.

| Port | Edge | Pin |
| --- | --- | --- |
| vdd, vss | west and east | the 3 um Metal3 rails of the PMOS and the NMOS region |
| ntail, pfold, icn, icp, pd_buf, pdb | west | 0.5 um Metal3 lines through the gap between the regions |
| out1 | east | a 0.5 um Metal3 line through the gap, from a trunk east of the rows |
| inp, inn | south | their trunks, run down to the bottom edge |

`make layout` stops without a GDS when one of its own checks fails:

- Every port has a labelled pin on its edge, and no shape lies outside the boundary.
- No net drops 1 mV or more. `layout/drops.py` solves each net's drawn wires and cuts with the
  sheet and via resistances of the kit's Magic extraction table, and the table is printed.
- Every matched set shares its centroid within 5 nm in the written GDS. `layout/centroids.py`
  traces the GDS with the klayout module and groups the transistors by the nets that their
  gate and stripes reach: the two sides of the input pair, M1p, M1n and M2p, each M3 stack
  against its M2 group (one row and orientation), and the tail under the input pair in x.

![folded_cascode](doc/folded_cascode.png)

`signoff/folded_cascode.toml` judges the drawn stage alone, with the other blocks as schematics.

| Check | Result |
| --- | --- |
| DRC, the kit's KLayout deck | no violation |
| LVS, Magic and netgen | 175 devices and 11 ports match |
| Fingers, `make fingers` | every finger of the 21 device groups in the extracted netlist |
| LU.b and wide-metal spacing, `make rules` | pass, N+ at most 9.5 um from a tie, Metal2 0.3 um beside its wide rails |
| Extraction, capacitance only | 5443 fF of wiring, about 710 fF on each folding node |
| dc_gain | 73.1 dB at fast_hot, 96.0 dB at fast |
| Layout faults | `tests/faults/input_drain_crossed.patch` ties one input unit's drain to the other side, and `make layout` stops; `tests/faults/footer_gate_crossed.patch` gives the tail footer the gate ntail, and lvs fails |

LVS merges parallel devices within 1 %, so it would pass one missing finger of a 256-finger
group. `layout/fingers.py` counts the fingers of every group (model, gate, bulk, both ends, finger
width and length) in the netlist that signoff extracts, against the schematic's instances times
ng, and `make fingers` runs it in CI after the sign-off runs.

## Files

| Path | Contents |
| --- | --- |
| `circuits/` | One hand-written subcircuit per block (bias, folded_cascode, output_stage, power_down, feedback) and the two levels above them in `nonquil.spice` |
| `benches/` | ngspice testbenches, one per figure (and the glitch and bias_threshold testbenches behind the datasheet's account of a short pd pulse and the bias-presence detector's threshold), the script that times them (`times.py`), the supply, bench bias and load that they all include (`bench.spice`), the Python measurements that they call, and the model's testbench with its decks in `model_decks/` |
| `model/` | The Python model of the buffer, its parameter file reader, the kit's mismatch coefficients, and the records script |
| `sizing/` | gm/ID table generation, ACM parameter extraction, the sweep of the series stacks (`stacks.py`, run by `stack_sweep.py`), the cascode-bias solver, every size and budget (`design.py`), the sizing report and the V_D1 spread over mismatch |
| `signoff/` | The sign-off configuration, the locked limits and corners, and `pending` |
| `layout/` | The gdstk script that draws folded_cascode from the kit's PCells into `build/gds/folded_cascode.gds`, its rail drop solver (`drops.py`) and centroid check (`centroids.py`, `matching.py`), the script that renders it to `doc/folded_cascode.png`, `rules.py`, which measures two of the kit's rules on a GDS, `fingers.py`, which counts the extracted fingers, `diffusion.py`, which checks the extracted junction areas, and `make rc`'s configuration and comparison (`rc.toml`, `rc.py`) |
| `crossings/` | The configuration of the crossings outside CI and the script that tables their results |
| `tests/` | pytest tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | The datasheet, its generated table of characteristics and the scripts that make it and the plots, the plots, the design review table and the design notes |

## Layout rules

`layout/rules.py` measures two of the kit's rules on a GDS, in addition to the kit's DRC that
signoff runs. It is run with `$PYTHON_EXE`, which has the klayout module:

```
$PYTHON_EXE layout/rules.py build/gds/folded_cascode.gds [TOP_CELL]
```

The top cell is the one named as the file unless another is given, and it is flattened. The
substrate is what lies outside NWell and PWell:block. N+ active is Activ outside pSD and
nSD:block, and a substrate tie is Activ inside pSD.

| Rule | Layers | Requirement |
| --- | --- | --- |
| LU.b | Activ, pSD, nSD:block, NWell, PWell:block | Every part of N+ active in the substrate lies within 20 um of a substrate tie |
| M1.e | Metal1 | 0.22 um beside a line wider than 0.3 um over a parallel run above 1 um |
| M2.e to M5.e | Metal2 to Metal5 | 0.24 um beside a line wider than 0.39 um over a run above 1 um |
| M1.f to M5.f | Metal1 to Metal5 | 0.6 um beside a line wider than 10 um over a run above 10 um |
| TM2.bR | TopMetal2 | 5 um beside a line wider than 5 um over a run above 50 um |

One line is printed per rule. For LU.b it gives the largest distance from N+ active to its
nearest tie, which may read up to 4 nm long at 20 um because the tie is grown by a polygon
inside the circle. For each spacing rule it gives the smallest space beside a wide line over a long enough
run, up to five times the rule, or states that no line is wide enough. Each violation is listed
with its place. The exit code is 0 when every rule passes, 1 on a violation and 2 when the
layout cannot be checked (a missing, empty or unreadable file, no such top cell, or no N+
active or no tie in the substrate).

Two 0.4 um Metal1 lines 0.215 um apart, or two 10.5 um Metal2 lines 0.595 um apart, pass the
metal1 and metaln tables of the kit's KLayout deck. Its separation check is shielded, and the
edge of one wide line then hides the other. The deck's rules for the upper metals and
TopMetal2 are written the same way. This script checks with shielding off and flags such pairs.

The tests in `tests/test_rules.py` first run `tests/cases/make_rules_cases.py`, which writes
small layouts of known answer into `tests/cases/rules/`. These GDS files are not committed.

`make crossings` is not part of CI. It runs the function, openloop, loop, noise, settle,
wakeup and powerdown testbenches once at each corner of `crossings/crossings.toml` on three
cores. Those corners cross ss and ff transistors with the opposite passives at 1.08 V and both
temperature ends, tt transistors with each passive corner, ss with wcs passives at 1.32 V and
125 C, and the skewed sf and fs transistors with both passive corners at 1.08 V and both
temperature ends. `crossings/table.py` then prints one reStructuredText table with every figure
judged against its row. The powerdown row keeps its own temperature of 125 C at every crossing.
The target fails when a value is missing or unreadable and when any value misses its row.

## Tools

ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with
numpy, pytest, gdstk and matplotlib, `$PYTHON_EXE` with the klayout module, gdstk and matplotlib, GNU make and patch,
and `signoff`, the sign-off command of this machine. Only the last line SIGNOFF PASS of
`signoff run` is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.
