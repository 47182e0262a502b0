"""Liberty files of the Distem cells, from our own ngspice characterisation:
one module a job.

* `write`: the characterisation data (distem.characterize JSON, the LEF
  area, the cell.toml functions) of every registered cell at one corner as
  lib/distem__<corner>.lib;
* `read`: the text parsed into groups, and a cell's table read back;
* `compare`: a regenerated file against the committed one, within tolerance;
* `offgrid`: an arc re-simulated between index points, driven by our own
  extracted distem__inv_2, against the table's interpolation;
* `sta`: OpenSTA reads every file without an error or a warning;
* `shape`: every table of a cell monotone where the physics says so and
  smooth (each entry against its neighbours' surface).

* `verify`: the independent bench of every entry type of a combinational cell.
"""
from .compare import FLOORS, REL_TOL, TIME_ABS_NS, compare, quantity, within
from .offgrid import DRIVER, OFFGRID_ABS_NS, OFFGRID_REL, offgrid_agrees, offgrid_check
from .read import Group, Table, numbers, parse, parse_file, table, table_of
from .sta import sta_check
from .write import (DELAY_TABLES, PG_PINS, POWER_TABLES, PROCESS, cell_area, cell_data, collect,
                    lib_path, library_text, num, write)

__all__ = ["FLOORS", "REL_TOL", "TIME_ABS_NS", "compare", "quantity", "within", "DRIVER", "OFFGRID_ABS_NS",
           "OFFGRID_REL", "offgrid_agrees", "offgrid_check", "Group", "Table", "numbers", "parse",
           "parse_file", "table", "table_of", "sta_check", "DELAY_TABLES", "PG_PINS", "POWER_TABLES", "PROCESS",
           "cell_area", "cell_data", "collect", "lib_path", "library_text", "num", "write"]
