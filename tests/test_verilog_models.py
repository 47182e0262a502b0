"""Each cell's Verilog model: its ports in the kit's order, and its power-aware
part under Icarus (a supply pin at the wrong level makes the output X).

The kit's order, read from the kit's own models of each cell's peer: the
outputs, the inputs, then VPWR, VGND, VPB, VNB (sky130_fd_sc_hd__or4_1 is
`(X, A, B, C, D, VPWR, VGND, VPB, VNB)`). A netlist that connects a cell by
position, as some flows write them, then means the same pins for ours as for
the kit's.
"""
from __future__ import annotations

import dataclasses
import itertools
import re
import subprocess
from pathlib import Path

import pytest

from distem import cells, liberty, paths, vectors, verilog
from conftest import FLOPS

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


# A flop's data sequence: each value captured after a hold and after a toggle.
FLOP_DATA = (0, 1, 1, 0, 0, 1)


def expected(c: cells.Cell, out: str, vec: dict) -> int:
    """The output's value for the row's inputs: a gate's logic function; a
    flop's state after a rising clock edge captured `vec` (the [ff] next
    state; an output naming the inverted state variable takes its inverse)."""
    if c.kind == "combinational":
        return vectors.evaluate(c.functions[out], vec)
    if c.kind == "flop":
        nxt = vectors.evaluate(c.ff["next_state"], {p: v for p, v in vec.items() if p != c.clock})
        return nxt if c.functions[out] == c.ff["state"][0] else 1 - nxt
    raise AssertionError(f"{c.name}: no expectation for kind {c.kind}")


def _rows(c: cells.Cell) -> list[dict]:
    """The input rows of one supply case: every combination for a gate; for a
    flop, the data sequence FLOP_DATA (every data input together), each row
    then clocked in."""
    if c.kind == "combinational":
        return [dict(zip(c.inputs, map(int, bits))) for bits in itertools.product("01", repeat=len(c.inputs))]
    return [{p: v for p in c.data_inputs} for v in FLOP_DATA]


def bench(module: str, c: cells.Cell) -> tuple[str, list[tuple[str, dict, bool]]]:
    """A testbench that applies every row (see _rows) under every supply case;
    a flop's row is set with the clock low, then one rising clock edge."""
    ins, outs = c.inputs, c.outputs
    rows = []
    lines = ["`timescale 1ns / 1ps", "module distem_power_tb;",
             *[f"    reg {p};" for p in ins + SUPPLIES], *[f"    wire {p};" for p in outs],
             f"    {module} dut ({', '.join(f'.{p}({p})' for p in outs + ins + SUPPLIES)});",
             "    initial begin"]
    fmt = " ".join(f"{p}=%b" for p in outs)
    for case, (levels, powered) in SUPPLY_CASES.items():
        for vec in _rows(c):
            lines += [f"        {p} = 1'b{v};" for p, v in zip(SUPPLIES, levels)]
            lines += [f"        {p} = 1'b{v};" for p, v in vec.items()]
            if c.kind == "flop":
                lines += [f"        {c.clock} = 1'b0;", f"        #10 {c.clock} = 1'b1;"]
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


@pytest.mark.parametrize("key", sorted(REGISTRY))
def test_model_output_is_x_unless_powered(key, scratch):
    c = REGISTRY[key]
    tb, rows = bench(c.name, c)
    got = outputs_of(simulate(scratch, [c.verilog], ["USE_POWER_PINS"], tb), len(rows), c.outputs)
    for (case, vec, powered), out in zip(rows, got):
        for o in c.outputs:
            want = str(expected(c, o, vec)) if powered else "x"
            assert out[o] == want, f"{c.name} {case} {vec}: {o}={out[o]}, expected {want}"
    # both kinds of answer were seen: the bench can tell 0/1 from X
    seen = {v for out in got for v in out.values()}
    assert {"0", "1", "x"} <= seen, seen


@pytest.mark.parametrize("key", sorted(REGISTRY))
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


# ---- a flop's specify block (distem.verilog) against its Liberty

DEV_LIB = Path(__file__).parent / "cases" / "liberty_dff_dev.lib"   # hand-written development fixture
NUM = r"(-?\d+(?:\.\d+)?)"


def lib_sources(c: cells.Cell) -> list[Path]:
    """The Liberty files a flop's specify is checked against: the committed
    typical corner (the one the model is generated from) and, for dff_1, the
    hand-written development fixture (negative hold included)."""
    return [paths.LIB / f"distem__{verilog.CORNER}.lib"] + ([DEV_LIB] if c.key == "dff_1" else [])


