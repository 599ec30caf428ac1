"""Cell parameter files."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from allcal import AllcalError, files
from allcal.kit import device, snap_length, snap_width


@dataclass(frozen=True)
class SourceSize:
    w: float
    l: float
    n_sub: int

    @property
    def w_sub(self):
        return round(self.w / self.n_sub, 3)


@dataclass(frozen=True)
class CascodeSize:
    w: float
    l: float
    fingers: int

    @property
    def w_finger(self):
        return round(self.w / self.fingers, 3)


@dataclass(frozen=True)
class SwitchSize:
    w: float
    l: float


@dataclass(frozen=True)
class DriverSize:
    wp: float
    wn: float
    l: float


@dataclass(frozen=True)
class CellParams:
    path: Path
    src: SourceSize
    cas: CascodeSize
    sw: SwitchSize
    drv: DriverSize
    vbc_pf: float | None = None


# Most sub-devices or fingers that one device is drawn with
MAX_PARTS = 64

# Cell parameter file that ships with the package, so that every command finds it from any folder
DEFAULT = Path(__file__).parent / "data" / "dac4_cells.toml"

SCHEMA = {
    "source": {"w_um": float, "l_um": float, "n_sub": int},
    "cascode": {"w_um": float, "l_um": float, "fingers": int},
    "switch": {"w_um": float, "l_um": float},
    "driver": {"wp_um": float, "wn_um": float, "l_um": float},
}

# Device of each size, and the count that a width is split over
SIZES = [
    ("source", "w_um", "pfet_01v8", "n_sub"),
    ("source", "l_um", "pfet_01v8", None),
    ("cascode", "w_um", "pfet_01v8", "fingers"),
    ("cascode", "l_um", "pfet_01v8", None),
    ("switch", "w_um", "pfet_01v8", None),
    ("switch", "l_um", "pfet_01v8", None),
    ("driver", "wp_um", "pfet_01v8", None),
    ("driver", "wn_um", "nfet_01v8", None),
    ("driver", "l_um", "pfet_01v8", None),
    ("driver", "l_um", "nfet_01v8", None),
]
PARTS = {"n_sub": "sub-devices", "fingers": "fingers"}

# Tables that only the top cell reads, so a file for the central cells alone may leave them out
BLOCK_SCHEMA = {"vbc_capacitor": {"c_pf": float}}

# Largest VBC capacitance taken from a file, a bound on typing errors; the top cell refuses what does not fit
MAX_VBC_PF = 20.0


def _number(path, table, key, value, kind):
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int) or not 1 <= value <= MAX_PARTS:
            raise AllcalError(f"{path}: [{table}] {key} must be a whole number from 1 to {MAX_PARTS}, not {value!r}")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise AllcalError(f"{path}: [{table}] {key} must be a positive number in um, not {value!r}")
    return float(value)


def _check_size(path, table, key, typed, kind, parts, count):
    spec = device(kind)
    limit = "w" if key.startswith("w") else "l"
    low, high = spec[f"{limit}_min"], spec[f"{limit}_max"]
    each = typed / parts

    # Allow for the rounding of the division at the limits
    if low - 1e-9 <= each <= high + 1e-9:
        return
    if parts == 1:
        said = "is outside"
    else:
        said = f"gives {round(each, 6)!r} um for each of {parts} {PARTS[count]}, outside"
    raise AllcalError(f"{path}: [{table}] {key} = {typed!r} {said} {low:g} to {high:g} um of {kind}")


def recorded(path):
    """Name a parameter file in an output file: the shipped one by its place in the package, any other as given."""
    path = Path(path)
    try:
        inside = path.resolve().relative_to(DEFAULT.parent.parent.resolve())
    except ValueError:
        return path.as_posix()
    return (Path("allcal") / inside).as_posix()


def load(path):
    """Read a cell parameter file and snap every size onto the layout grid."""
    path = Path(path)
    raw = files.read_input(path, "parameter file")
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError as error:
        raise AllcalError(f"{path}: not UTF-8 text (byte 0x{raw[error.start]:02x} at offset {error.start})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise AllcalError(f"{path}: not valid TOML ({error})") from None

    values = {}
    for table, keys in SCHEMA.items():
        section = data.get(table)
        if not isinstance(section, dict):
            raise AllcalError(f"{path}: missing table [{table}]")
        unknown = sorted(set(section) - set(keys))
        if unknown:
            raise AllcalError(f"{path}: unknown key {unknown[0]} in [{table}]")
        for key, kind in keys.items():
            if key not in section:
                raise AllcalError(f"{path}: missing {key} in [{table}]")
            values[table, key] = _number(path, table, key, section[key], kind)
    vbc_pf = None
    section = data.get("vbc_capacitor")
    if section is not None:
        if not isinstance(section, dict):
            raise AllcalError(f"{path}: vbc_capacitor must be a table")
        unknown = sorted(set(section) - set(BLOCK_SCHEMA["vbc_capacitor"]))
        if unknown:
            raise AllcalError(f"{path}: unknown key {unknown[0]} in [vbc_capacitor]")
        if "c_pf" not in section:
            raise AllcalError(f"{path}: missing c_pf in [vbc_capacitor]")
        typed = section["c_pf"]
        if isinstance(typed, bool) or not isinstance(typed, (int, float)) or not math.isfinite(typed) \
                or not 0 < typed <= MAX_VBC_PF:
            raise AllcalError(f"{path}: [vbc_capacitor] c_pf must be a capacitance in pF above 0 and at most "
                              f"{MAX_VBC_PF:g}, not {typed!r}")
        vbc_pf = float(typed)
    unknown = sorted(set(data) - set(SCHEMA) - set(BLOCK_SCHEMA))
    if unknown:
        raise AllcalError(f"{path}: unknown table [{unknown[0]}]")

    # Check each size against the kit's device limits, as typed
    for table, key, kind, count in SIZES:
        parts = values[table, count] if count else 1
        _check_size(path, table, key, data[table][key], kind, parts, count)

    n_sub = values["source", "n_sub"]
    fingers = values["cascode", "fingers"]
    return CellParams(
        path=path,
        src=SourceSize(snap_width(values["source", "w_um"], n_sub), snap_length(values["source", "l_um"]), n_sub),
        cas=CascodeSize(snap_width(values["cascode", "w_um"], fingers), snap_length(values["cascode", "l_um"]), fingers),
        sw=SwitchSize(snap_width(values["switch", "w_um"], 1), snap_length(values["switch", "l_um"])),
        drv=DriverSize(snap_width(values["driver", "wp_um"], 1), snap_width(values["driver", "wn_um"], 1),
                       snap_length(values["driver", "l_um"])),
        vbc_pf=vbc_pf,
    )


def with_unit(sizes, unit):
    """Take the source and cascode of a cell parameter set from a unit sized by allcal size unit."""
    path = unit["path"]
    for table, key, kind, parts, typed in (
            ("source", "w_um", "pfet_01v8", unit["source"].n_sub, unit["source"].w),
            ("source", "l_um", "pfet_01v8", 1, unit["source"].l),
            ("cascode", "w_um", "pfet_01v8", unit["cascode"].fingers, unit["cascode"].w),
            ("cascode", "l_um", "pfet_01v8", 1, unit["cascode"].l)):
        count = {"source": "n_sub", "cascode": "fingers"}[table] if parts > 1 else None
        _check_size(path, table, key, typed, kind, parts, count)
        if key == "w_um" and abs(snap_width(typed, parts) - typed) > 1e-9:
            raise AllcalError(f"{path}: {table}.{key} = {typed!r} is not a multiple of {parts} times 10 nm")
        if key == "l_um" and abs(snap_length(typed) - typed) > 1e-9:
            raise AllcalError(f"{path}: {table}.{key} = {typed!r} is not a multiple of 10 nm")
    if unit["source"].n_sub > MAX_PARTS or unit["cascode"].fingers > MAX_PARTS:
        raise AllcalError(f"{path}: more than {MAX_PARTS} sub-devices or fingers")
    return CellParams(path=path, src=unit["source"], cas=unit["cascode"], sw=sizes.sw, drv=sizes.drv,
                      vbc_pf=sizes.vbc_pf)
