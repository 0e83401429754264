import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import (LIVE_WINDOW, MeasureError, NotEstablished, average, check_step, check_steady, check_window,
                     contributors, glitch_recovery, held_state, late_bias_time, margins, middlebrook, instances,
                     overshoot, parallel_units, read_table, settling_time, steady_average, step_edges, step_pair,
                     step_settling, value_at, wakeup_time)

SHOWN_CONTRIBUTORS = 8
GAIN = 1.5
SMALL_INPUT_STEP = 6.667e-3
SETTLE_BAND = 0.15e-3

# a wake-up at the 5 us limit must still leave the last 20 % of the run inside the band
WAKEUP_LEAST_RUN = 6.25e-6

# the halves of a current's window may differ by 1 % of its row's limit
SUPPLY_DRIFT = 8e-6
POWERDOWN_DRIFT = 10e-9


def noise(folder):
    table = read_table(folder / "noise.dat", rows=20)
    found, total = contributors(table)
    netlist = instances("\n".join(path.read_text(errors="replace") for path in (folder / "run.sp", folder / "cells.spice") if path.is_file()))
    print("input-referred noise, 1 kHz to 1 MHz, source resistor noiseless, parallel units merged")
    for name, rms, units in parallel_units(found, netlist)[:SHOWN_CONTRIBUTORS]:
        if units > 1:
            print(f"{name} holds {units} parallel units")
        print(f"{name.removeprefix('xdut.').replace('.', '_')}_uvrms = {rms * 1e6:.4g}")
    print(f"in_uvrms = {total * 1e6:.5g}")


def loop(folder):
    voltage = read_table(folder / "loop_voltage.dat", rows=20)
    current = read_table(folder / "loop_current.dat", rows=20)
    frequency = voltage.real("frequency")
    if len(current) != len(voltage) or abs(current.real("frequency") - frequency).max() > 1e-6 * frequency.max():
        raise MeasureError("the two injections were swept at different frequencies")

    # the probe holds v(feedback) - v(vout) at 1 V in the first sweep
    voltage_ratio = -voltage.complex("v(vout)") / voltage.complex("v(feedback)")

    # 1 A goes into vout, the amplifier side, in the second sweep, and -i(vprobe) of it flows on into the divider
    onward = -current.complex("i(vprobe)")
    current_ratio = (1 - onward) / onward

    phase_margin, gain_margin, crossed = margins(frequency, middlebrook(voltage_ratio, current_ratio))
    if not crossed:
        print(f"the phase stays above -180 degrees up to {frequency[-1]:.3g} Hz, "
              "so the gain margin given is the largest drop below 0 dB in the sweep")
    print(f"pm_deg = {phase_margin:.4g}")
    print(f"gm_db = {gain_margin:.4g}")


def settle(folder):
    table = read_table(folder / "settle.dat", rows=100)
    time, source, output = table.real("time"), table.real("v(source)"), table.real("v(vout)")

    # the 100 mV steps end just before the small steps begin
    up, down = step_pair(time, source, source.min(), source.max())
    lead = 0.01 * (down - up)
    small_up, small_down = step_pair(time, source, source.min(), source.min() + SMALL_INPUT_STEP, after=down)
    stop = small_up - lead

    # an operating point that had not settled shows as a drift before the first step
    check_steady(time, output, up / 2, up - lead, SETTLE_BAND)

    _, _, rising_step, falling_step = step_edges(time, source, output, stop)
    print(f"rising_step_mv = {rising_step * 1e3:.5g}")
    print(f"falling_step_mv = {falling_step * 1e3:.5g}")
    rising, falling = step_settling(time, source, output, band=SETTLE_BAND, expected=0.15, stop=stop)
    print(f"rising_ns = {rising * 1e9:.4g}")
    print(f"falling_ns = {falling * 1e9:.4g}")
    print(f"settle_ns = {max(rising, falling) * 1e9:.4g}")
    print(f"rising_overshoot_pct = {overshoot(time, output, up - lead, down - lead, True):.3g}")
    print(f"falling_overshoot_pct = {overshoot(time, output, down - lead, stop, False):.3g}")

    # the small steps settle to the same 0.1 % of their size
    if time[-1] - small_down < 0.5 * (small_down - small_up):
        raise NotEstablished("the run ends too soon after the small down step")
    small_lead = 0.01 * (small_down - small_up)
    small_top = value_at(time, output, small_down - small_lead)
    small_rising = small_top - value_at(time, output, small_up - small_lead)
    small_falling = small_top - value_at(time, output, time[-1])
    print(f"small_rising_step_mv = {small_rising * 1e3:.5g}")
    print(f"small_falling_step_mv = {small_falling * 1e3:.5g}")
    expected = GAIN * SMALL_INPUT_STEP
    for size in (small_rising, small_falling):
        check_step(size, expected)
    band = 1e-3 * expected
    print(f"small_rising_ns = {settling_time(time, output, small_up, small_down - small_lead, band) * 1e9:.4g}")
    print(f"small_falling_ns = {settling_time(time, output, small_down, time[-1], band) * 1e9:.4g}")
    print(f"small_rising_overshoot_pct = {overshoot(time, output, small_up - small_lead, small_down - small_lead, True):.3g}")
    print(f"small_falling_overshoot_pct = {overshoot(time, output, small_down - small_lead, time[-1], False):.3g}")


