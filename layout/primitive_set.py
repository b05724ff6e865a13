"""The primitive set that signoff/primitives.toml signs off, each cell drawn on its own into build/gds/CELL.gds.

    python -m layout.primitive_set [OUT_DIR]

The fixed edge set of the architecture (section 2.4): minimum W and L, many fingers, a bent rppd, the
smallest and a large cap_cmim, a ptap and an ntap ring. The TIA's own parameter sets join it once the TIA is sized.
"""
import sys
from pathlib import Path

import klayout.db as db

from layout import primitives as p
from layout.tech import DBU_UM

PRIMITIVES = {
    "nmos_w0p15_l0p13": (p.nmos, dict(w_um=0.15, l_um=0.13, ng=1)),
    "nmos_w10_l1_ng4": (p.nmos, dict(w_um=10, l_um=1, ng=4)),
    "pmos_w0p15_l0p13": (p.pmos, dict(w_um=0.15, l_um=0.13, ng=1)),
    "pmos_w10_l1_ng4": (p.pmos, dict(w_um=10, l_um=1, ng=4)),
    "rppd_w0p5_l10": (p.rppd, dict(w_um=0.5, l_um=10, bends=0)),
    "rppd_w0p5_l10_b2": (p.rppd, dict(w_um=0.5, l_um=10, bends=2)),
    "cmim_1p14x1p145": (p.cap_cmim, dict(w_um=1.14, l_um=1.145)),
    "cmim_25x25": (p.cap_cmim, dict(w_um=25, l_um=25)),
    "ptap_ring_5x5": (p.ptap_ring, dict(width_um=5, height_um=5)),
    "ntap_ring_5x5": (p.ntap_ring, dict(width_um=5, height_um=5)),
}


def write_cell(name: str, out_dir: Path) -> Path:
    """Draw one primitive into its own GDS; written under a temporary name and renamed when whole."""
    draw, params = PRIMITIVES[name]
    layout = db.Layout()
    layout.dbu = DBU_UM
    draw(layout, name, **params)
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / f"{name}.gds"
    partial = out_dir / f".{name}.partial.gds"
    layout.write(str(partial))
    partial.replace(target)
    return target


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    out_dir = Path(args[0] if args else "build/gds")
    try:
        for name in PRIMITIVES:
            write_cell(name, out_dir)
    except p.DrawError as error:
        print(f"layout.primitive_set: {error}", file=sys.stderr)
        return 2
    print(f"{len(PRIMITIVES)} primitives written to {out_dir}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
