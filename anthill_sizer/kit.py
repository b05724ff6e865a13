import os
from dataclasses import dataclass, field
from pathlib import Path


class KitError(ValueError):
    """A kit that this project has no record of, or that is not installed; the message is one line."""


@dataclass(frozen=True)
class Kit:
    name: str
    nmos: str
    pmos: str
    resistor: str
    capacitor: str
    supply_v: float
    models: str                      # folder of the ngspice model libraries, inside the kit
    spiceinit: str                   # the kit's .spiceinit, copied beside every deck
    corner_libs: dict = field(default_factory=dict)   # device class: (library file, {corner: section})
    mos_model_files: tuple = ()      # what the MOS corners read, inside the kit; the tables' freshness key


KITS = {
    "ihp-sg13g2": Kit(
        name="ihp-sg13g2",
        nmos="sg13_lv_nmos",
        pmos="sg13_lv_pmos",
        resistor="rppd",
        capacitor="cap_cmim",
        supply_v=1.2,
        models="libs.tech/ngspice/models",
        spiceinit="libs.tech/ngspice/.spiceinit",
        corner_libs={
            "mos": ("cornerMOSlv.lib", {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}),
            "res": ("cornerRES.lib", {"typ": "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"}),
            "cap": ("cornerCAP.lib", {"typ": "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}),
        },
        mos_model_files=(
            "libs.tech/ngspice/models/cornerMOSlv.lib",
            "libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
            "libs.tech/ngspice/models/sg13g2_moslv_parm.lib",
            "libs.tech/ngspice/osdi/psp103.osdi",
            "libs.tech/ngspice/.spiceinit",
        ),
    ),
}


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def kit_folder(name) -> Path:
    """The installed kit's folder under PDK_ROOT; an unknown or missing kit is a KitError naming both."""
    if not isinstance(name, str) or not name.strip():
        raise KitError(f"kit: expected the name of an installed kit, got {name!r}")
    folder = pdk_root() / name
    if name not in KITS:
        raise KitError(f"kit: '{name}' has no record here (known: {', '.join(KITS)}); searched {folder}")
    if not (folder / KITS[name].models).is_dir():
        raise KitError(f"kit: '{name}' is not installed: no {folder / KITS[name].models}")
    return folder


def kit(name) -> Kit:
    kit_folder(name)
    return KITS[name]
