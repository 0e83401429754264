import argparse
import sys
from dataclasses import dataclass

from sizing import acm
from sizing.devices import load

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


# budgets: first stage 80 uA, output stage 380 uA, bias 40 uA
REFERENCE = 10e-6
TAIL = 60e-6
FOLDING = 40e-6
BRANCH = FOLDING - TAIL / 2
SINK = 28 * REFERENCE
DIVIDER = 100e-6
OUTPUT = SINK + DIVIDER

INPUT_PAIR = Device("folded_cascode", ("xmia", "xmib"), NMOS, 20, 2, 4, 10, TAIL / 2,
                    "400 um2 a side for flicker, i_f near 1.5")
TAIL_SOURCE = Device("folded_cascode", ("xmt",), NMOS, 50, 4, 10, 6, TAIL,
                     "six reference units, long so the current holds at 0.45 V drain")
FOLDING_SOURCE = Device("folded_cascode", ("xm1pa", "xm1pb"), PMOS, 256, 2.5, 32, 4, FOLDING,
                        "2560 um2 a side for flicker, i_f near 2 for headroom")
PMOS_CASCODE = Device("folded_cascode", ("xm2pa", "xm2pb"), PMOS, 8, 1, 2, 12, BRANCH,
                      "weak inversion for a low V_DSsat")
MIRROR = Device("folded_cascode", ("xm1na", "xm1nb"), NMOS, 9, 3, 2, 2, BRANCH,
                "i_f near 8 so the diode keeps its V_DS when fast and hot")
NMOS_CASCODE = Device("folded_cascode", ("xm2n",), NMOS, 4, 2, 1, 8, BRANCH,
                      "output side only, the input side is a plain diode")

STACKS = (
    Stack("pmos", FOLDING_SOURCE, PMOS_CASCODE, "folded_cascode", "xm3p", REFERENCE),
    Stack("nmos", MIRROR, NMOS_CASCODE, "folded_cascode", "xm3n", REFERENCE),
)

DEVICES = (
    INPUT_PAIR, TAIL_SOURCE, FOLDING_SOURCE, PMOS_CASCODE, MIRROR, NMOS_CASCODE,
    Device("bias", ("xmbd", "xmbc", "xmbs1", "xmbk1", "xmbs2", "xmbk2"), NMOS, 50, 4, 10, 1, REFERENCE,
           "one tail unit at the reference current"),
    Device("bias", ("xmbp", "xmbq"), PMOS, 256, 2.5, 32, 1, REFERENCE,
           "one folding-source unit at the reference current"),
    Device("output_stage", ("xm6",), PMOS, 80, 0.2, 16, 1, OUTPUT,
           "short for its threshold, V_SG inside the out1 window"),
    Device("output_stage", ("xm7",), NMOS, 700, 2, 140, 1, SINK,
           "28 reference units of W/L at half their length, for a lighter gate load"),
)

# minimum-length switches, sized by their drop and their leakage
SWITCHES = (
    Device("folded_cascode", ("xmhf",), PMOS, 40, 0.13, 8, 1, 2 * FOLDING + REFERENCE, "header"),
    Device("folded_cascode", ("xmft",), NMOS, 10, 0.13, 2, 1, TAIL, "tail footer"),
    Device("folded_cascode", ("xmfm",), NMOS, 10, 0.13, 2, 1, 2 * BRANCH + REFERENCE, "mirror footer"),
    Device("bias", ("xmfb",), NMOS, 5, 0.13, 1, 1, 3 * REFERENCE, "bias footer"),
    Device("bias", ("xmhb",), PMOS, 8, 0.13, 2, 1, 2 * REFERENCE, "bias header"),
    Device("bias", ("xmsin",), NMOS, 2, 0.13, 1, 1, REFERENCE, "ibias gate"),
    Device("bias", ("xmsip",), PMOS, 10, 0.13, 2, 1, REFERENCE, "ibias gate"),
    Device("output_stage", ("xmh6",), PMOS, 100, 0.13, 20, 1, OUTPUT, "M6 header"),
    Device("output_stage", ("xmf7",), NMOS, 40, 0.13, 8, 1, SINK, "M7 footer"),
    Device("power_down", ("xmi1p",), PMOS, 0.5, 0.13, 1, 1, 0, "pd inverter"),
    Device("power_down", ("xmi1n",), NMOS, 0.3, 0.13, 1, 1, 0, "pd inverter"),
    Device("power_down", ("xmi2p",), PMOS, 1, 0.13, 1, 1, 0, "pd buffer"),
    Device("power_down", ("xmi2n",), NMOS, 0.5, 0.13, 1, 1, 0, "pd buffer"),
    Device("power_down", ("xmcnt", "xmcns", "xmccn"), NMOS, 1, 0.13, 1, 1, 0, "gate-line clamps"),
    Device("power_down", ("xmcpf", "xmccp", "xmco1"), PMOS, 1, 0.13, 1, 1, 0, "gate-line clamps"),
    Device("power_down", ("xmcvo",), NMOS, 2, 0.13, 1, 1, 0, "output park"),
)


