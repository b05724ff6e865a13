import numpy as np
import pytest

from anthill_sizer import ngspice, predict, tables

KIT = "ihp-sg13g2"


def one_point(device):
    return [dict(name="one", device=device, corner="tt", w_um=1.0, l_um=0.5, ng=1, m=1, vgs=0.6, vds=0.6,
                 vsb=0.0, why="one finger")]


@pytest.mark.parametrize("device", tables.DEVICES)
def test_every_table_quantity_comes_from_one_op(tmp_path, device):
    model = tables.model_name(KIT, device)
    deck, names = predict.deck(KIT, "tt", one_point(device), tables.PSP + tuple(tables.FIXED.values()))
    plot = ngspice.run(ngspice.Job(name="op", deck=deck, vectors=names), root=tmp_path)["out.raw"][0]
    assert len(names) == len(tables.PSP) + len(tables.FIXED)
    for name in names:
        assert plot[name].shape == (1,) and np.isfinite(plot[name][0])
    for name in ("ids", "gm", "gds", "cgg", "vdss", "sid"):
        assert plot[tables.op_vector("xp0", model, name)][0] > 0, name


@pytest.mark.parametrize("device", tables.DEVICES)
def test_vdsat_is_no_psp_quantity(tmp_path, device):
    deck, names = predict.deck(KIT, "tt", one_point(device), ("vdsat",))
    with pytest.raises(ngspice.SpiceError, match="(?i)error"):
        ngspice.run(ngspice.Job(name="vdsat", deck=deck, vectors=names), root=tmp_path)
