import os
import re
import subprocess
from pathlib import Path

from .geometry import GRID_NM

# The kit's magicrc sets scalegrid 1 2, so one Magic internal unit is 5 nm.
UNIT_NM = GRID_NM
END_MARK = "NICECAP-END"
# Magic goes on after refusing a command. Look for these lines in its output.
ERROR_RE = re.compile(r"^(Unrecognized|Error|Cannot|Can't|Couldn't|No such|"
                      r".*not found|.*invalid|.*illegal)", re.IGNORECASE)


class MagicError(RuntimeError):
    """Magic failed, refused a command or did not write the cell."""


def _u(n):
    if n % UNIT_NM:
        raise MagicError(f"{n} nm is not a whole number of Magic units")
    return n // UNIT_NM


def tcl_for(cell, out_dir="."):
    """The Magic Tcl text that draws `cell` and writes OUT_DIR/NAME.mag and NAME.gds."""
    lines = [
        f"# Magic Tcl for cell {cell.name}, written by nicecap.magic; do not edit.",
        "# Coordinates are Magic internal units of 5 nm.",
        "units internal",
        "snap internal",
        "drc off",
        f"cellname create {cell.name}",
        f"load {cell.name} -silent",
    ]
    for layer, r in cell.shapes:
        lines.append(f"box values {_u(r.x0)} {_u(r.y0)} {_u(r.x1)} {_u(r.y1)}")
        lines.append(f"paint {layer}")
    for lb in cell.labels:
        r = lb.rect
        lines.append(f"box values {_u(r.x0)} {_u(r.y0)} {_u(r.x1)} {_u(r.y1)}")
        lines.append(f"label {lb.text} c {lb.layer}")
        if lb.port:
            lines.append(f"port make {lb.port}")
    # Saving to a path renames the cell to that path, and the GDS would carry it. Save from
    # inside OUT_DIR instead.
    lines += [
        f"cd {{{out_dir}}}",
        f"save {cell.name}",
        f"gds write {cell.name}",
        f"puts \"{END_MARK} {cell.name}\"",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


def run(tcl_path, log_path=None, cwd=None):
    """Run Magic in batch on one Tcl script; return its output or raise MagicError."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MagicError("PDK_ROOT is not set")
    rc = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise MagicError(f"no Magic rc file at {rc}")
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl_path)]
    try:
        p = subprocess.run(cmd, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                           cwd=cwd, timeout=600)
    except FileNotFoundError:
        raise MagicError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MagicError(f"magic timed out on {tcl_path}") from None
    out = p.stdout + p.stderr
    if log_path:
        Path(log_path).write_text(out)
    bad = [ln for ln in out.splitlines() if ERROR_RE.match(ln.strip())]
    if p.returncode != 0:
        raise MagicError(f"magic exited {p.returncode} on {tcl_path}")
    if bad:
        raise MagicError(f"magic refused commands in {tcl_path}: " + "; ".join(bad[:5]))
    if END_MARK not in out:
        raise MagicError(f"magic stopped before the end of {tcl_path}")
    return out


def build(cell, out_dir):
    """Write OUT_DIR/NAME.tcl, run Magic on it, and check that it wrote NAME.mag and NAME.gds."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    tcl = out_dir / f"{cell.name}.tcl"
    mag = out_dir / f"{cell.name}.mag"
    gds = out_dir / f"{cell.name}.gds"
    for f in (mag, gds):
        if f.exists():
            f.unlink()
    tcl.write_text(tcl_for(cell, out_dir.resolve()))
    try:
        run(tcl, log_path=out_dir / f"{cell.name}.magic.log")
        for f in (mag, gds):
            if not f.is_file() or f.stat().st_size == 0:
                raise MagicError(f"magic wrote no {f}")
    except MagicError:
        for f in (mag, gds):
            if f.exists():
                f.unlink()      # a half-made cell is never left for make to take
        raise
    return mag
