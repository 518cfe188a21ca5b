"""Corner headers and an ngspice runner shared by the sizing scripts."""

import os
import pathlib
import subprocess

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"

# same corners as the locked limits: name, process, supply, temperature, res/cap
CORNERS = {
    "tt_027C_1v80": ("tt", 1.80, 27, "nom"),
    "ss_n40C_1v62": ("ss", 1.62, -40, "high"),
    "ff_085C_1v98": ("ff", 1.98, 85, "low"),
}

RESCAP = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}


def header(corner):
    """Model include lines for one corner, in the order the kit's own .lib section uses."""
    process, vdd, temp, rc = CORNERS[corner]
    if not COMBINED.is_dir():
        raise FileNotFoundError(f"kit models not found under {COMBINED}")
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
        f".include {COMBINED}/continuous/parameters_res_{rc}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{rc}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {COMBINED}/continuous/models_{part}.spice")
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{RESCAP[rc]}.spice",
        f".include {COMBINED}/rescap/{RESCAP[rc]}__lin.spice",
        f".temp {temp}",
        f".param vdd={vdd}",
        ".options num_threads=1",
    ]
    return "\n".join(lines) + "\n"


def diffusion(width_um):
    """ad, as, pd and ps for a single-finger device with 0.29 um diffusion ends."""
    area = 0.29 * width_um
    perimeter = 2 * (width_um + 0.29)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def run(deck, folder, name):
    """Run one batch deck in its own folder and return the folder; fail on any ngspice error."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    # the kit's own start-up settings, so parameters read as they do under signoff
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise RuntimeError(f"ngspice failed on {path}, see {name}.log")
    return folder


def read_columns(path, names):
    """Read a wrdata file whose columns come in (x, y) pairs, one pair per vector in names."""
    rows = []
    for line in pathlib.Path(path).read_text().split("\n"):
        if not line.strip():
            continue
        values = [float(v) for v in line.split()]
        if len(values) != 2 * len(names):
            raise ValueError(f"{path}: expected {2 * len(names)} columns, got {len(values)}")
        rows.append([values[0]] + values[1::2])
    if not rows:
        raise ValueError(f"{path}: no data")
    return rows
