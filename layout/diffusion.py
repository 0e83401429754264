import sys
from collections import namedtuple
from pathlib import Path

from fingers import MOS, NetlistError, cards, number

Device = namedtuple("Device", "name drain gate source bulk area_source area_drain")

# the kit's subcircuits take an as of 1e-50 m2 or less as missing and recompute it
ZERO_AREA = 1e-50


def devices(path):
    """Every MOS instance of the kit with its four nets and its as and ad in m2."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: {error}") from None
    found = []
    for line_number, line in cards(text):
        words = line.lower().split()
        where = f"{path}, line {line_number}"
        if words[0] in (".subckt", ".ends", ".end") or words[0][0] in "cr":
            continue
        if words[0][0] != "x":
            raise NetlistError(f"{where}: a card that is no transistor, capacitor or resistor: {line!r}")
        nets = [word for word in words[1:] if "=" not in word]
        values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if len(nets) != 5 or not MOS.fullmatch(nets[-1]):
            raise NetlistError(f"{where}: no MOS device of the kit in {line!r}")
        missing = [key for key in ("as", "ad") if key not in values]
        if missing:
            raise NetlistError(f"{where}: no {' or '.join(missing)} on {line.split()[0]}")
        drain, gate, source, bulk = nets[:4]
        found.append(Device(line.split()[0], drain, gate, source, bulk,
                            number(values["as"], where), number(values["ad"], where)))
    if not found:
        raise NetlistError(f"{path}: no MOS device")
    return found


def zero_areas(found):
    """Devices with a zero as or ad, and those among them whose terminals are not all one net."""
    zero = [device for device in found if min(device.area_source, device.area_drain) <= ZERO_AREA]
    wrong = [device for device in zero
             if len({device.drain, device.gate, device.source, device.bulk}) > 1]
    return zero, wrong


def main(arguments):
    if len(arguments) != 1:
        print("usage: diffusion.py EXTRACTED", file=sys.stderr)
        return 2
    try:
        found = devices(arguments[0])
    except NetlistError as error:
        print(f"cannot check junction areas: {error}")
        return 1
    zero, wrong = zero_areas(found)

    for device in wrong:
        sides = [side for side, area in (("as", device.area_source), ("ad", device.area_drain))
                 if area <= ZERO_AREA]
        print(f"{device.name} ({device.drain} {device.gate} {device.source} {device.bulk}): "
              f"zero {' and '.join(sides)} on a device whose terminals are not one net")
    verdict = f"fail, {len(wrong)} not on a rail-tied dummy" if wrong else "pass"
    print(f"{arguments[0]}: {len(found)} MOS devices, {len(zero)} with a zero as or ad, {verdict}")
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
