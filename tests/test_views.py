"""The committed Verilog library view is the concatenation of the cells' models."""
from distem import paths, views
from distem.corners import all_corners


def test_committed_verilog_library_is_current():
    committed = (paths.LIB / "distem.v").read_text()
    assert committed == views.verilog_library(), "lib/distem.v is stale: run `distem views`"


def test_every_cell_has_its_views(cell):
    assert (paths.LIB / f"{cell.name}.lef").is_file()
    for corner in all_corners():
        text = (paths.LIB / f"distem__{corner}.lib").read_text()
        assert f'cell ("{cell.name}")' in text
    assert (cell.folder / "report.md").is_file()
    assert f"module {cell.name}" in (paths.LIB / "distem.v").read_text()
