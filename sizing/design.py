from dataclasses import dataclass

from sizing.unit import Unit

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
DESIGN_CORNER = "tt"
A = 20
MARGIN_PHIT = 5


@dataclass(frozen=True)
class Device:
    block: str
    names: tuple
    device: str
    w: float
    l: float
    ng: int
    units: int
    current: float
    reason: str

    @property
    def width(self):
        return self.w * self.units


@dataclass(frozen=True)
class Stack:
    """A cascode pair M1, M2 and the diode M3 of N series units of the M2 unit."""
    name: str
    cascoded: Device
    cascode: Device
    diode_block: str
    diode_prefix: str
    diode_current: float

    @property
    def unit(self):
        return Unit(self.cascode.device, self.cascode.w, self.cascode.l, self.cascode.ng)


# budgets: first stage 160 uA, output stage 380 uA, bias 37 uA from vdd besides the bench current
REFERENCE = 10e-6
TAIL = 120e-6
# each folding-source unit gives 9.25 uA at its 0.22 V drain against 33 reference fingers at 10 uA
# (headroom, tt)
FOLDING = 74.0e-6
BRANCH = FOLDING - TAIL / 2
SINK = 18 * REFERENCE
DIVIDER = 200e-6
OUTPUT = SINK + DIVIDER

# the replica of half the stage at 30 of its 256 folding fingers and 7 of its 60 tail fingers
REPLICA_FOLDING = 30 / 32 * FOLDING / 8
REPLICA_TAIL = 7 / 10 * REFERENCE
REPLICA = REPLICA_FOLDING - REPLICA_TAIL
START = 1.18e-6

# a tenth of the reference in the bias-presence detector
DETECTOR = REFERENCE / 10

# feeds of the cascode-bias diodes, each set so that the diode's N lands on the 5 phi_t margin at
# tt. Every feed's budget is its current in the headroom testbench at tt.
ICP_FEED = 5.6e-6
ICN_FEED = 5.42e-6
ICN_REPLICA_SHARE = 1.05e-6
NCAS_SINK = 5.1e-6
NCAS_FEED = 5.2e-6

# every stack's margin as run, at every corner, stays at or above this floor
MARGIN_FLOOR_PHIT = 4.5

INPUT_PAIR = Device("folded_cascode", ("xmia", "xmib"), NMOS, 20, 2, 4, 20, TAIL / 2,
                    "800 um2 a side for flicker, i_f near 1.5")
TAIL_SOURCE = Device("folded_cascode", ("xmt",), NMOS, 50, 4, 10, 12, TAIL,
                     "twelve reference units, long so the current holds at 0.45 V drain")
FOLDING_SOURCE = Device("folded_cascode", ("xm1pa", "xm1pb"), PMOS, 256, 2.5, 32, 8, FOLDING,
                        "5120 um2 a side for flicker, i_f near 2 for headroom")
PMOS_CASCODE = Device("folded_cascode", ("xm2pa", "xm2pb"), PMOS, 8, 1, 2, 24, BRANCH,
                      "weak inversion for a low V_DSsat")
MIRROR = Device("folded_cascode", ("xm1na", "xm1nb"), NMOS, 9, 3, 2, 8, BRANCH,
                "i_f near 4, a lower V_D1 while the plain diode keeps its V_DS when fast and hot")
NMOS_CASCODE = Device("folded_cascode", ("xm2n",), NMOS, 8, 4, 1, 32, BRANCH,
                      "output side only, long for gm/gds, the input side is a plain diode")
PFOLD_SINK = Device("bias", ("xmbs1",), NMOS, 50, 4, 10, 1, REFERENCE,
                    "one tail unit at the reference current")
PFOLD_CASCODE = Device("bias", ("xmbka",), NMOS, 5, 4, 1, 10, REFERENCE,
                       "one tail finger a unit, ten in parallel")

