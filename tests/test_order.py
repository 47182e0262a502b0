"""The users' order of `make test` (tests/conftest.py): central cells first, in
their order, then the block, then sequential cells and proofs, then the rest."""
from pathlib import Path
from types import SimpleNamespace

from conftest import CENTRAL, REGISTRY, cell_key_of, rank


def _item(file: str, **params):
    callspec = SimpleNamespace(params=params) if params else None
    return SimpleNamespace(path=Path("tests") / file, callspec=callspec)


def test_central_cells_come_first_in_their_order_then_block_then_sequential_then_rest():
    items = [
        _item("test_views.py"),                              # the rest
        _item("test_proofs.py", key="proof_dff", step="lvs"),  # a sequential proof
        _item("test_block.py", step="block.lvs"),            # the block
        _item("test_signoff.py", cell="error4_1", step="lvs"),
        _item("test_bench.py", key="inv_2", corner="tt_025C_0v50"),
        _item("test_bench.py", n=4),                         # the rest, not a cell
    ]
    ordered = sorted(items, key=rank)
    assert [cell_key_of(i) or i.path.name for i in ordered] == [
        "inv_2", "error4_1", "test_block.py", "test_proofs.py", "test_views.py", "test_bench.py"]


def test_every_central_cell_that_landed_is_registered_as_combinational_or_sequential():
    landed = [k for k in CENTRAL if k in REGISTRY]
    assert landed[:2] == ["inv_2", "error4_1"]
    # a registered cell outside CENTRAL still gets a rank (sequential or rest)
    for key, cell in REGISTRY.items():
        r = rank(_item("test_signoff.py", cell=key))
        assert r[0] == (0 if key in CENTRAL else 2 if cell.kind != "combinational" else 3)
