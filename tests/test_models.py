"""The trimmed model files (distem.models): the same numbers as the kit's full
library on a reference bench at every corner, a device outside them fails by
name, and a changed source gives a new file."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from distem import cells, draw, kitcells, lvs, models, paths, spice
from distem.artifacts import Run
from distem.corners import all_corners, corner as get_corner
from distem.errors import DistemError

CASES = Path(__file__).parent / "cases" / "models"
# Trimmed against full: the same model cards in the same order, so any
# difference is the simulator's, not the models'. The specification's bound.
MAX_DEVIATION = 1e-3

# Reference bench windows, s: ss at 0.5 V is the slowest corner (measured on this
# bench: distem__inv_2 into 10 fF under 0.2 us, distem__dff_1's clk-to-Q 1.8 us,
# the kit's dfxtp_1 with its hvt pfets 26 us rising): every window is several times that.
INV_EDGES = (1e-6, 4e-6)                       # A rises, A falls
FLOP_CLK_RISES = (20e-6, 220e-6)               # D = 1 at the first, D = 0 at the second
FLOP_CLK_HIGH = 100e-6
FLOP_D_FALL = 180e-6
TSTOP = 400e-6
EDGE = 20e-9                                   # full swing of every source edge
LOAD = 10e-15


def extracted(key: str) -> Path:
    """The cell's extracted netlist (drawn and extracted here when missing)."""
    run = Run.of(cells.get(key))
    if not run.pex_spice.is_file():
        assert draw.draw(run).ok, f"{key} does not draw"
        lvs.extract_pex(run)
    return run.pex_spice


def _pins(path: Path, name: str) -> tuple[str, ...]:
    return spice.subckt_pins(path.read_text(), name)


def _x(inst: str, path: Path, name: str, nodes: dict[str, str]) -> str:
    return f"{inst} " + " ".join(nodes[p] for p in _pins(path, name)) + f" {name}"


def _pwl(v: float, edges: list[tuple[float, int]], start: int) -> str:
    pts, level = [(0.0, start * v)], start
    for t, to in edges:
        pts += [(t, level * v), (t + EDGE, to * v)]
        level = to
    return "pwl(" + " ".join(f"{t:.6e} {y:g}" for t, y in pts) + ")"