STACKS = (
    Stack("pmos", FOLDING_SOURCE, PMOS_CASCODE, "folded_cascode", "xm3p", ICP_FEED),
    Stack("nmos", MIRROR, NMOS_CASCODE, "folded_cascode", "xm3n", ICN_FEED),
    Stack("bias", PFOLD_SINK, PFOLD_CASCODE, "bias", "xmb3", NCAS_FEED),
)

DEVICES = (
    INPUT_PAIR, TAIL_SOURCE, FOLDING_SOURCE, PMOS_CASCODE, MIRROR, NMOS_CASCODE, PFOLD_SINK, PFOLD_CASCODE,
    Device("bias", ("xmbd",), NMOS, 50, 4, 10, 1, REFERENCE, "one tail unit, the reference diode"),
    Device("bias", ("xmbp",), PMOS, 264, 2.5, 33, 1, REFERENCE,
           "33 folding-source fingers at the reference current, for a 7 uA branch"),
    Device("bias", ("xmrp",), PMOS, 240, 2.5, 30, 1, REPLICA_FOLDING, "30 folding-source fingers, the replica's"),
    Device("bias", ("xmri",), NMOS, 45, 2, 9, 1, REPLICA_TAIL, "9 input fingers on vin, the replica's"),
    Device("bias", ("xmrt",), NMOS, 35, 4, 7, 1, REPLICA_TAIL, "7 tail fingers, the replica's"),
    Device("bias", ("xmrc",), PMOS, 8, 1, 2, 3, REPLICA, "3 M2p units on icp, the replica's cascode"),
    Device("bias", ("xmrd",), NMOS, 25, 8, 5, 1, REPLICA, "the replica's diode, long against V_DS"),
    Device("bias", ("xmfp",), NMOS, 10, 8, 2, 6, (ICP_FEED - START) * 12 / 13,
           "13 fingers on the replica diode's 5, the M3p feed"),
    Device("bias", ("xmfpodd",), NMOS, 5, 8, 1, 1, (ICP_FEED - START) / 13, "the 13th finger"),
    Device("bias", ("xmbs2",), NMOS, 5, 4, 1, 1, START, "one tail finger from ntail, the replica's start"),
    Device("bias", ("xmfn",), NMOS, 25, 8, 5, 1, REPLICA, "the replica diode copied for the M3n feed"),
    Device("bias", ("xmqd",), PMOS, 40, 4, 5, 1, REPLICA, "pmos diode of the M3n feed's replica share"),
    Device("bias", ("xmbq1",), PMOS, 16, 4, 2, 1, ICN_REPLICA_SHARE * 2 / 3, "replica share of the M3n feed"),
    Device("bias", ("xmbq2",), PMOS, 8, 4, 1, 1, ICN_REPLICA_SHARE / 3, "replica share of the M3n feed"),
    Device("bias", ("xmbf",), PMOS, 112, 2.5, 14, 1, ICN_FEED - ICN_REPLICA_SHARE,
           "14 folding-source fingers, the pfold share of the M3n feed"),
    Device("bias", ("xmbs3",), NMOS, 20, 4, 4, 1, NCAS_SINK,
           "four fingers of the tail unit, the ncas feed, 28 % over their density at 0.83 V"),
    Device("bias", ("xmbr", "xmbt"), PMOS, 104, 2.5, 13, 1, NCAS_SINK,
           "13 fingers of the folding-source unit, the ncas feed's mirror"),
    Device("output_stage", ("xm6",), PMOS, 75, 0.2, 15, 1, OUTPUT,
           "short for its threshold, V_SG inside the out1 window"),
    Device("output_stage", ("xm7",), NMOS, 450, 2, 90, 1, SINK,
           "18 reference units of W/L at half their length, for a lighter gate load"),
)

