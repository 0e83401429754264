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
of 5 thermal voltages. `sizing/acm.py` solves the method's design equation, and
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

RESULTS_TABLE

## Files

| Path | Contents |
| --- | --- |
| `circuits/` | One hand-written subcircuit per block (bias, folded_cascode, output_stage, power_down, feedback) and the two levels above them in `nonquil.spice` |
| `benches/` | ngspice testbenches, one per figure, and the Python measurements that they call |
| `sizing/` | gm/ID table generation, ACM parameter extraction, the cascode-bias solver and the sizing report |
| `signoff/` | The sign-off configuration, the locked limits and corners, and `pending` |
| `tests/` | pytest tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | The design review table and the design notes |

## Running

On a fresh machine, from the repository root:

```
bash .ci/install
make ci
```

The first command installs the system and Python packages. The second builds the gm/ID
tables, prints the sizing report, runs the tests (`make test`, pytest), runs the function
testbench at tt (`make sim`, the main job, which prints vout), runs `signoff run` on every
configuration in `signoff/` and prints `signoff/pending`. `.ci/run` runs both commands with an
empty HOME and prints its wall time.

## Tools

ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with
numpy and pytest, GNU make and patch, and `signoff`, the sign-off command of this machine. Only
the last line SIGNOFF PASS of `signoff run` is signed off. SIGNOFF OPEN means that everything
that failed stands in `signoff/pending`.
