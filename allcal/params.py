"""Cell parameter files."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from allcal import AllcalError
from allcal.kit import snap_length, snap_width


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


SCHEMA = {
    "source": {"w_um": float, "l_um": float, "n_sub": int},
    "cascode": {"w_um": float, "l_um": float, "fingers": int},
    "switch": {"w_um": float, "l_um": float},
    "driver": {"wp_um": float, "wn_um": float, "l_um": float},
}


def _number(path, table, key, value, kind):
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise AllcalError(f"{path}: [{table}] {key} must be a whole number of at least 1, not {value!r}")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise AllcalError(f"{path}: [{table}] {key} must be a positive number in um, not {value!r}")
    return float(value)


def load(path):
    """Read a cell parameter file and snap every size onto the layout grid."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise AllcalError(f"{path}: parameter file not found") from None
    except OSError as error:
        raise AllcalError(f"{path}: cannot read parameter file ({error.strerror})") from None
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
    unknown = sorted(set(data) - set(SCHEMA))
    if unknown:
        raise AllcalError(f"{path}: unknown table [{unknown[0]}]")

    n_sub = values["source", "n_sub"]
    fingers = values["cascode", "fingers"]
    return CellParams(
        path=path,
        src=SourceSize(snap_width(values["source", "w_um"], n_sub), snap_length(values["source", "l_um"]), n_sub),
        cas=CascodeSize(snap_width(values["cascode", "w_um"], fingers), snap_length(values["cascode", "l_um"]), fingers),
        sw=SwitchSize(snap_width(values["switch", "w_um"], 1), snap_length(values["switch", "l_um"])),
        drv=DriverSize(snap_width(values["driver", "wp_um"], 1), snap_width(values["driver", "wn_um"], 1),
                       snap_length(values["driver", "l_um"])),
    )
