import tomllib
from dataclasses import dataclass
from pathlib import Path


# FitError lives here rather than in fit.py, so that a bad limits file raises the same class from fit
# and capacitance alike, and the command line reports it as a fit error.
class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vddh: float
    vddl: float
    temp: float

    def supply(self, domain):
        """The corner's supply of a domain, "vddl" or "vddh"."""
        return {"vddl": self.vddl, "vddh": self.vddh}[domain]


def corners(kit_name, limits=None):
    """Corners of the kit's locked limits."""
    path = Path(limits or f"signoff/rowdec_{kit_name}.limits.toml")
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise FitError(f"{path}: cannot read the limits ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise FitError(f"{path}: not valid TOML ({error})") from None
    found = []
    for entry in data.get("corner", []):
        try:
            found.append(
                Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["params"]["vddl"]), float(entry["temp"]))
            )
        except (KeyError, TypeError, ValueError):
            raise FitError(f"{path}: corner {entry.get('name', '?')} lacks a process, vdd, temp or params.vddl") from None
    if not found:
        raise FitError(f"{path}: no corners")
    return found
