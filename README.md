# Nonquil

Nonquil is a low-noise reference buffer hard macro for IHP SG13G2. It takes a 0.6 V reference
at `vin` and drives 0.9 V at `vout` into the 10 pF sampling network of a housekeeping ADC, with
a gain of 1.5 set by an rppd divider. Its integrated input noise from 1 kHz to 1 MHz is held
under 20 uVrms. It runs on sg13_lv devices from 1.08 to 1.32 V and -40 to 125 C, takes a 10 uA
bias current from the chip, and has a power-down pin that parks the output at vss.

The amplifier is a two-stage Miller design. An NMOS-input folded cascode with PMOS folding
drives a PMOS common-source stage compensated by Cc and Rz. Every cascode gate is set by a single
diode-connected transistor of N series unit devices against cascode devices of M parallel
units, sized by the ACM cascode bias method (P. Aguirre and F. Silveira, "Bias Circuit Design
for Low-Voltage Cascode Transistors", SBCCI 2006, Sections 3 and 4) with A = 20 and a margin
of 4 thermal voltages. `sizing/acm.py` solves the method's design equation, and
`sizing/size.py` prints every device size from gm/ID tables made in ngspice.

```
            ibias (10 uA)                          pd
              |                                    |
        +-----v------+                      +------v------+
        |    bias    |<--- gate lines ------| power_down  |---- parks vout
        +--+---+---+-+                      +------+------+
   ntail   |   |   |  pfold, icn, icp              |
        +--v---v---v--------+   out1   +-----------v------+
 vin -->| folded_cascode    |--------->| output_stage     |--+--> vout
        | (inp)      (inn)  |<-Cc,Rz---| (PMOS CS, sink)  |  |   10 pF
        +------------^------+          +------------------+  |
                     | fb                                    |
                     +-------------[ feedback: Rf, Rg ]------+
```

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

The figures below come from one whole `signoff run signoff/nonquil.toml` on the schematic with
estimated wire loads (no block is drawn yet). Each row is judged at the five locked corners (tt,
slow, slow_cold, fast, fast_hot), and the worst corner is named.

| Row | Limit | tt | Worst | Worst corner | Source | Status |
| --- | --- | --- | --- | --- | --- | --- |
| function_tt, vout | 0.8955 to 0.9045 V | 0.9001 V | 0.9001 V | tt | schematic | met |
| function, vout | 0.8955 to 0.9045 V | 0.9001 V | 0.9021 V | fast_hot | schematic | met |
| noise, 1 kHz to 1 MHz | at most 20 uVrms | 12.15 uVrms | 16.24 uVrms | slow | schematic | met |
| noise_stretch | at most 12 uVrms | 12.15 uVrms | 16.24 uVrms | slow | schematic | missed (stretch) |
| dc_gain | at least 70 dB | 89.0 dB | 71.3 dB | fast_hot | schematic | met |
| phase_margin | at least 55 deg | 77.1 deg | 70.5 deg | fast_hot | schematic | met |
| gain_margin | at least 10 dB | 19.6 dB | 17.8 dB | slow_cold | schematic | met |
| settling, 100 mV step to 0.1 % | at most 1000 ns | 438 ns | 563 ns | slow | schematic | met |
| wakeup | at most 5 us | 1.63 us | 1.90 us | slow_cold | schematic | met |
| offset_sigma, 30 samples | at most 3 mV | 1.21 mV | 1.22 mV | slow_cold | schematic | met |
| supply_current (tt only) | at most 0.8 mA | 0.492 mA | 0.492 mA | tt | schematic | met |
| powerdown_current (fast at 125 C only) | at most 1 uA | | 0.853 uA | fast, 125 C | schematic | met |
| psrr_stretch, 100 kHz | at least 40 dB | 36.3 dB | 31.4 dB | slow | schematic | missed (stretch) |
| model_noise | at most 1 dB | | | | model | not built, pending |

The dc_gain, phase_margin, gain_margin and model_noise rows must also be shown with the extracted
first stage, which is not drawn yet. Everything that is not built or not met stands in
`signoff/pending`, which CI prints. The last line of the run is SIGNOFF OPEN, because the model
row is pending.

Two circuit faults are planted, and `signoff run` checks that each one makes its row fail.
`tests/faults/divider_exchanged.patch` exchanges Rf and Rg, which must fail function_tt.
`tests/faults/bias_gate_exchanged.patch` exchanges the gates of the ibias transmission gate, so
the bias never starts after release, which must fail wakeup. The buffer contains no synthesised logic, so
the specification's logic testbench, reset test, slack rows and logic fault do not apply.

## Files

| Path | Contents |
| --- | --- |
| `circuits/` | One hand-written subcircuit per block (bias, folded_cascode, output_stage, power_down, feedback) and the two levels above them in `nonquil.spice` |
| `benches/` | ngspice testbenches, one per figure, the supply, bench bias and load that they all include (`bench.spice`), and the Python measurements that they call |
| `sizing/` | gm/ID table generation, ACM parameter extraction, the cascode-bias solver and the sizing report |
| `signoff/` | The sign-off configuration, the locked limits and corners, and `pending` |
| `layout/` | The layout scripts, and `rules.py`, which measures two of the kit's rules on a GDS |
| `crossings/` | The configuration of the crossings outside CI and the script that tables their results |
| `tests/` | pytest tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | The design review table and the design notes |

## Running

On a fresh machine, from the repository root:

```
bash .ci/install
make ci
```

The first command installs the system and Python packages. The second builds the gm/ID
tables, prints the sizing report, runs the tests (`make test`, pytest), draws the folded
cascode (`make layout`) and measures two of the kit's rules on its GDS (`make rules`), runs the function
testbench at tt (`make sim`, the main job, which prints vout), prints the headroom testbench at
every corner (`make headroom`), runs `signoff run` on every configuration in `signoff/` and prints
`signoff/pending`. `.ci/run` runs both commands with an empty HOME and prints its wall time. In a
clean clone on 8 cores it took 100 s.

`make powerdown_paths` is not part of CI. It runs the schematic at the fast corner at 125 C
with pd high and prints the current of each leakage path where it leaves vdd or the ibias pin,
and the share of the power-down current that the named paths carry. It fails when that share
is under 90 %.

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
`make crossings` is not part of CI either. It runs the function, openloop, loop, noise, settle,
wakeup and powerdown testbenches once at each corner of `crossings/crossings.toml` on three
cores. Those corners cross ss and ff transistors with the opposite passives at 1.08 V and both
temperature ends, tt transistors with each passive corner, ss with wcs passives at 1.32 V and
125 C, and the skewed sf and fs transistors with both passive corners at 1.08 V and both
temperature ends. `crossings/table.py` then prints one reStructuredText table with every figure
judged against its row. The powerdown row keeps its own temperature of 125 C at every crossing.
The target fails when a value is missing or unreadable and when any value misses its row.

## Tools

ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with
numpy, pytest and gdstk, `$PYTHON_EXE` with the klayout module and gdstk, GNU make and patch,
and `signoff`, the sign-off command of this machine. Only the last line SIGNOFF PASS of
`signoff run` is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.
