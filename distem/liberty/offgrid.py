"""An independent check of a combinational cell's tables: one arc
re-simulated between index points, driven by a chain of our own extracted
distem__inv_2, against the table's bilinear interpolation at the measured
pin slew."""
from __future__ import annotations

import math
from pathlib import Path

from .. import characterize as ch
from ..artifacts import Run
from ..cells import registry
from ..corners import corner as get_corner
from ..errors import DistemError
from ..result import StepResult
from .read import parse_file, table
from .write import lib_path

OFFGRID_REL = 0.05
OFFGRID_ABS_NS = 0.002
DRIVER = "inv_2"              # the real driver cell of the off-grid check



def offgrid_agrees(sim_ns: float, table_ns: float) -> tuple[bool, float]:
    """(agrees, tolerance in ns): the simulated delay within OFFGRID_REL of the
    table's interpolation, or OFFGRID_ABS_NS where that is larger."""
    tol = max(OFFGRID_REL * abs(table_ns), OFFGRID_ABS_NS)
    return abs(sim_ns - table_ns) <= tol, tol


def offgrid_check(run: Run, corner: str, lib: Path | None = None, folder: Path | None = None,
                  out_edge: str = "fall") -> StepResult:
    """Re-simulate the cell's first arc (output edge `out_edge`) between index points.

    The input is driven by two of our own extracted distem__inv_2 in a chain,
    so its waveform is a real one; a capacitor on the pin sets the slew near
    the geometric mean of slew index points 1 and 2 (chosen from the driver's
    own table), the load is the geometric mean of load points 2 and 3. The
    measured 50 % delay is compared with the table's bilinear interpolation at
    the slew measured at the pin: within 5 % or 2 ps, the larger.
    """
    step = f"liberty.offgrid.{corner}"
    cn = get_corner(corner)
    lib = lib or lib_path(corner)
    L = parse_file(lib)
    cell = run.cell
    arc = ch.arcs_of(cell)[0]
    flip = {"rise": "fall", "fall": "rise"}
    in_edge = flip[out_edge] if arc["timing_sense"] == "negative_unate" else out_edge
    t_cell = table(L, cell.name, arc["pin"], arc["related_pin"], f"cell_{out_edge}")
    drv_cell = registry()[DRIVER]
    drv_nl = ch.extracted(Run.of(drv_cell))
    drv_in = drv_cell.inputs[0]
    drv_out = drv_cell.outputs[0]
    # the driver's output edge is the cell's input edge
    t_drv = table(L, drv_cell.name, drv_out, drv_in, f"{in_edge}_transition")
    s = t_cell.index_1
    c = t_cell.index_2
    s_target = math.sqrt(s[1] * s[2])
    load = math.sqrt(c[2] * c[3])
    pin_cap = float(L.find("cell", cell.name).find("pin", arc["related_pin"]).attr("capacitance")[0])
    # total load on the driver giving s_target (its own input slew taken as s_target too)
    lo, hi = 0.0, t_drv.index_2[-1] * 4
    for _ in range(60):                  # bisection, fixed count
        mid = (lo + hi) / 2
        if t_drv.at(s_target, mid) < s_target:
            lo = mid
        else:
            hi = mid
    c_extra = max(0.0, lo - pin_cap)

    v = cn.vdd
    mid_v = v / 2
    lo_v, hi_v = v * ch.SLEW_LO_PCT / 100, v * ch.SLEW_HI_PCT / 100
    # a fast-ish source ramp into the first driver; its slew does not reach the pin
    src_slew = s[1] * 1e-9
    t0 = 1e-9
    window = t0 + src_slew / 0.6 + 4 * (2 * max(max(r) for r in t_drv.values) + max(max(r) for r in t_cell.values)) * 1e-9
    folder = folder or (run.sub("lib") / corner / "offgrid")
    folder.mkdir(parents=True, exist_ok=True)
    v0, v1 = ch.edge_levels(v, in_edge)      # the source edge: two inversions keep it
    nodes = ["src", "n1", "pin", "out"]
    lines = [f"* off-grid check {cell.name} {arc['related_pin']} {in_edge} -> {arc['pin']} {out_edge} {corner}"]
    includes = {drv_nl.path.resolve(), ch.extracted(run).path.resolve()}
    for inc in sorted(includes):
        text = inc.read_text()
        clean = ch.spice.clean_netlist(text)
        if clean != text:
            p = folder / (inc.stem + ".clean.spice")
            p.write_text(clean)
            inc = p
        lines.append(f".include {inc}")
    lines.append(ch.spice.model_lines(cn).rstrip())
    lines.append(f"vdd vdd 0 {v}")
    lines.append(f"vsrc src 0 {ch.ramp(v0, v1, t0, src_slew)}")

    def inst(name, nl, conn):
        m = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", **conn}
        return f"{name} " + " ".join(m[p] for p in nl.pins) + f" {nl.subckt}"

    dut_nl = ch.extracted(run)
    lines.append(inst("xd1", drv_nl, {drv_in: "src", drv_out: "n1"}))
    lines.append(inst("xd2", drv_nl, {drv_in: "n1", drv_out: "pin"}))
    side = {p: ("vdd" if b else "0") for p, b in arc["side"].items()}
    lines.append(inst("xdut", dut_nl, {**side, arc["related_pin"]: "pin", arc["pin"]: "out",
                                        **{o: f"o_{o}" for o in cell.outputs if o != arc["pin"]}}))
    lines.append(f"cpin pin 0 {c_extra * 1e-12:.6e}")
    lines.append(f"cload out 0 {load * 1e-12:.6e}")
    for o in cell.outputs:
        if o != arc["pin"]:
            lines.append(f"cl_{o} o_{o} 0 {load * 1e-12:.6e}")
    a, b = (lo_v, hi_v) if in_edge == "rise" else (hi_v, lo_v)
    lines += [f".tran {window / ch.STEPS_PER_WINDOW:.4e} {window * (1 + 1e-4):.6e}",
              f".meas tran slew trig v(pin) val={a} {in_edge}=1 targ v(pin) val={b} {in_edge}=1",
              f".meas tran delay trig v(pin) val={mid_v} {in_edge}=1 targ v(out) val={mid_v} {out_edge}=1",
              f".meas tran vend find v(out) at={window:.6e}", ".end", ""]
    deck = folder / "offgrid.spice"
    deck.write_text("\n".join(lines))
    m = ch.parse_measures(ch.spice.run(deck, log=folder / "offgrid.log"), ["slew", "delay", "vend"], deck)
    if abs(m["vend"] - (v if out_edge == "rise" else 0.0)) > ch.SETTLE_TOL * v:
        raise DistemError(f"{deck}: output not settled ({m['vend']:.4f} V at the window's end)")
    slew_ns, delay_ns = m["slew"] * 1e9, m["delay"] * 1e9
    expect = t_cell.at(slew_ns, load)
    agree, tol = offgrid_agrees(delay_ns, expect)
    inside = s[0] < slew_ns < s[-1]
    offgrid = slew_ns not in s and load not in c
    ok = agree and inside and offgrid
    fig = (f"{cell.name} {arc['related_pin']}->{arc['pin']} {out_edge}: sim {delay_ns:.4g} ns, table "
           f"{expect:.4g} ns at slew {slew_ns:.4g} ns, load {load:.4g} pF "
           f"({100 * (delay_ns - expect) / expect:+.2f} %, tol {tol:.3g} ns)")
    if not inside:
        fig += f"; pin slew outside the index {s[0]}-{s[-1]} ns"
    return StepResult(step, ok, fig)
