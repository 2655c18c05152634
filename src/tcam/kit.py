"""Process kit paths and corner sections."""

import os
import shutil
from pathlib import Path

KIT = "ihp-sg13g2"
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
CORNER_SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}


class KitError(Exception):
    pass


def check_kit(name):
    if name != KIT:
        raise KitError(f"kit '{name}' is not supported: this tool designs for '{KIT}' only")
    return name


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"kit folder {path} does not exist")
    return path


def spiceinit():
    path = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise KitError(f"the kit has no ngspice .spiceinit at {path}")
    return path


def model_lib():
    path = kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not path.is_file():
        raise KitError(f"the kit has no cornerMOSlv.lib at {path}")
    return path


def corner_section(process):
    try:
        return CORNER_SECTIONS[process]
    except KeyError:
        raise KitError(f"unknown process corner '{process}'") from None


def prepare_run_folder(folder):
    """Make a run folder with the kit's .spiceinit beside the deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit(), folder / ".spiceinit")
    return folder


def ngspice_env():
    """Environment for ngspice: the kit's .spiceinit reads PDK to find the models."""
    env = dict(os.environ)
    env["PDK"] = KIT
    kit_root()
    return env
