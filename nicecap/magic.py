import os
import re
import subprocess
from pathlib import Path

from .geometry import GRID_NM

# The kit's magicrc sets scalegrid 1 2, so one Magic internal unit is 5 nm.
UNIT_NM = GRID_NM
END_MARK = "NICECAP-END"
# Magic 8.3 goes on after refusing a command, and says so only in its output. These are
# the forms it prints for the commands that tcl_for writes; a Tcl error ("Error parsing")
# also stops the script before the end mark.
ERROR_RE = re.compile(
    r"^(Error\b"                                       # Tcl errors, Magic's own "Error: ..."
    r"|Unrecognized layer:"                            # paint, erase
    r"|Unknown layer:"                                 # label
    r"|Unknown vector outline font"                    # label: a bad position
    r"|Coordinate value cannot be parsed"              # box values
    r"|Usage:"                                         # a wrong number of arguments
    r"|Label name contains illegal"                    # label: a space, a slash, a control
    r"|Can't have null label name"
    r"|Exactly one label may be present under the cursor box"    # port make
    r"|Cell \S+ couldn't be read"                      # load
    r"|(Warning: )?Cannot open"                        # save, gds write
    r"|Calma output error"                             # gds write
    r"|\S+ (is not|isn't) a valid \w+)")                # a bad option
# Magic refuses these in a label's text.
LABEL_REFUSED = re.compile(r"[ /]|[^\x21-\x7e]")
# Tcl specials in a word
TCL_SPECIAL = re.compile(r"([^\w.+-])")


class MagicError(RuntimeError):
    """Magic failed, refused a command or did not write the cell."""


def _u(n):
    if n % UNIT_NM:
        raise MagicError(f"{n} nm is not a whole number of Magic units")
    return n // UNIT_NM


def tcl_word(text):
    """`text` as one Tcl word, with nothing substituted."""
    return TCL_SPECIAL.sub(r"\\\1", text)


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
        if not lb.text or LABEL_REFUSED.search(lb.text):
            raise MagicError(f"label {lb.text!r} in {cell.name}: Magic refuses an empty label "
                             f"and a space, a slash or a control character in one")
        r = lb.rect
        lines.append(f"box values {_u(r.x0)} {_u(r.y0)} {_u(r.x1)} {_u(r.y1)}")
        lines.append(f"label {tcl_word(lb.text)} c {lb.layer}")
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


def refusals(output):
    """The lines of Magic's output that say it refused a command."""
    return [ln.strip() for ln in output.splitlines() if ERROR_RE.match(ln.strip())]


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
    bad = refusals(out)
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