def lib_entries(lib_file: Path, c: cells.Cell) -> dict[str, float]:
    """The values the flop's specify must carry, read from the Liberty with the
    parser's groups walked here (not distem.verilog's walk): name -> ns."""
    lib = liberty.parse_file(lib_file)
    cg = lib.find("cell", c.name)
    clk, d, q = c.clock, c.data_inputs[0], c.outputs[0]
    pins = {g.args[0]: g for g in cg.groups if g.kind == "pin"}

    def tab(pin, ttype, kind, point):
        hits = [t for g in pins[pin].groups if g.kind == "timing" and g.attr("timing_type") == (ttype,)
                and g.attr("related_pin") == (clk,) for t in g.groups if t.kind == kind]
        assert len(hits) == 1, f"{lib_file.name}: {len(hits)} {ttype} {kind} tables on {pin}"
        rows = [[float(x) for x in r.split(",")] for r in hits[0].attr("values")]
        return rows[point[0]][point[1]]
    out = {"cq_rise": tab(q, "rising_edge", "cell_rise", verilog.SPEC_POINT),
           "cq_fall": tab(q, "rising_edge", "cell_fall", verilog.SPEC_POINT)}
    for edge, kind in (("rise", "rise_constraint"), ("fall", "fall_constraint")):
        out[f"setup_{edge}"] = tab(d, "setup_rising", kind, verilog.CONSTRAINT_POINT)
        out[f"hold_{edge}"] = tab(d, "hold_rising", kind, verilog.CONSTRAINT_POINT)
    out["width_high"] = float(pins[clk].attr("min_pulse_width_high")[0])
    out["width_low"] = float(pins[clk].attr("min_pulse_width_low")[0])
    return out


def specify_entries(text: str, c: cells.Cell) -> dict[str, float]:
    """The same names read back from a model's specify block."""
    clk, d, q = c.clock, c.data_inputs[0], c.outputs[0]
    block = text[text.index("// BEGIN specify"):text.index("// END specify")]
    m = re.search(rf"\(posedge {clk} => \({q} \+: {d}\)\) = \({NUM}, {NUM}\);", block)
    assert m, block
    out = {"cq_rise": float(m.group(1)), "cq_fall": float(m.group(2))}
    for edge, word in (("rise", "posedge"), ("fall", "negedge")):
        m = re.search(rf"\$setuphold\(posedge {clk}, {word} {d}, {NUM}, {NUM}, notifier\);", block)
        assert m, block
        out[f"setup_{edge}"], out[f"hold_{edge}"] = float(m.group(1)), float(m.group(2))
    for name, word in (("width_high", "posedge"), ("width_low", "negedge")):
        m = re.search(rf"\$width\({word} {clk}, {NUM}, 0, notifier\);", block)
        assert m, block
        out[name] = float(m.group(1))
    return out


def model_from(c: cells.Cell, lib_file: Path, folder: Path) -> Path:
    """The flop's model with its specify regenerated from lib_file, in folder."""
    out = folder / c.verilog.name
    out.write_text(verilog.regenerate(c, lib_file))
    return out


@pytest.mark.parametrize("key", FLOPS)
def test_flop_specify_carries_the_liberty_values(key, scratch):
    c = REGISTRY[key]
    for lib_file in lib_sources(c):
        text = model_from(c, lib_file, scratch).read_text()
        want, got = lib_entries(lib_file, c), specify_entries(text, c)
        assert set(got) == set(want)
        for k in want:     # rounded to the model's 1 ps precision, nothing more
            assert abs(got[k] - want[k]) <= 0.0005 + 1e-9, f"{lib_file.name} {k}: {got[k]} vs {want[k]}"
        i, j = verilog.SPEC_POINT
        ci, di = verilog.CONSTRAINT_POINT
        assert f"({c.clock} slew index {i}, load index {j})" in text
        assert f"({c.clock} slew index {ci}, data slew index {di})" in text
    assert any(v < 0 for v in lib_entries(DEV_LIB, REGISTRY["dff_1"]).values()), "no negative check value"


@pytest.mark.parametrize("key", FLOPS)
def test_committed_flop_specify_is_the_liberty_s(key):
    c = REGISTRY[key]
    r = verilog.check([c])
    assert r.ok, r.detail
    want = lib_entries(lib_sources(c)[0], c)
    got = specify_entries(c.verilog.read_text(), c)
    assert all(abs(got[k] - want[k]) <= 0.0005 + 1e-9 for k in want), (got, want)