def reference_deck(corner_name: str, full: bool, folder: Path) -> tuple[Path, list[str]]:
    """distem__inv_2 (extracted) driving 10 fF through both edges; distem__dff_1
    and the kit's sky130_fd_sc_hd__dfxtp_1 (both extracted) capturing 1 then 0;
    then DC leakage at spice.GMIN_STATIC of distem__inv_2 (A low, A high) and of
    distem__error4_1 (all inputs low, all high). Returns the deck and the names
    of the numbers it prints."""
    c = get_corner(corner_name)
    v = c.vdd
    inv, err, dff = extracted("inv_2"), extracted("error4_1"), extracted("dff_1")
    kit = kitcells.extracted("sky130_fd_sc_hd__dfxtp_1")
    kit_name = "sky130_fd_sc_hd__dfxtp_1" + kitcells.PEX_SUFFIX
    lines = [f"* reference bench {corner_name} {'full' if full else 'trimmed'} models"]
    for p in (inv, err, dff, kit):
        text = spice.clean_netlist(p.read_text())
        local = folder / p.name
        local.write_text(text)
        lines.append(f".include {local}")
    lines.append(spice.model_lines(c, full=full).rstrip())
    sup = lambda tag: {"VPWR": f"p_{tag}", "VPB": f"p_{tag}", "VGND": "0", "VNB": "0"}
    for tag in ("inv", "dff", "kit", "lk0", "lk1", "le0", "le1"):
        lines.append(f"vp_{tag} p_{tag} 0 {v}")
    lines.append(f"va a 0 {_pwl(v, [(INV_EDGES[0], 1), (INV_EDGES[1], 0)], 0)}")
    lines.append(_x("xinv", inv, "distem__inv_2", {**sup("inv"), "A": "a", "Y": "y"}))
    lines.append(f"cy y 0 {LOAD:g}")
    clk = [(t, b) for r in FLOP_CLK_RISES for t, b in ((r, 1), (r + FLOP_CLK_HIGH, 0))]
    lines.append(f"vclk clk 0 {_pwl(v, clk, 0)}")
    lines.append(f"vd d 0 {_pwl(v, [(FLOP_D_FALL, 0)], 1)}")
    lines.append(_x("xdff", dff, "distem__dff_1", {**sup("dff"), "CLK": "clk", "D": "d", "Q": "q"}))
    lines.append(_x("xkit", kit, kit_name, {**sup("kit"), "CLK": "clk", "D": "d", "Q": "qk"}))
    lines += ["cq q 0 2f", "cqk qk 0 2f"]
    for s in (0, 1):
        lines.append(f"vla{s} la{s} 0 {v * s}")
        lines.append(_x(f"xlk{s}", inv, "distem__inv_2", {**sup(f"lk{s}"), "A": f"la{s}", "Y": f"ly{s}"}))
        lines.append(f"vle{s} le{s} 0 {v * s}")
        lines.append(_x(f"xle{s}", err, "distem__error4_1",
                        {**sup(f"le{s}"), **{p: f"le{s}" for p in "ABCD"}, "X": f"lx{s}"}))
    mid, lo, hi = v / 2, 0.2 * v, 0.8 * v
    names, ctl = [], []

    def meas(name, text):
        ctl.append(f"meas tran {name} {text}")
        names.append(name)
    for e, t in zip(("rise", "fall"), INV_EDGES):
        oe = "fall" if e == "rise" else "rise"
        x, y = (hi, lo) if oe == "fall" else (lo, hi)
        meas(f"inv_d_{e}", f"trig v(a) val={mid:g} {e}=1 targ v(y) val={mid:g} {oe}=1")
        meas(f"inv_s_{e}", f"trig v(y) val={x:g} {oe}=1 targ v(y) val={y:g} {oe}=1")
        meas(f"inv_q_{e}", f"integ i(vp_inv) from={t:.6e} to={t + 2e-6:.6e}")
    for q in ("q", "qk"):
        for n, (e, r) in enumerate(zip(("rise", "fall"), FLOP_CLK_RISES)):
            meas(f"{q}_ck2q_{e}", f"trig v(clk) val={mid:g} rise={n + 1} targ v({q}) val={mid:g} {e}=1")
        meas(f"{q}_e", f"integ i(vp_{'dff' if q == 'q' else 'kit'}) from=0 to={TSTOP:.6e}")
    ctl = [f"tran {TSTOP / 4000:.4e} {TSTOP:.6e}"] + ctl + [f"option gmin={spice.GMIN_STATIC:g}", "op"]
    for tag in ("lk0", "lk1", "le0", "le1"):
        ctl += [f"let i_{tag} = vp_{tag}#branch", f'echo "LEAK i_{tag} = $&i_{tag}"']
        names.append(f"i_{tag}")
    deck = folder / f"reference_{'full' if full else 'trimmed'}.spice"
    deck.write_text("\n".join(lines + [".control", *ctl, "quit", ".endc", ".end", ""]))
    return deck, names


_NUM = re.compile(r"^(?:LEAK\s+)?([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)", re.M)


def numbers(out: str, names: list[str], deck: Path) -> dict[str, float]:
    got = {m.group(1): float(m.group(2)) for m in _NUM.finditer(out)}
    missing = [n for n in names if n not in got]
    assert not missing, f"{deck}: no value printed for {missing}"
    return {n: got[n] for n in names}


