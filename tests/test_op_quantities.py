import numpy as np
import pytest

from anthill_sizer import kit as kits
from anthill_sizer import ngspice, tables

KIT = "ihp-sg13g2"


def op_deck(device, names):
    library, sections = kits.kit(KIT).corner_libs["mos"]
    sign = 1 if device == "nmos" else -1
    return "\n".join([
        f"every table quantity of one {device}",
        f".lib {library} {sections['tt']}",
        f"vg g 0 {sign * 0.6}",
        f"vd d 0 {sign * 0.6}",
        "vb b 0 0",
        f"xm d g 0 b {tables.model_name(KIT, device)} w=1u l=0.5u ng=1",
        ".control",
        "set filetype=binary",
        "save " + " ".join(names),
        "op",
        "write out.raw " + " ".join(names),
        ".endc",
        ".end",
    ]) + "\n"


@pytest.mark.parametrize("device", tables.DEVICES)
def test_every_table_quantity_comes_from_one_op(tmp_path, device):
    model = tables.model_name(KIT, device)
    names = tuple(tables.op_vector("xm", model, part) for part in tables.PSP + tuple(tables.FIXED.values()))
    plot = ngspice.run(ngspice.Job(name="op", deck=op_deck(device, names), vectors=names), root=tmp_path)["out.raw"][0]
    for name in names:
        assert plot[name].shape == (1,) and np.isfinite(plot[name][0])
    for name in ("ids", "gm", "gds", "cgg", "vdss", "sid"):
        assert plot[tables.op_vector("xm", model, name)][0] > 0, name


@pytest.mark.parametrize("device", tables.DEVICES)
def test_vdsat_is_no_psp_quantity(tmp_path, device):
    name = tables.op_vector("xm", tables.model_name(KIT, device), "vdsat")
    with pytest.raises(ngspice.SpiceError, match="(?i)error"):
        ngspice.run(ngspice.Job(name="vdsat", deck=op_deck(device, (name,)), vectors=(name,)), root=tmp_path)
