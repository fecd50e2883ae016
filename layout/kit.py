# Kit layers and devices for the layout scripts
import json
import os
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# Via squares, their pitch in arrays, and the side of a block's port pins
VIA = 0.19
VIA_PITCH = 0.5
PIN = 1.6


def draw_devices(devices, build, stem):
    """Draw the devices with the kit's PCells in one KLayout run and return them by name."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise SystemExit(f"{stem}: PDK_ROOT is not set")
    build.mkdir(parents=True, exist_ok=True)
    spec = build / f"{stem}_devices.json"
    gds = build / f"{stem}_devices.gds"
    spec.write_text(json.dumps(devices, indent=1) + "\n")
    environment = dict(os.environ, KLAYOUT_PATH=f"{kit}/ihp-sg13g2/libs.tech/klayout")
    command = ["klayout", "-zz", "-r", str(ROOT / "layout/pcells.py"), "-rd", f"spec={spec}", "-rd", f"out={gds}"]
    subprocess.run(command, env=environment, check=True, cwd=ROOT)

    # Check that every device came back
    cells = {cell.name: cell for cell in gdstk.read_gds(str(gds)).cells}
    missing = [device["name"] for device in devices if device["name"] not in cells]
    if missing:
        raise SystemExit(f"{stem}: the kit drew no {', '.join(missing)}")
    return cells
