import json
import math
import numbers
from dataclasses import dataclass
from pathlib import Path

ZERO_CELSIUS = 273.15


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class FirstStage:
    gm1: float
    R1: float
    C1: float
    S1w: float
    K1: float
    a1: float
    I1max: float
    Vos1: float
    f3: float
    Cin1: float


@dataclass(frozen=True)
class OutputStage:
    gm6: float
    R2: float
    Cin2: float
    C2: float
    Cc: float
    Rz: float
    S2w: float
    K2: float
    a2: float
    I7: float


@dataclass(frozen=True)
class Divider:
    beta: float
    Rfb: float
    Rdiv: float


@dataclass(frozen=True)
class MatchedSide:
    device: str
    area: float
    gm: float
    current: float


@dataclass(frozen=True)
class Parameters:
    corner: str
    temperature_c: float
    first: FirstStage
    output: OutputStage
    divider: Divider
    matched: dict
    CL: float
    vin: float

    @property
    def T(self):
        return self.temperature_c + ZERO_CELSIUS


def finite(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ModelError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ModelError(f"{name} must be finite, not {value}")
    return float(value)


def positive(name, value):
    value = finite(name, value)
    if value <= 0:
        raise ModelError(f"{name} must be positive, not {value}")
    return value


def not_negative(name, value):
    value = finite(name, value)
    if value < 0:
        raise ModelError(f"{name} must not be negative, not {value}")
    return value


def fraction(name, value):
    value = finite(name, value)
    if not 0 < value <= 1:
        raise ModelError(f"{name} must lie above 0 and at most 1, not {value}")
    return value


def temperature(name, value):
    value = finite(name, value)
    if value <= -ZERO_CELSIUS:
        raise ModelError(f"{name} must lie above absolute zero, not {value}")
    return value


# json key, field, check
FIRST_STAGE = (
    ("transconductance_s", "gm1", positive),
    ("output_resistance_ohm", "R1", positive),
    ("output_capacitance_f", "C1", not_negative),
    ("noise_white_v2_hz", "S1w", not_negative),
    ("noise_flicker_v2", "K1", not_negative),
    ("noise_flicker_exponent", "a1", positive),
    ("output_current_max_a", "I1max", positive),
    ("input_offset_v", "Vos1", finite),
    ("second_pole_hz", "f3", positive),
    ("input_capacitance_f", "Cin1", not_negative),
)
OUTPUT_STAGE = (
    ("transconductance_s", "gm6", positive),
    ("output_resistance_ohm", "R2", positive),
    ("input_capacitance_f", "Cin2", not_negative),
    ("output_capacitance_f", "C2", not_negative),
    ("compensation_capacitance_f", "Cc", positive),
    ("zero_resistance_ohm", "Rz", not_negative),
    ("noise_white_v2_hz", "S2w", not_negative),
    ("noise_flicker_v2", "K2", not_negative),
    ("noise_flicker_exponent", "a2", positive),
    ("sink_current_a", "I7", positive),
)
DIVIDER = (
    ("ratio", "beta", fraction),
    ("resistance_ohm", "Rfb", not_negative),
    ("input_resistance_ohm", "Rdiv", positive),
)
SIDE = (
    ("area_um2", "area", positive),
    ("transconductance_s", "gm", positive),
    ("current_a", "current", positive),
)
# the groups whose mismatch sets the first stage's offset, the input pair first
INPUT_PAIR = "input_pair"
MATCHED_GROUPS = (INPUT_PAIR, "folding_source", "mirror")


def entry(data, key, prefix=""):
    if key not in data:
        raise ModelError(f"{prefix}{key} is missing")
    return data[key]


def section(data, key, table, kind):
    values = entry(data, key)
    if not isinstance(values, dict):
        raise ModelError(f"{key} must be an object, not {values!r}")
    return kind(**{field: check(f"{key}.{name}", entry(values, name, f"{key}."))
                   for name, field, check in table})


def side(values, key):
    if not isinstance(values, dict):
        raise ModelError(f"{key} must be an object, not {values!r}")
    device = entry(values, "device", f"{key}.")
    if not isinstance(device, str) or not device:
        raise ModelError(f"{key}.device must be a device name, not {device!r}")
    return MatchedSide(device=device, **{field: check(f"{key}.{name}", entry(values, name, f"{key}."))
                                         for name, field, check in SIDE})


def matched_groups(data, key="matched_groups"):
    """Both sides of every matched group of the first stage, by group name."""
    groups = entry(data, key)
    if not isinstance(groups, dict):
        raise ModelError(f"{key} must be an object, not {groups!r}")
    for name in MATCHED_GROUPS:
        if name not in groups:
            raise ModelError(f"{key}.{name} is missing")
    # a group that the model does not know would add to sigma unseen, so it is refused
    for name in groups:
        if name not in MATCHED_GROUPS:
            raise ModelError(f"{key}.{name} is not one of {', '.join(MATCHED_GROUPS)}")
    found = {}
    for name, sides in groups.items():
        if not isinstance(sides, list) or len(sides) != 2:
            raise ModelError(f"{key}.{name} must list two sides, not {sides!r}")
        found[name] = tuple(side(values, f"{key}.{name}[{index}]") for index, values in enumerate(sides))
    return found


def parse(data, source="parameters"):
    """Typed parameters of a decoded parameter file; extra keys are allowed and ignored."""
    try:
        if not isinstance(data, dict):
            raise ModelError("the file must hold one JSON object")
        corner = entry(data, "corner")
        if not isinstance(corner, str) or not corner:
            raise ModelError(f"corner must be a name, not {corner!r}")
        return Parameters(
            corner=corner,
            temperature_c=temperature("temperature_c", entry(data, "temperature_c")),
            first=section(data, "first_stage", FIRST_STAGE, FirstStage),
            output=section(data, "output_stage", OUTPUT_STAGE, OutputStage),
            divider=section(data, "divider", DIVIDER, Divider),
            matched=matched_groups(data),
            CL=not_negative("load_capacitance_f", entry(data, "load_capacitance_f")),
            vin=positive("input_v", entry(data, "input_v")),
        )
    except ModelError as error:
        raise ModelError(f"{source}: {error}") from None


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: cannot be read ({error})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
    return parse(data, str(path))
