import argparse
import re
import sys
from pathlib import Path

from sizing import acm
from sizing.design import A, DESIGN_CORNER, DEVICES, MARGIN_FLOOR_PHIT, MARGIN_PHIT, STACKS, SWITCHES, Device
from sizing.devices import load
from sizing.stacks import SERIES, Stacks


def inversion(tables, device, corner):
    return tables.inversion_level(device.device, corner, device.width, device.l, device.current)


def solve_stack(tables, stack, corner=DESIGN_CORNER):
    i_f1 = inversion(tables, stack.cascoded, corner)
    i_f2 = inversion(tables, stack.cascode, corner)
    k = stack.cascode.current / stack.diode_current
    phi_t = tables.acm(stack.cascode.device, corner, stack.cascode.l).phi_t
    return acm.size_diode(i_f1, i_f2, A, MARGIN_PHIT, M=stack.cascode.units, k=k, phi_t=phi_t)


def target_drain_voltage(tables, stack, corner=DESIGN_CORNER):
    """V_DSsat1 plus the margin, in V, as equation 11 and the method set it."""
    phi_t = tables.acm(stack.cascode.device, corner, stack.cascode.l).phi_t
    return (acm.vdssat(inversion(tables, stack.cascoded, corner), A) + MARGIN_PHIT) * phi_t


def built_stack(tables, stacks, stack, corner=DESIGN_CORNER):
    """Fewest series units whose diode, as swept, puts V_D1 on the margin at the budgeted currents."""
    target = target_drain_voltage(tables, stack, corner)
    for count in SERIES:
        vd1 = stacks.drain_voltage(corner, stack.name, count, stack.diode_current,
                                   stack.cascode.current / stack.cascode.units)
        if vd1 >= target:
            return count, vd1
    raise acm.InputError(f"{stack.name}: no stack of up to {SERIES[-1]} units reaches {target:.3f} V")


def diode_device(tables, stacks, stack):
    N, _ = built_stack(tables, stacks, stack)
    unit = stack.cascode
    return Device(stack.diode_block, (stack.diode_prefix,), unit.device, unit.w, unit.l, unit.ng, N,
                  stack.diode_current, f"N series units of the {stack.cascode.names[0]} unit")


def design(tables, stacks):
    """Every sized device, with the M3 diodes solved from the swept stacks."""
    return DEVICES + tuple(diode_device(tables, stacks, stack) for stack in STACKS) + SWITCHES


SIMULATED = ("vd1_{}_v", "foot_{}_v", "diode_{}_ua", "branch_{}_ua")
CASCODE_DRAIN = {"pmos": "vsd_m2p_v", "nmos": "vds_m2n_v", "bias": "vds_mbka_v"}


def simulated(folder, corner):
    """Per stack V_D1, foot, diode and branch currents printed by the headroom testbench at corner."""
    logs = sorted(Path(folder, corner).rglob("run.log"))
    if len(logs) != 1:
        raise acm.InputError(f"expected one headroom run.log under {Path(folder, corner)}, found {len(logs)}")
    printed = {}
    for line in logs[0].read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            printed[match.group(1)] = match.group(2)
    found = {}
    for stack in STACKS:
        values = []
        for name in [pattern.format(stack.name) for pattern in SIMULATED] + [CASCODE_DRAIN[stack.name]]:
            if name not in printed:
                raise acm.InputError(f"{logs[0]}: {name} is not printed")
            try:
                values.append(acm.number(name, float(printed[name])))
            except ValueError:
                raise acm.InputError(f"{logs[0]}: {name} = {printed[name]} is not a number") from None
        vd1, foot, diode, branch, drain = values
        found[stack.name] = {"vd1": vd1, "foot": foot, "diode": diode * 1e-6,
                             "unit": branch * 1e-6 / stack.cascode.units, "drain": drain}
    return found


def report(tables, stacks, headroom=None, out=sys.stdout):
    """Print the sizes and the stacks; return every (stack, corner, margin) under the floor as run."""
    under = []
    print(f"device sizes at {DESIGN_CORNER}, widths and lengths in um", file=out)
    print(f"{'block':15s} {'instances':22s} {'w':>7s} {'l':>5s} {'ng':>4s} {'units':>5s} "
          f"{'I (uA)':>7s} {'i_f':>7s}  reason", file=out)
    diodes = {stack.diode_prefix for stack in STACKS}
    for device in design(tables, stacks):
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
        N, vd1 = built_stack(tables, stacks, stack)
        k = stack.cascode.current / stack.diode_current
        print(f"  {stack.name}: M = {stack.cascode.units}, k = {k:.2f}, N = {N} from the swept stacks "
              f"(V_D1 {vd1:.3f} V against {target_drain_voltage(tables, stack):.3f} V); equation 17 with "
              f"the unit's parameters gives N = {solved.N} (solved i_f3 {solved.i_f3_solved:.1f}, "
              f"built {solved.i_f3:.1f})", file=out)
        print(f"    {'corner':10s} {'target':>7s} {'eq. 17':>7s} {'swept':>7s} {'as run':>7s} {'run':>7s} "
              f"{'error':>7s} {'margin':>7s}   V_D1 in V; 'as run' takes the currents, foot and M2's V_DS of the "
              f"headroom run, and the margin is the run's V_D1 over V_DSsat1 in phi_t", file=out)
        for corner in tables.corners:
            i_f2 = inversion(tables, stack.cascode, corner)
            _, vd1_phit = acm.diode(i_f2, N, stack.cascode.units, k)
            phi_t = tables.acm(stack.cascode.device, corner, stack.cascode.l).phi_t
            swept = stacks.drain_voltage(corner, stack.name, N, stack.diode_current,
                                         stack.cascode.current / stack.cascode.units)
            line = (f"    {corner:10s} {target_drain_voltage(tables, stack, corner):7.3f} {vd1_phit * phi_t:7.3f} "
                    f"{swept:7.3f}")
            if headroom is not None:
                run = simulated(headroom, corner)[stack.name]
                predicted = stacks.drain_voltage(corner, stack.name, N, run["diode"], run["unit"], run["foot"],
                                                 run["drain"])
                margin = run["vd1"] / phi_t - acm.vdssat(inversion(tables, stack.cascoded, corner), A)
                line += (f" {predicted:7.3f} {run['vd1']:7.3f} {100 * (predicted / run['vd1'] - 1):+6.1f}%"
                         f" {margin:7.2f}")
                if not margin >= MARGIN_FLOOR_PHIT:
                    under.append((stack.name, corner, margin))
            print(line, file=out)

    print("", file=out)
    m6 = next(device for device in DEVICES if device.names == ("xm6",))
    tables.vsg_table(m6.width, m6.l, m6.current)

    if headroom is not None:
        if under:
            found = ", ".join(f"{name} at {corner} ({margin:.2f})" for name, corner, margin in under)
            print(f"\nmargin as run under the floor of {MARGIN_FLOOR_PHIT} phi_t: {found}", file=out)
        else:
            print(f"\nmargin as run at or above the floor of {MARGIN_FLOOR_PHIT} phi_t in every stack at every corner",
                  file=out)
    return under


def main(argv=None):
    parser = argparse.ArgumentParser(description="print every device size of the buffer")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--headroom", help="folder of headroom runs, one subfolder a corner, for V_D1 as run")
    args = parser.parse_args(argv)
    under = report(load(args.tables), Stacks(args.tables), args.headroom)
    return 1 if under else 0


if __name__ == "__main__":
    sys.exit(main())
