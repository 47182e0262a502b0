"""Each cell's Verilog model: its ports in the kit's order, and its power-aware
part under Icarus (a supply pin at the wrong level makes the output X).

The kit's order, read from the kit's own models of each cell's peer: the
outputs, the inputs, then VPWR, VGND, VPB, VNB (sky130_fd_sc_hd__or4_1 is
`(X, A, B, C, D, VPWR, VGND, VPB, VNB)`). A netlist that connects a cell by
position, as some flows write them, then means the same pins for ours as for
the kit's.
"""
from __future__ import annotations

import itertools
import re
import subprocess
from pathlib import Path

import pytest

from distem import cells, paths, vectors
from conftest import COMBINATIONAL

REGISTRY = cells.registry()
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
KIT_VERILOG = ("primitives.v", "sky130_fd_sc_hd.v")


def header_ports(text: str, module: str, power_pins: bool, where: str) -> list[str]:
    """The port list of the first `module <module> (...)` of `text`, read with
    or without `define USE_POWER_PINS (only that `ifdef is understood)."""
    m = re.search(rf"^\s*module\s+{re.escape(module)}\s*\((.*?)\);", text, re.S | re.M)
    assert m, f"{where}: no 'module {module} (...);'"
    ports, keep, depth = [], [True], 0
    for line in m.group(1).splitlines():
        s = line.split("//", 1)[0].strip()
        if s.startswith("`ifdef") or s.startswith("`ifndef"):
            assert s.split()[1:] == ["USE_POWER_PINS"], f"{where}: unexpected '{s}' in the port list"
            keep.append(power_pins if s.startswith("`ifdef") else not power_pins)
        elif s.startswith("`else"):
            keep[-1] = not keep[-1]
        elif s.startswith("`endif"):
            keep.pop()
        elif all(keep):
            ports += [w for w in re.split(r"[\s,]+", s) if w]
    assert len(keep) == 1, f"{where}: unbalanced `ifdef in the port list of {module}"
    return ports


def kit_order(c: cells.Cell, power_pins: bool = True) -> list[str]:
    return list(c.outputs) + list(c.inputs) + (list(SUPPLIES) if power_pins else [])


# ---- the order

@pytest.mark.parametrize("key", sorted(REGISTRY))
@pytest.mark.parametrize("power_pins", [True, False], ids=["pp", "nopp"])
def test_model_ports_in_the_kits_order(key, power_pins):
    c = REGISTRY[key]
    for path in (c.verilog, paths.LIB / "distem.v"):
        got = header_ports(path.read_text(), c.name, power_pins, str(path))
        assert got == kit_order(c, power_pins), f"{path}: {c.name} ports {got}"


@pytest.mark.parametrize("key", sorted(REGISTRY))
def test_kit_peer_model_has_that_order(key):
    """The order asked of ours is the kit's: the peer's own model, read in place."""
    c = REGISTRY[key]
    assert c.kit_peer, f"{c.name}: no kit_peer in cell.toml"
    kit = (paths.hd_ref() / "verilog" / "sky130_fd_sc_hd.v").read_text()
    # its first module is the power-pin one, whose port list has no `ifdef
    assert header_ports(kit, c.kit_peer, True, c.kit_peer) == kit_order(c, True)


def test_header_parser_sees_a_wrong_order():
    """The reader is not blind: a model with its output last reads as such."""
    c = REGISTRY["inv_2"]
    text = c.verilog.read_text().replace("    Y,\n    A\n", "    A,\n    Y\n", 1)
    assert header_ports(text, c.name, True, "edited") == ["A", "Y", *SUPPLIES]
    assert header_ports(text, c.name, True, "edited") != kit_order(c)


# ---- the power-aware part under Icarus

# name -> (VPWR, VGND, VPB, VNB), and whether the output is the logic function
# (True) or X (False). As the kit's models (udp_pwrgood_pp$PG on VPWR and VGND
# only), the well pins do not gate the output.
SUPPLY_CASES = {
    "powered": (("1", "0", "1", "0"), True),
    "vpwr_low": (("0", "0", "1", "0"), False),
    "vgnd_high": (("1", "1", "1", "0"), False),
    "vpwr_float": (("z", "0", "1", "0"), False),
    "wells_reversed": (("1", "0", "0", "1"), True),
}


