import os
import subprocess
from dataclasses import dataclass
from pathlib import Path


GENERATOR = {"sg13_lv_nmos": "sg13g2::sg13_lv_nmos", "sg13_lv_pmos": "sg13g2::sg13_lv_pmos"}

# gate contacts, vias and guard rings are drawn by the assembler
OPTIONS = "m 1 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 guard 0"


class DeviceError(Exception):
    pass


@dataclass(frozen=True)
class Kind:
    model: str
    w: float
    l: float
    nf: int

    @property
    def name(self):
        kind = "n" if self.model.endswith("nmos") else "p"
        return f"{kind}_w{self.w:g}_l{self.l:g}_nf{self.nf}".replace(".", "p")


def kinds(cell):
    found = []
    for device in cell.devices:
        if device.model not in GENERATOR:
            raise DeviceError(f"{cell.name}: {device.name}: no generator for model {device.model}")
        for width in device.finger_widths:
            kind = Kind(device.model, width, device.l, 1)
            if kind not in found:
                found.append(kind)
    return found


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeviceError("PDK_ROOT is not set, so the kit's magicrc cannot be found")
    path = Path(root) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    if not path.is_file():
        raise DeviceError(f"kit magicrc not found: {path}")
    return path


def script(kinds_list):
    lines = []
    for kind in kinds_list:
        lines += [
            f"set name [magic::gencell_makecell {GENERATOR[kind.model]} w {kind.w:g} l {kind.l:g} nf {kind.nf} {OPTIONS}]",
            "load $name",
            f"gds write {kind.name}.gds",
            f'puts "aglay-device {kind.name} $name"',
        ]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def generate(cell, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    wanted = kinds(cell)
    if not wanted:
        return {}
    for kind in wanted:
        (folder / f"{kind.name}.gds").unlink(missing_ok=True)
    (folder / "devices.tcl").write_text(script(wanted))
    try:
        run = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), "devices.tcl"],
            cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL,
        )
    except FileNotFoundError:
        raise DeviceError("magic is not on PATH") from None
    log = run.stdout + run.stderr
    (folder / "magic.log").write_text(log)
    errors = [line for line in log.splitlines() if line.startswith(("Error", "error")) or "couldn't" in line.lower() and "Cell " not in line]
    if run.returncode != 0 or errors:
        detail = "\n".join(errors[-5:]) or log[-800:]
        raise DeviceError(f"{cell.name}: Magic failed (exit {run.returncode}):\n{detail}")
    result = {}
    for kind in wanted:
        path = folder / f"{kind.name}.gds"
        if not path.is_file() or path.stat().st_size < 200:
            raise DeviceError(f"{cell.name}: Magic wrote no layout for {kind.name}:\n{log[-800:]}")
        result[kind] = path
    return result