def inversion(tables, device, corner):
    return tables.inversion_level(device.device, corner, device.width, device.l, device.current)


def solve_stack(tables, stack, corner=DESIGN_CORNER):
    i_f1 = inversion(tables, stack.cascoded, corner)
    i_f2 = inversion(tables, stack.cascode, corner)
    k = stack.cascode.current / stack.diode_current
    phi_t = tables.acm(stack.cascode.device, corner, stack.cascode.l).phi_t
    return acm.size_diode(i_f1, i_f2, A, MARGIN_PHIT, M=stack.cascode.units, k=k, phi_t=phi_t)


def diode_device(tables, stack):
    N = solve_stack(tables, stack).N
    unit = stack.cascode
    return Device(stack.diode_block, (stack.diode_prefix,), unit.device, unit.w, unit.l, unit.ng, N,
                  stack.diode_current, f"N series units of the {stack.cascode.names[0]} unit")


def design(tables):
    """Every sized device, with the M3 diodes solved from the tables."""
    return DEVICES + tuple(diode_device(tables, stack) for stack in STACKS) + SWITCHES


def report(tables, out=sys.stdout):
    print(f"device sizes at {DESIGN_CORNER}, widths and lengths in um", file=out)
    print(f"{'block':15s} {'instances':22s} {'w':>7s} {'l':>5s} {'ng':>4s} {'units':>5s} "
          f"{'I (uA)':>7s} {'i_f':>7s}  reason", file=out)
    diodes = {stack.diode_prefix for stack in STACKS}
    for device in design(tables):
        if device.names[0] in diodes:
            # N series units have N times the unit's inversion level
            level = device.units * tables.inversion_level(device.device, DESIGN_CORNER, device.w, device.l,
                                                          device.current)
        else:
            level = inversion(tables, device, DESIGN_CORNER)
        print(f"{device.block:15s} {','.join(device.names):22s} {device.w:7g} {device.l:5g} "
              f"{device.ng:4d} {device.units:5d} {device.current * 1e6:7.1f} {level:7.3g}  {device.reason}",
              file=out)

    print(f"\nACM cascode bias, A = {A}, margin {MARGIN_PHIT} phi_t", file=out)
    for stack in STACKS:
        solved = solve_stack(tables, stack)
        print(f"  {stack.name}: M = {stack.cascode.units}, N = {solved.N} (solved {solved.i_f3_solved:.1f}, "
              f"built {solved.i_f3:.1f}), V_DSsat1 {solved.vdssat1_phit:.2f} phi_t, "
              f"V_D1 {solved.vd1_phit:.2f} phi_t = {solved.vd1:.3f} V", file=out)
        for corner in tables.corners:
            i_f2 = inversion(tables, stack.cascode, corner)
            k = stack.cascode.current / stack.diode_current
            _, vd1_phit = acm.diode(i_f2, solved.N, stack.cascode.units, k)
            phi_t = tables.acm(stack.cascode.device, corner, stack.cascode.l).phi_t
            print(f"    {corner:10s} i_f1 {inversion(tables, stack.cascoded, corner):6.2f}  "
                  f"i_f2 {i_f2:6.2f}  V_D1 {vd1_phit * phi_t:.3f} V", file=out)

    print("", file=out)
    m6 = next(device for device in DEVICES if device.names == ("xm6",))
    tables.vsg_table(m6.width, m6.l, m6.current)


def main(argv=None):
    parser = argparse.ArgumentParser(description="print every device size of the buffer")
    parser.add_argument("--tables", default="build/tables")
    args = parser.parse_args(argv)
    report(load(args.tables))


if __name__ == "__main__":
    main()
