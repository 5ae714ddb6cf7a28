"""The kit's model files for one corner of process, passives, supply and temperature."""

import os
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typical", "high", "low")
SUPPLY = (1.62, 1.98)
TEMPERATURE = (0.0, 70.0)
LIBRARY = Path("sky130A/libs.tech/combined")

# As the sign-off corners pair them: slow transistors with high passives, fast with low.
DEFAULT_PASSIVES = {"ss": "high", "ff": "low"}


class KitError(Exception):
    pass


def conditions(process, passives, vdd, temp):
    """The passives corner to use, after checking every condition against the specification's ranges."""
    if process not in PROCESSES:
        raise KitError(f"unknown corner {process!r}: use one of {', '.join(PROCESSES)}")
    passives = passives or DEFAULT_PASSIVES.get(process, "typical")
    if passives not in PASSIVES:
        raise KitError(f"unknown RC corner {passives!r}: use one of {', '.join(PASSIVES)}")
    if not SUPPLY[0] <= vdd <= SUPPLY[1]:
        raise KitError(f"VDD={vdd:g} is outside the supply range {SUPPLY[0]:g} to {SUPPLY[1]:g} V")
    if not TEMPERATURE[0] <= temp <= TEMPERATURE[1]:
        raise KitError(f"TEMP={temp:g} is outside the temperature range {TEMPERATURE[0]:g} to {TEMPERATURE[1]:g} C")
    return passives


def models_dir():
    kit = os.environ.get("PDK_ROOT")
    folder = Path(kit or "") / LIBRARY
    if not kit or not (folder / "sky130.lib.spice").is_file():
        raise KitError(f"the kit's models are not at $PDK_ROOT/{LIBRARY} (PDK_ROOT={kit!r})")
    return folder


def parameter_files(process, passives):
    """The kit's parameter files of one corner, relative to its combined models folder."""
    level = {"typical": "nom"}.get(passives, passives)
    return [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{level}.spice",
            f"continuous/parameters_cap_{level}.spice"]


def header(process, passives):
    """Model lines of one corner, composed as the kit's own library sections compose them."""
    folder = models_dir()
    pair = f"res_{passives}__cap_{passives}"
    files = parameter_files(process, passives)
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{pair}.spice", f"rescap/{pair}__lin.spice"]
    for name in files:
        if not (folder / name).is_file():
            raise KitError(f"the kit has no {folder / name}")
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f'.include "{folder / name}"' for name in files]
    return "\n".join(lines) + "\n"