@pytest.mark.parametrize("corner_name", sorted(all_corners()))
def test_trimmed_models_give_the_full_library_s_numbers(corner_name, scratch):
    res, counts = {}, {}
    for full in (True, False):
        deck, names = reference_deck(corner_name, full, scratch)
        with spice.counting() as cnt:
            out = spice.run(deck, log=deck.with_suffix(".log"))
        counts[full] = cnt
        res[full] = numbers(out, names, deck)
    assert counts[True].transients == counts[False].transients == 1
    assert counts[True].other_analyses == counts[False].other_analyses == 1
    # the bench measures what it says: the flops captured, and the leakage is real
    for q in ("q", "qk"):
        for e in ("rise", "fall"):
            assert 0 < res[True][f"{q}_ck2q_{e}"] < FLOP_CLK_HIGH, (q, e, res[True])
    assert all(res[True][f"i_{t}"] < 0 for t in ("lk0", "lk1", "le0", "le1"))
    dev = {n: abs(res[False][n] - res[True][n]) / abs(res[True][n]) for n in names}
    worst = max(dev, key=dev.get)
    print(f"{corner_name}: {len(dev)} figures, max deviation trimmed vs full "
          f"{dev[worst] * 100:.2e} % ({worst})")
    assert dev[worst] <= MAX_DEVIATION, {n: d for n, d in dev.items() if d > MAX_DEVIATION}


def test_deviation_bound_catches_a_changed_model(scratch):
    """The comparison can fail: the tt bench against the ss models' numbers moves
    figures far past MAX_DEVIATION."""
    deck_t, names = reference_deck("tt_025C_0v50", False, scratch)
    tt = numbers(spice.run(deck_t), names, deck_t)
    ss_dir = scratch / "ss"
    ss_dir.mkdir()
    deck_s, _ = reference_deck("ss_025C_0v50", False, ss_dir)
    ss = numbers(spice.run(deck_s), names, deck_s)
    assert max(abs(ss[n] - tt[n]) / abs(tt[n]) for n in names) > 10 * MAX_DEVIATION


# ---- a device the trimmed files lack fails, by name

INVERTER = """* {title}
{models}
vp p 0 0.5
va a 0 0
.subckt cellx a y p
xn y a 0 0 {nfet} w=1 l=0.5
xp y a p p sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends cellx
x1 a y p cellx
.control
op
print i(vp)
quit
.endc
.end
"""


def test_device_outside_the_trimmed_file_fails_naming_it(scratch):
    corner = get_corner("tt_025C_0v50")
    absent = "sky130_fd_pr__nfet_03v3_nvt"          # in the kit's library, placed by no bench
    assert absent not in models.DEVICES
    assert absent not in models.model_file("tt").read_text()
    deck = scratch / "absent.spice"
    deck.write_text(INVERTER.format(title="absent device", models=spice.model_lines(corner).rstrip(),
                                    nfet=absent))
    with pytest.raises(DistemError, match=rf"no model for device\(s\) {absent}\b") as exc:
        spice.run(deck)
    assert "distem.models.DEVICES" in str(exc.value)
    # the same deck with the full library runs: the device is the kit's, only trimmed away
    full = scratch / "absent_full.spice"
    full.write_text(INVERTER.format(title="absent device, full library",
                                    models=spice.model_lines(corner, full=True).rstrip(), nfet=absent))
    assert "i(vp) =" in spice.run(full)
    # and one the trimmed file holds runs
    ok = scratch / "present.spice"
    ok.write_text(INVERTER.format(title="present", models=spice.model_lines(corner).rstrip(),
                                  nfet="sky130_fd_pr__nfet_01v8_lvt"))
    assert "i(vp) =" in spice.run(ok)


def test_trimmed_file_defines_only_the_devices_and_every_one(scratch):
    text = models.model_file("tt").read_text()
    subckts = set(re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I))
    assert subckts == set(models.DEVICES)
    # models: the bins of those devices' own models, nothing else
    bases = {re.sub(r"\.\d+$", "", m) for m in re.findall(r"^\.model\s+(\S+)", text, re.M | re.I)}
    assert bases == {"nlowvt_model", "pshort_model", "nshort_model", "phighvt_model",
                     "sky130_fd_pr__special_nfet_01v8__model"}
    for line in text.splitlines()[:3]:
        assert line.startswith("* ")
    assert str(paths.pdk_root()) not in text


