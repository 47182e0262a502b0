# Distem

Timing-error-detecting standard cells for SKY130 at a 0.5 V supply, made by a
Python sizing-and-layout loop: a width vector goes to a generator (jinja2
templates) that writes a Magic Tcl script; Magic draws it; the loop checks
DRC (Magic full style and the kit's KLayout deck), LVS (netgen against the
xschem schematic), extracts, measures with ngspice and writes Liberty and LEF.
Rows abut `sky130_fd_sc_hd` (2.72 um rows, 0.46 um site, 0.48 um met1 rails,
pins on li1, the kit's tap cells). Devices: `nfet_01v8_lvt`, `pfet_01v8`.

## Two commands on a fresh machine

```
make        # creates .venv, installs, rebuilds and signs off every registered cell,
            # writes lib/, runs the OpenROAD block, prints the summary table
make test   # sets up what it needs, then runs pytest over everything (what .ci/run calls)
```

Both need the process kit in `$PDK_ROOT/sky130A`, OpenROAD-flow-scripts in
`$FLOW_HOME`, and Magic, netgen, xschem, ngspice, KLayout, OpenSTA, Yosys and
Icarus Verilog on `PATH`. Without the kit the tests stop at once with `nokit`
and fail.

## Shape

| where | what |
|---|---|
| `cells/<key>/` | one cell: `cell.toml` (name, pins, function), `point.toml` (the committed width vector), the xschem schematic and symbol (the LVS reference), the Verilog model, `report.md` |
| `distem/` | one module a stage: `tech` (rules), `layout` + `generate` + `templates/` (Magic Tcl), `draw`, `drc_magic`, `klayout_drc`, `schematic`, `lvs`, `bench`, `characterize`, `liberty`, `lef`, `lef_check`, `kit_xor`, `verilog`, `block`, `drills`, `check`, `cli` |
| `distem/corners.toml` | corners as data (`tt_025C_0v50`, `ss_025C_0v50`) |
| `lib/` | committed views: LEF per cell, Liberty per corner, Verilog |
| `flow/` | the OpenROAD block |
| `build/` | run folders (never committed) |
| `KNOWN_GAPS.md` | the one list of figures not yet met; CI prints it |

Other commands: `.venv/bin/distem check inv_2` (every per-cell step, one
line each, non-zero exit on a FAIL), `distem layout`, `distem drills`,
`distem views`, `distem block`, `distem report`, `distem summary`; the
Makefile has `cells`, `views`, `block`, `drills`.

Python packages are those of `pyproject.toml` (numpy, scipy, pytest, jinja2,
pinned); all were served by the registry as named.