# minimum-length switches, sized by their drop and their leakage
SWITCHES = (
    Device("folded_cascode", ("xmhf",), PMOS, 80, 0.13, 16, 1, 2 * FOLDING + ICP_FEED, "header"),
    Device("folded_cascode", ("xmft",), NMOS, 20, 0.13, 4, 1, TAIL, "tail footer"),
    Device("folded_cascode", ("xmfm",), NMOS, 20, 0.13, 4, 1, 2 * BRANCH + ICN_FEED, "mirror footer"),
    Device("bias", ("xmfb",), NMOS, 8, 0.13, 2, 1,
           2 * REFERENCE + REPLICA_TAIL + 2 * REPLICA + ICP_FEED + NCAS_SINK + NCAS_FEED, "bias footer"),
    Device("bias", ("xmhb",), PMOS, 18, 0.13, 4, 1,
           REFERENCE + REPLICA_FOLDING + REPLICA + ICN_FEED + NCAS_SINK + NCAS_FEED, "bias header"),
    Device("bias", ("xmsd",), NMOS, 5, 0.13, 1, 1, REFERENCE, "reference drain switch"),
    Device("bias", ("xmsr",), NMOS, 2, 0.13, 1, 1, REPLICA, "replica diode drain switch"),
    Device("bias", ("xmsb",), NMOS, 1, 0.13, 1, 1, 0, "srcb bleeder"),
    Device("bias", ("xmcr", "xmct"), NMOS, 1, 0.13, 1, 1, 0, "replica clamps"),
    Device("bias", ("xmcq",), PMOS, 1, 0.13, 1, 1, 0, "replica clamp"),
    Device("bias", ("xmsin",), NMOS, 2, 0.13, 1, 1, REFERENCE, "ibias gate"),
    Device("bias", ("xmsip",), PMOS, 10, 0.13, 2, 1, REFERENCE, "ibias gate"),
    Device("bias", ("xmdm",), NMOS, 5, 4, 1, 1, DETECTOR, "one reference finger, the bias-presence detector"),
    Device("bias", ("xmdp",), PMOS, 0.15, 4, 1, 3, 0,
           "detector pull-up, three in series, nobias falls at 1.7 to 6.4 uA in the pin"),
    Device("output_stage", ("xmh6",), PMOS, 150, 0.13, 30, 1, OUTPUT, "M6 header"),
    Device("output_stage", ("xmf7",), NMOS, 40, 0.13, 8, 1, SINK, "M7 footer"),
    Device("power_down", ("xmi1p",), PMOS, 0.5, 0.13, 1, 1, 0, "pd inverter"),
    Device("power_down", ("xmi1n",), NMOS, 0.3, 0.13, 1, 1, 0, "pd inverter"),
    Device("power_down", ("xmi2p",), PMOS, 1, 0.13, 1, 1, 0, "pd buffer"),
    Device("power_down", ("xmi2n",), NMOS, 0.5, 0.13, 1, 1, 0, "pd buffer"),
    Device("power_down", ("xmcnt", "xmcns", "xmccn"), NMOS, 1, 0.13, 1, 1, 0, "gate-line clamps"),
    Device("power_down", ("xmcpf", "xmccp", "xmco1"), PMOS, 1, 0.13, 1, 1, 0, "gate-line clamps"),
    Device("power_down", ("xmcvo",), NMOS, 2, 0.13, 1, 1, 0, "output park"),
    Device("power_down", ("xmhpd",), PMOS, 0.5, 0.13, 1, 1, 0, "pd pull-up of nobias"),
    Device("power_down", ("xmh1p",), PMOS, 0.5, 0.13, 1, 1, 0, "hold inverter"),
    Device("power_down", ("xmh1n",), NMOS, 0.3, 0.13, 1, 1, 0, "hold inverter"),
    Device("power_down", ("xmh2p",), PMOS, 1, 0.13, 1, 1, 0, "hold buffer"),
    Device("power_down", ("xmh2n",), NMOS, 0.5, 0.13, 1, 1, 0, "hold buffer"),
)


def cascode_units():
    return {stack.name: stack.unit for stack in STACKS}