def wakeup(folder):
    table = read_table(folder / "wakeup.dat", rows=100)
    time, output = table.real("time"), table.real("v(vout)")
    print(f"final_v = {output[-1]:.6g}")
    settled = wakeup_time(time, table.real("v(pd)"), table.real("v(vdd)"), output, band=0.9e-3,
                          least_run=WAKEUP_LEAST_RUN)
    print(f"wakeup_us = {settled * 1e6:.4g}")


def no_bias(folder):
    table = read_table(folder / "no_bias.dat", rows=100)
    highest, supply_current = held_state(table.real("time"), table.real("v(pd)"), table.real("v(vdd)"), table.real("v(vout)"),
                                         -table.real("i(vdd)"))
    print(f"vout_mv = {highest * 1e3:.4g}")
    print(f"idd_ua = {supply_current * 1e6:.4g}")


def late_bias(folder):
    table = read_table(folder / "late_bias.dat", rows=100)
    time, pd, vdd, arrive, output = (table.real(name) for name in ("time", "v(pd)", "v(vdd)", "v(arrive)", "v(vout)"))
    print(f"final_v = {output[-1]:.6g}")
    waiting, settled = late_bias_time(time, pd, vdd, arrive, output, band=0.9e-3, least_run=10e-6)
    print(f"waiting_v = {waiting:.4g}")
    print(f"late_bias_us = {settled * 1e6:.4g}")


def glitch(folder):
    table = read_table(folder / "glitch.dat", rows=100)
    time, output = table.real("time"), table.real("v(vout)")
    width, lowest, recovery = glitch_recovery(time, table.real("v(pd)"), table.real("v(vdd)"), output, band=0.9e-3,
                                             least_run=10e-6)
    print(f"pulse_ns = {width * 1e9:.4g}")
    print(f"lowest_v = {lowest:.4g}")
    print(f"recovery_us = {recovery * 1e6:.4g}")


def supply(folder):
    table = read_table(folder / "supply.dat", rows=10)
    time = table.real("time")
    start, stop = time[-1] - 2e-6, time[-1]
    final = average(time, table.real("v(vout)"), start, stop)
    print(f"vout_v = {final:.6g}")
    check_window(final, LIVE_WINDOW)
    print(f"idd_ma = {-steady_average(time, table.real('i(vdd)'), start, stop, SUPPLY_DRIFT) * 1e3:.5g}")


def powerdown_window(table):
    """The run's time and its last 2 us, once pd is seen high there."""
    time = table.real("time")
    start, stop = time[-1] - 2e-6, time[-1]
    if value_at(time, table.real("v(pd)"), start) < 0.9 * value_at(time, table.real("v(vdd)"), start):
        raise NotEstablished("pd is not high over the measured window")
    return time, start, stop


def powerdown(folder):
    table = read_table(folder / "powerdown.dat", rows=10)
    time, start, stop = powerdown_window(table)
    supply_current = -average(time, table.real("i(vdd)"), start, stop)
    pin_current = average(time, table.real("i(vibias)"), start, stop)
    print(f"vout_v = {average(time, table.real('v(vout)'), start, stop):.4g}")
    print(f"vdd_ua = {supply_current * 1e6:.4g}")
    print(f"ibias_ua = {pin_current * 1e6:.4g}")
    total = steady_average(time, table.real("i(vibias)") - table.real("i(vdd)"), start, stop, POWERDOWN_DRIFT)
    print(f"ipd_ua = {total * 1e6:.4g}")