def _mutate(text: str, c: cells.Cell, entry: str, new) -> str:
    """The Liberty text with one of lib_entries' values replaced by new(old)."""
    cell_at = text.index(f'cell ("{c.name}")')
    if entry.startswith("width_"):
        attr = f"min_pulse_width_{entry[6:]}"
        m = re.compile(rf"({attr} : )([-\d.e+]+);").search(text, cell_at)
        return text[:m.start(2)] + f"{new(float(m.group(2))):.6g}" + text[m.end(2):]
    what = {"cq": (c.outputs[0], "rising_edge", verilog.SPEC_POINT),
            "setup": (c.data_inputs[0], "setup_rising", verilog.CONSTRAINT_POINT),
            "hold": (c.data_inputs[0], "hold_rising", verilog.CONSTRAINT_POINT)}
    head, edge = entry.split("_")
    pin, ttype, (i, j) = what[head]
    kind = f"cell_{edge}" if head == "cq" else f"{edge}_constraint"
    at = text.index(f'pin ("{pin}")', cell_at)
    at = text.index(f'timing_type : "{ttype}";', at)
    at = text.index(f"{kind} (", at)
    at = text.index("values (", at)
    rows = list(re.compile(r'"([^"]*)"').finditer(text, at))[:i + 1]
    vals = rows[i].group(1).split(", ")
    vals[j] = f"{new(float(vals[j])):.6g}"
    return text[:rows[i].start(1)] + ", ".join(vals) + text[rows[i].end(1):]


ENTRIES = ("cq_rise", "cq_fall", "setup_rise", "setup_fall", "hold_rise", "hold_fall", "width_high", "width_low")


@pytest.mark.parametrize("key", FLOPS)
def test_flop_specify_check_catches_each_mutant(key, scratch):
    """Each entry moved just past the Liberty compare's tolerance (1 %) fails
    verilog.check while the others stay; moved within its 1 ps rounding, passes."""
    c = REGISTRY[key]
    for src in lib_sources(c):
        # Every Liberty at one path: the block's first line names its source file,
        # so only the numbers can tell the mutants from the original.
        lib_file = scratch / "lib" / src.name
        lib_file.parent.mkdir(exist_ok=True)
        text = src.read_text()
        lib_file.write_text(text)
        model = model_from(c, lib_file, scratch)
        cell = dataclasses.replace(c, folder=scratch)
        assert model == cell.verilog
        assert verilog.check([cell], lib_file).ok
        orig = lib_entries(lib_file, c)
        for entry in ENTRIES:
            lib_file.write_text(_mutate(text, c, entry, lambda v: v + max(0.012 * abs(v), 0.002)))
            moved = lib_entries(lib_file, c)
            assert moved[entry] != orig[entry] and all(moved[k] == orig[k] for k in ENTRIES if k != entry)
            r = verilog.check([cell], lib_file)
            assert not r.ok and "specify differs" in r.detail, f"{src.name} {entry}: {r.detail}"
            lib_file.write_text(_mutate(text, c, entry, lambda v: (v + round(v * 1000) / 1000) / 2))
            assert verilog.check([cell], lib_file).ok, f"{src.name} {entry} within 1 ps"
        lib_file.write_text(text)
        assert verilog.check([cell], lib_file).ok


@pytest.mark.parametrize("key", FLOPS)
@pytest.mark.parametrize("power_pins", [True, False], ids=["pp", "nopp"])
def test_flop_model_compiles_and_delays_by_its_specify(key, power_pins, scratch):
    """Icarus compiles the model with and without power pins, with specify
    paths on; Q rises and falls the specify's clock-to-Q after the CLK edge."""
    c = REGISTRY[key]
    clk, d, q = c.clock, c.data_inputs[0], c.outputs[0]
    lib_file = lib_sources(c)[-1]
    model = model_from(c, lib_file, scratch)
    spec = specify_entries(model.read_text(), c)
    supplies = ", .VPWR(1'b1), .VGND(1'b0), .VPB(1'b1), .VNB(1'b0)" if power_pins else ""
    tb = scratch / "tb.v"
    tb.write_text(f"`timescale 1ns/1ps\nmodule tb; reg clk, d; wire q;\n"
                  f"{c.name} dut(.{q}(q), .{clk}(clk), .{d}(d){supplies});\n"
                  f"initial begin clk = 0; d = 1; #5000 clk = 1; #5000 clk = 0; d = 0; #5000 clk = 1;"
                  f" #5000 $finish; end\nalways @(q) $display(\"Q %b %0t\", q, $time);\nendmodule\n")
    exe = scratch / "tb.vvp"
    comp = subprocess.run([paths.tool("iverilog"), "-g2005", "-gspecify", "-o", str(exe),
                           *(["-DUSE_POWER_PINS"] if power_pins else []), str(model), str(tb)],
                          capture_output=True, text=True)
    assert comp.returncode == 0, comp.stdout + comp.stderr
    out = subprocess.run([paths.tool("vvp"), "-n", str(exe)], capture_output=True, text=True).stdout
    # Icarus rounds path delays to the model's time unit (1 ns)
    events = [(v, int(t) / 1000) for v, t in re.findall(r"Q ([01xz]) (\d+)", out)]
    assert [v for v, _ in events] == ["1", "0"], out
    assert abs(events[0][1] - 5000 - spec["cq_rise"]) <= 1.0, out
    assert abs(events[1][1] - 15000 - spec["cq_fall"]) <= 1.0, out