def test_unknown_device_messages_are_read():
    # as ngspice 45 prints them: inside a subcircuit the names carry the instance path
    out = ("Error: unknown subckt: x1.xn y a 0 0 x1.sky130_fd_pr__nfet_03v3_nvt x1.w=0.65 l=0.15\n"
           "Error: unknown subckt: xtop y a 0 0 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35\n"
           "warning, can't find model 'nokit_nmos' from line\n")
    assert models.unknown_devices(out) == ["sky130_fd_pr__nfet_03v3_nvt", "sky130_fd_pr__pfet_01v8_lvt",
                                           "nokit_nmos"]
    assert models.unknown_devices("No. of Data Rows : 1\n") == []


# ---- trimming and regeneration, on a small library of the kit's layout

def _copy_case(scratch: Path) -> Path:
    dst = scratch / "lib"
    shutil.copytree(CASES, dst)
    return dst / "mini.lib.spice"


def test_trim_keeps_what_the_devices_reach_and_every_param(scratch):
    src = _copy_case(scratch)
    out = models.trim(src, "ss", ("mini_nfet", "mini_pfet"), scratch / "out")
    text = out.read_text()
    assert set(re.findall(r"^\.subckt (\S+)", text, re.M)) == {"mini_nfet", "mini_pfet", "mini_pfet_core"}
    assert set(re.findall(r"^\.model (\S+)", text, re.M)) == {
        "mini_nfet_model.0", "mini_nfet_model.1", "mini_pfet_model.0", "mini_pfet_model.1"}
    assert "mini_unused" not in text and "mini_diode" not in text
    assert ".param corner_factor=2" in text and "+ mob_mult = 0.9" in text and ".option scale=1.0u" in text
    assert "corner_factor=1" not in text                 # the tt section is not read
    assert "+ l=1 w=1" in text                            # continuation lines stay with their statement


def test_trim_regenerates_when_a_source_file_changes(scratch):
    src = _copy_case(scratch)
    dev = ("mini_nfet",)
    a = models.trim(src, "tt", dev, scratch / "out")
    stamp = a.stat().st_mtime_ns
    assert models.trim(src, "tt", dev, scratch / "out") == a and a.stat().st_mtime_ns == stamp
    inc = src.parent / "sub" / "devices.spice"            # an included file, not the top one
    inc.write_text(inc.read_text().replace("vth0={0.4+vth_shift}", "vth0={0.41+vth_shift}"))
    b = models.trim(src, "tt", dev, scratch / "out")
    assert b != a and "0.41+vth_shift" in b.read_text()
    assert models.trim(src, "ss", dev, scratch / "out") not in (a, b)   # each section its own file
    assert models.trim(src, "tt", ("mini_nfet", "mini_pfet"), scratch / "out") != b


@pytest.mark.parametrize("section, devices, why", [
    ("ss", ("mini_nfet", "nokit_nfet"), r"device\(s\) nokit_nfet not defined"),
    ("nokit", ("mini_nfet",), r"no section '\.lib nokit'"),
])
def test_trim_refuses_what_the_library_lacks(scratch, section, devices, why):
    src = _copy_case(scratch)
    with pytest.raises(DistemError, match=why):
        models.trim(src, section, devices, scratch / "out")
    assert not (scratch / "out").exists() or not list((scratch / "out").glob("*.spice"))


def test_trim_refuses_a_missing_include(scratch):
    src = _copy_case(scratch)
    (src.parent / "sub" / "params_ss.spice").unlink()
    with pytest.raises(DistemError, match=r"params_ss\.spice .*does not exist"):
        models.trim(src, "ss", ("mini_nfet",), scratch / "out")


def test_model_lines_name_the_trimmed_file_or_the_full_library():
    c = get_corner("ss_025C_0v50")
    trimmed, full = spice.model_lines(c), spice.model_lines(c, full=True)
    assert trimmed.startswith(f".include {models.model_file('ss')}\n")
    assert full.startswith(f".lib {paths.spice_models()} ss\n")
    assert trimmed.splitlines()[1:] == full.splitlines()[1:]
