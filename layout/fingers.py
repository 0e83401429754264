import re
import sys
from collections import Counter
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_[np]mos")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}


class NetlistError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"{where}: {text!r} is no number")
    return float(match[1]) * SCALE[match[2]]


def cards(text):
    """Lines with their continuations joined, comments and blank lines left out."""
    joined = []
    for number_, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number_}: a continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number_, line))
    return joined


def transistors(path, subckt):
    """Each MOS instance of the subcircuit: model, drain, gate, source, bulk, w and l (m) and fingers."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: {error}") from None
    found, inside, seen = [], False, False
    for line_number, line in cards(text):
        words = line.split()
        where = f"{path}, line {line_number}"
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
            seen |= inside
        elif words[0].lower() == ".ends":
            inside = False
        elif not inside or words[0][0].lower() in "cr":
            continue
        elif words[0][0].lower() == "x":
            nets = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if len(nets) != 5 or not MOS.fullmatch(nets[-1]) or "w" not in values or "l" not in values:
                raise NetlistError(f"{where}: no transistor of the kit in {line!r}")
            fingers = number(values.get("ng", "1"), where) * number(values.get("m", "1"), where)
            if fingers < 1 or fingers != int(fingers):
                raise NetlistError(f"{where}: {fingers:g} fingers")
            drain, gate, source, bulk, model = nets
            found.append((model, drain, gate, source, bulk, number(values["w"], where),
                          number(values["l"], where), int(fingers)))
        else:
            raise NetlistError(f"{where}: an element that is no transistor, capacitor or resistor: {line!r}")
    if not seen:
        raise NetlistError(f"{path}: no .subckt {subckt}")
    if not found:
        raise NetlistError(f"{path}: no transistor in {subckt}")
    return found


def count(devices, split_fingers):
    """Fingers of each group: model, gate, bulk, both ends (source and drain may swap), finger w and l
    in nm. A schematic instance of ng fingers has w over all of them, an extracted finger its own;
    a device with drain, gate and source on one net is a dummy and is not counted."""
    groups = Counter()
    for model, drain, gate, source, bulk, w, l, fingers in devices:
        if drain == gate == source:
            continue
        finger_w = w / fingers if split_fingers else w
        key = (model, gate, bulk, tuple(sorted((drain, source))), round(finger_w * 1e9), round(l * 1e9))
        groups[key] += fingers
    return groups


def compare(schematic, extracted, subckt):
    """Lines of a table of every group, and the groups whose counts differ."""
    wanted = count(transistors(schematic, subckt), True)
    drawn = count(transistors(extracted, subckt), False)
    lines, wrong = [], []
    for key in sorted(wanted.keys() | drawn.keys()):
        model, gate, bulk, ends, w, l = key
        verdict = "pass" if wanted[key] == drawn[key] else "fail"
        lines.append(f"{model:<13} {gate:<8} {'/'.join(ends):<18} {w / 1000:>6g} {l / 1000:>6g} "
                     f"{wanted[key]:>10} {drawn[key]:>10}  {verdict}")
        if verdict == "fail":
            wrong.append(key)
    return lines, wrong


def main(arguments):
    if len(arguments) not in (2, 3):
        print("usage: fingers.py SCHEMATIC EXTRACTED [SUBCKT]", file=sys.stderr)
        return 2
    schematic, extracted = arguments[:2]
    subckt = arguments[2] if len(arguments) == 3 else Path(schematic).stem
    try:
        lines, wrong = compare(schematic, extracted, subckt)
    except NetlistError as error:
        print(f"cannot count fingers: {error}")
        return 2
    print(f"{'model':<13} {'gate':<8} {'ends':<18} {'w (um)':>6} {'l (um)':>6} {'schematic':>10} {'extracted':>10}")
    print("\n".join(lines))
    if wrong:
        print(f"{subckt}: {len(wrong)} of {len(lines)} groups differ in fingers")
        return 1
    print(f"{subckt}: every group of {len(lines)} has its fingers")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