def bench(module: str, c: cells.Cell) -> tuple[str, list[tuple[str, dict, bool]]]:
    """A testbench that applies every input combination under every supply case."""
    ins, outs = c.inputs, c.outputs
    rows = []
    lines = ["`timescale 1ns / 1ps", "module distem_power_tb;",
             *[f"    reg {p};" for p in ins + SUPPLIES], *[f"    wire {p};" for p in outs],
             f"    {module} dut ({', '.join(f'.{p}({p})' for p in outs + ins + SUPPLIES)});",
             "    initial begin"]
    fmt = " ".join(f"{p}=%b" for p in outs)
    for case, (levels, powered) in SUPPLY_CASES.items():
        for bits in itertools.product("01", repeat=len(ins)):
            vec = dict(zip(ins, map(int, bits)))
            lines += [f"        {p} = 1'b{v};" for p, v in zip(SUPPLIES + ins, levels + bits)]
            lines.append(f"        #10 $display(\"ROW {len(rows)} {fmt}\", {', '.join(outs)});")
            rows.append((case, vec, powered))
    lines += [f"        $display(\"END {len(rows)}\");", "        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines), rows


def simulate(folder: Path, sources: list[Path], defines: list[str], tb: str) -> str:
    (folder / "tb.v").write_text(tb)
    exe = folder / "tb.vvp"
    comp = subprocess.run([paths.tool("iverilog"), "-g2005", "-o", str(exe), *[f"-D{d}" for d in defines],
                           *map(str, sources), str(folder / "tb.v")], capture_output=True, text=True)
    assert comp.returncode == 0, comp.stdout + comp.stderr
    sim = subprocess.run([paths.tool("vvp"), "-n", str(exe)], capture_output=True, text=True, cwd=folder)
    assert sim.returncode == 0, sim.stdout + sim.stderr
    return sim.stdout


def outputs_of(text: str, n: int, outs) -> list[dict[str, str]]:
    assert f"END {n}" in text.splitlines(), f"simulation did not finish:\n{text[-500:]}"
    got = []
    for k, line in enumerate(ln for ln in text.splitlines() if ln.startswith("ROW ")):
        words = line.split()
        assert words[1] == str(k), line
        got.append(dict(w.split("=") for w in words[2:]))
    assert len(got) == n and all(set(g) == set(outs) for g in got)
    return got


@pytest.mark.parametrize("key", COMBINATIONAL)
def test_model_output_is_x_unless_powered(key, scratch):
    c = REGISTRY[key]
    tb, rows = bench(c.name, c)
    got = outputs_of(simulate(scratch, [c.verilog], ["USE_POWER_PINS"], tb), len(rows), c.outputs)
    for (case, vec, powered), out in zip(rows, got):
        for o in c.outputs:
            want = str(vectors.evaluate(c.functions[o], vec)) if powered else "x"
            assert out[o] == want, f"{c.name} {case} {vec}: {o}={out[o]}, expected {want}"
    # both kinds of answer were seen: the bench can tell 0/1 from X
    seen = {v for out in got for v in out.values()}
    assert {"0", "1", "x"} <= seen, seen


@pytest.mark.parametrize("key", COMBINATIONAL)
def test_model_answers_as_the_kit_peer_does(key, scratch):
    """The kit peer's own model (read in place, FUNCTIONAL, USE_POWER_PINS)
    under the same bench gives the same 0/1/X on every row."""
    c = REGISTRY[key]
    tb, rows = bench(c.name, c)
    ours = outputs_of(simulate(scratch, [c.verilog], ["USE_POWER_PINS"], tb), len(rows), c.outputs)
    kit_tb, _ = bench(c.kit_peer, c)
    vdir = paths.hd_ref() / "verilog"
    kit_folder = scratch / "kit"
    kit_folder.mkdir()
    kit = outputs_of(simulate(kit_folder, [vdir / f for f in KIT_VERILOG],
                              ["USE_POWER_PINS", "FUNCTIONAL", "UNIT_DELAY="], kit_tb), len(rows), c.outputs)
    diff = [(r[0], r[1], a, b) for r, a, b in zip(rows, ours, kit) if a != b]
    assert not diff, f"{c.name} and {c.kit_peer} differ on {len(diff)} rows, first {diff[:3]}"


def test_bench_sees_a_model_that_ignores_power(scratch):
    """A model whose output ignores VPWR fails the power test's expectation."""
    c = REGISTRY["inv_2"]
    text = c.verilog.read_text()
    bad = text.replace("assign Y = power_good ? y_logic : 1'bx;", "assign Y = y_logic;")
    assert bad != text
    model = scratch / c.verilog.name
    model.write_text(bad)
    tb, rows = bench(c.name, c)
    got = outputs_of(simulate(scratch, [model], ["USE_POWER_PINS"], tb), len(rows), c.outputs)
    assert any(not powered and out["Y"] != "x" for (_, _, powered), out in zip(rows, got))