def pmos(path, value):
    return f"@n.xdut.xamp.{path}.nsg13_lv_pmos[{value}]"


# Each path is the current where it leaves vdd or the ibias pin, a sum of (vector, sign). The kit's PMOS gives
# its bulk current as current out of the bulk, so a well junction counts with sign -1.
POWERDOWN_PATHS = {
    "pfold_clamp": [(pmos("xpd.xmcpf", "ids"), 1)],
    "icp_clamp": [(pmos("xpd.xmccp", "ids"), 1)],
    "out1_clamp": [(pmos("xpd.xmco1", "ids"), 1)],
    "output_header": [(pmos("xout.xmh6", "ids"), 1)],
    "fold_header": [(pmos("xfc.xmhf", "ids"), 1)],
    "bias_header": [(pmos("xbias.xmhb", "ids"), 1)],
    "inverters": [(pmos("xpd.xmi1p", "ids"), 1), (pmos("xpd.xmi2p", "ids"), 1)],
    "hold_inverters": [(pmos("xpd.xmh1p", "ids"), 1), (pmos("xpd.xmh2p", "ids"), 1)],
    "nobias_pullups": [(pmos("xbias.xmdp3", "ids"), 1), (pmos("xpd.xmhpd", "ids"), 1)],
    "icn_source_wells": [(pmos(f"xbias.{name}", "ibe"), -1) for name in ("xmbq1", "xmbq2", "xmbf")],
    "replica_wells": [(pmos(f"xbias.{name}", "ibe"), -1) for name in ("xmrp", "xmqd")],
    "m6_well": [(pmos("xout.xm6", "ibe"), -1)],
    "folding_wells": [(pmos(f"xfc.xm1p{side}{unit}", "ibe"), -1) for side in "ab" for unit in range(1, 5)]
                     + [(pmos(f"xfc.xm2pa{unit}", "ibe"), -1) for unit in range(1, 13)],
    "ibias_gate": [("@n.xdut.xamp.xbias.xmsin.nsg13_lv_nmos[ids]", 1), (pmos("xbias.xmsip", "ids"), 1),
                   (pmos("xbias.xmsip", "ibe"), -1)],
}
LEAST_NAMED_SHARE = 0.9


def powerdown_paths(folder):
    table = read_table(folder / "powerdown_paths.dat", rows=10)
    time, start, stop = powerdown_window(table)
    total = -average(time, table.real("i(vdd)"), start, stop) + average(time, table.real("i(vibias)"), start, stop)
    print(f"ipd_ua = {total * 1e6:.4g}")
    named = 0.0
    for name, parts in POWERDOWN_PATHS.items():
        current = sum(sign * average(time, table.real(vector), start, stop) for vector, sign in parts)
        print(f"{name}_ua = {current * 1e6:.4g}")
        if current < -1e-3 * total:
            raise NotEstablished(f"the path {name} carries {current * 1e6:.4g} uA back into the supply")
        named += current
    share = named / total
    if share > 1.01:
        raise NotEstablished(f"the named paths add up to {share:.1%} of the supply current, so one is counted twice")
    if share < LEAST_NAMED_SHARE:
        raise NotEstablished(f"the named paths carry {share:.1%} of the supply current, less than {LEAST_NAMED_SHARE:.0%}")
    print(f"named_share_pct = {share * 100:.4g}")


BENCHES = {"noise": noise, "loop": loop, "settle": settle, "wakeup": wakeup, "no_bias": no_bias, "late_bias": late_bias,
           "glitch": glitch, "supply": supply, "powerdown": powerdown, "powerdown_paths": powerdown_paths}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: post.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    if not os.environ.get("SIGNOFF_DIR"):
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        BENCHES[arguments[0]](Path(os.environ["SIGNOFF_DIR"]))
    except MeasureError as error:
        print(f"{arguments[0]}: cannot measure: {error}", file=sys.stderr)
        return 1
    except NotEstablished as reason:
        print(f"{arguments[0]}: no figure, because {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
