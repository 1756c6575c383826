import os
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"

# MODEL SECTIONS
MOS_SECTIONS = {"tt": "mos_tt", "ff": "mos_ff", "ss": "mos_ss", "sf": "mos_sf", "fs": "mos_fs"}
PASSIVE_SECTIONS = {"typ": "typ", "typical": "typ", "bcs": "bcs", "wcs": "wcs"}


ONE_THREAD = "set num_threads=1"


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    """One corner of a limits file: process, supply, temperature and passive corners."""
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_root(kit=KIT):
    if kit != KIT:
        raise KitError(f"kit {kit!r} is not supported; Glamix works on {KIT} only")
    root = pdk_root() / kit
    if not (root / "libs.tech" / "ngspice").is_dir():
        raise KitError(f"kit {kit!r} is not installed under {pdk_root()}")
    return root


def spiceinit(kit=KIT):
    path = kit_root(kit) / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise KitError(f"the kit's .spiceinit is missing at {path}")
    return path


def klayout_path(kit=KIT):
    return kit_root(kit) / "libs.tech" / "klayout"


def environment(kit=KIT):
    """Environment of one ngspice run.

    The machine's default PDK is another kit, so PDK is always set here, because
    the kit's .spiceinit loads its OSDI files through $PDK.
    """
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = kit_root(kit).name
    env["OMP_NUM_THREADS"] = "1"
    return env


def model_lines(process="tt", res="typ", cap="typ", mismatch=False):
    if process not in MOS_SECTIONS:
        raise KitError(f"unknown process corner {process!r}; known: {', '.join(MOS_SECTIONS)}")
    for kind, corner in (("res", res), ("cap", cap)):
        if corner not in PASSIVE_SECTIONS:
            raise KitError(f"unknown {kind} corner {corner!r}; known: typ, bcs, wcs")
    suffix = "_mismatch" if mismatch else ""
    return "\n".join([
        f".lib cornerMOSlv.lib {MOS_SECTIONS[process]}{suffix}",
        f".lib cornerRES.lib res_{PASSIVE_SECTIONS[res]}{suffix}",
        f".lib cornerCAP.lib cap_{PASSIVE_SECTIONS[cap]}{suffix}",
    ])


def run_folder(path, kit=KIT):
    """Run folder with the kit's .spiceinit, held to one ngspice thread.

    ngspice 45 ignores OMP_NUM_THREADS and starts two threads, which
    oversubscribes the cores when runs go in parallel.
    """
    folder = Path(path)
    folder.mkdir(parents=True, exist_ok=True)
    text = spiceinit(kit).read_text()
    (folder / ".spiceinit").write_text(text.rstrip("\n") + "\n\n" + ONE_THREAD + "\n")
    return folder
