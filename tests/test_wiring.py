import os
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import mazbal_bridge as layout  # noqa: E402


@pytest.fixture
def sheet():
    lib = gdstk.Library()
    return layout.Drawing(lib.new_cell("wiring")), layout.Wiring()


def node(net, layer, x, y):
    return (net, layer, x, y)


# known answers

def test_strap_of_known_squares(sheet):
    d, wiring = sheet
    wiring.strap(d, "met3", "tx", [(0, 0), (20, 0)], 2.0)
    currents = {node("tx", "met3", 0, 0): 1.0, node("tx", "met3", 20, 0): -1.0}
    # ten squares of metal 3
    assert layout.net_power(wiring.resistors, currents) == pytest.approx(10 * 0.047, rel=1e-9)
    assert len(d.cell.polygons) == 1


def test_two_vias_in_parallel(sheet):
    d, wiring = sheet
    wiring.cuts(d, "via2", "ant", 0, 0)
    wiring.cuts(d, "via2", "ant", 0, 0)
    currents = {node("ant", "met2", 0, 0): 1.0, node("ant", "met3", 0, 0): -1.0}
    assert layout.net_power(wiring.resistors, currents) == pytest.approx(3.41 / 2, rel=1e-9)


def test_via_array_counts_its_cuts(sheet):
    d, wiring = sheet
    # 4 um square: two by two via4 cuts at 1.6 um pitch inside a 0.32 um margin
    assert wiring.array(d, "via4", "bal", (0, 0, 4.0, 4.0)) == 4
    currents = {node("bal", "met4", 2.0, 2.0): 1.0, node("bal", "met5", 2.0, 2.0): -1.0}
    assert layout.net_power(wiring.resistors, currents) == pytest.approx(0.38 / 4, rel=1e-9)


def test_via_column_counts_its_cuts(sheet):
    d, wiring = sheet
    # 1.5 um of strip: four via1 cuts at 0.32 um pitch
    wiring.column(d, "via1", "a13", 0.0, 0.0, 1.5, (0.0, 0.75))
    currents = {node("a13", "met1", 0.0, 0.75): 1.0, node("a13", "met2", 0.0, 0.75): -1.0}
    assert layout.net_power(wiring.resistors, currents) == pytest.approx(4.5 / 4, rel=1e-9)
    assert len([p for p in d.cell.polygons if (p.layer, p.datatype) == layout.LAYERS["via1"]]) == 4


def test_shared_lane_carries_both_legs(sheet):
    d, wiring = sheet
    wiring.strap(d, "met3", "tx", [(0, 0), (0, 10), (0, 20)], 1.0)
    currents = {node("tx", "met3", 0, 0): 1.0, node("tx", "met3", 0, 10): -0.5, node("tx", "met3", 0, 20): -0.5}
    # the first 10 squares carry both legs, the last 10 one leg
    assert layout.net_power(wiring.resistors, currents) == pytest.approx(0.47 * 1.0 + 0.47 * 0.25, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_bank_weights_each_leg_by_its_share(sheet, order):
    d, wiring = sheet
    wiring.strap(d, "met3", "tx", [(0, 0), (0, 10)], 1.0)
    wiring.strap(d, "met3", "tx", [(0, 0), (10, 0)], 1.0)
    wiring.strap(d, "met3", "ant", [(0, 20), (0, 30)], 1.0)
    wiring.strap(d, "met3", "ant", [(10, 30), (0, 30)], 1.0)
    fixed = [
        {"bit": None, "on": 3e-13, "off": 3e-13, "units": [(node("tx", "met3", 0, 10), node("ant", "met3", 0, 20))], "switch": None},
        {"bit": None, "on": 1e-13, "off": 1e-13, "units": [(node("tx", "met3", 10, 0), node("ant", "met3", 10, 30))], "switch": None},
    ][::order]
    bank = {"tx": node("tx", "met3", 0, 0), "far": node("ant", "met3", 0, 30), "legs": fixed}
    # each path is 0.47 ohm a side and carries 3/4 or 1/4 of the bank current
    expected = 2 * 0.47 * (0.75 ** 2 + 0.25 ** 2)
    assert layout.bank_resistance(wiring.resistors, bank, 8) == pytest.approx(expected, rel=1e-9)


# garbled or missing shapes

def test_bent_strap_fails(sheet):
    d, wiring = sheet
    with pytest.raises(layout.LayoutError):
        wiring.strap(d, "met3", "tx", [(0, 0), (5, 5)], 1.0)


@pytest.mark.parametrize("layer, width", [("met3", 0.0), ("poly", 1.0)])
def test_strap_without_sheet_fails(sheet, layer, width):
    d, wiring = sheet
    with pytest.raises(layout.LayoutError):
        wiring.strap(d, layer, "tx", [(0, 0), (5, 0)], width)


def test_unknown_via_fails(sheet):
    d, wiring = sheet
    with pytest.raises(layout.LayoutError):
        wiring.cuts(d, "via5", "tx", 0, 0)


def test_missing_strap_fails(sheet):
    d, wiring = sheet
    wiring.strap(d, "met3", "tx", [(0, 0), (0, 10)], 1.0)
    currents = {node("tx", "met3", 0, 0): 1.0, node("tx", "met3", 0, 20): -1.0}
    with pytest.raises(layout.LayoutError, match="no drawn path"):
        layout.net_power(wiring.resistors, currents)


def test_unbalanced_currents_fail(sheet):
    d, wiring = sheet
    wiring.strap(d, "met3", "tx", [(0, 0), (0, 10)], 1.0)
    with pytest.raises(layout.LayoutError):
        layout.net_power(wiring.resistors, {node("tx", "met3", 0, 0): 1.0, node("tx", "met3", 0, 10): -0.5})


# the drawn bridge

@pytest.fixture(scope="module")
def bridge():
    return layout.build()


def test_every_bank_and_code_has_a_figure(bridge):
    for bank in ("c1", "c2"):
        figures = [bridge.resistance(bank, code) for code in layout.CODES]
        assert all(value > 0 for value in figures)


def test_lost_strap_fails(bridge):
    legs = layout.bank_legs(*bridge.sources)["c1"]
    far_plate = next(leg for leg in legs["legs"] if leg["bit"] == 3)["units"][0][3]
    kept = [r for r in bridge.wiring.resistors if far_plate not in r[:2]]
    assert len(kept) < len(bridge.wiring.resistors)
    with pytest.raises(layout.LayoutError, match="no drawn path"):
        layout.bank_resistance(kept, legs, 8)


# the drawn wiring added to the merged extraction

MERGED = ROOT / "build" / "extracted" / "mazbal_bridge.merged.spice"
SEARCH = """
import os
import sys
sys.path.insert(0, {root!r})
from tester import balance
from tester.session import Session
lines = balance.deck({header!r}, {netlist!r}, {vdd}, {vddh})
with Session() as session:
    session.load(lines)
    session.command("save v(rxout) v(port) v(txs)")
    print("il_k1_db =", balance.Balance(session, {vdd}).search(1.0)["il_db"])
"""


def with_wiring(text, ohms):
    """The merged extraction with each bank's wiring resistance lumped in series with its far port."""
    ports = {"ant": f"{ohms['c1']:.6g}", "bal": f"{ohms['c2']:.6g}"}
    lines, inside, renamed = [], False, 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = True
        elif words and words[0].lower() == ".ends":
            lines += [f"rwire_{port} {port} {port}_wired {value}" for port, value in ports.items()]
            inside = False
        elif inside and words and not line.startswith("*"):
            new = [f"{word}_wired" if word in ports else word for word in words]
            renamed += new != words
            line = " ".join(new)
        lines.append(line)
    if not renamed:
        raise ValueError("the extraction has no element on ant or bal")
    return "\n".join(lines) + "\n"


def test_wiring_is_lumped_at_the_far_ports():
    text = ".subckt mazbal_bridge tx ant bal\nc1 tx ant 1p\nc2 bal tx 1p\n.ends mazbal_bridge\n"
    wired = with_wiring(text, {"c1": 0.5, "c2": 0.25})
    assert "c1 tx ant_wired 1p" in wired and "c2 bal_wired tx 1p" in wired
    assert "rwire_ant ant ant_wired 0.5" in wired and "rwire_bal bal bal_wired 0.25" in wired
    with pytest.raises(ValueError):
        with_wiring(".subckt mazbal_bridge tx ant bal\nc1 tx vss 1p\n.ends\n", {"c1": 0.5, "c2": 0.25})


def wired_extraction(bridge, folder, code):
    if not MERGED.is_file():
        pytest.fail(f"{MERGED} not found (make extract)")
    path = folder / f"mazbal_bridge.wired_n{code}.spice"
    path.write_text(with_wiring(MERGED.read_text(), {bank: bridge.resistance(bank, code) for bank in ("c1", "c2")}))
    return path


def figures(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                found[words[0]] = float(words[2])
            except ValueError:
                pass
    return found


def test_bank_q_with_wiring_at_ss_hot(bridge, tmp_path):
    import subprocess

    sys.path.insert(0, str(ROOT / "sizing"))
    from kit import spiceinit, write_header

    header = write_header("ss_hot", tmp_path)
    netlist = wired_extraction(bridge, tmp_path, 8)
    deck = (ROOT / "benches" / "bankq.sp").read_text()
    deck = deck.replace(".include ../cells/mazbal_bridge.sp", f".include {header}\n.include {netlist}")
    deck = deck.replace(".include ../cells/mazbal_driver.sp", f".include {ROOT / 'cells' / 'mazbal_driver.sp'}")
    (tmp_path / "bankq.sp").write_text(deck)
    spiceinit(tmp_path)
    result = subprocess.run(["ngspice", "-b", "bankq.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found = figures(result.stdout)
    assert {"c1_q_n8", "c2_q_n8"} <= set(found), result.stdout[-2000:] + result.stderr[-2000:]
    print({name: found[name] for name in ("c1_q_n8", "c2_q_n8")})
    assert min(found["c1_q_n8"], found["c2_q_n8"]) >= 20


def test_insertion_loss_with_wiring_at_tt(bridge, tmp_path):
    import subprocess

    sys.path.insert(0, str(ROOT / "sizing"))
    sys.path.insert(0, str(ROOT))
    from kit import write_header
    from tester import range as sweep

    header = write_header("tt", tmp_path)
    runs = {}
    for label, extraction in (("plain", MERGED), ("wired", wired_extraction(bridge, tmp_path, 8))):
        folder = tmp_path / label
        folder.mkdir()
        netlist = sweep.leaf_netlist(str(folder), bridge=str(extraction))
        script = SEARCH.format(root=str(ROOT), header=str(header), netlist=netlist, vdd=1.8, vddh=3.3)
        runs[label] = subprocess.Popen([sys.executable, "-c", script], cwd=folder, stdout=subprocess.PIPE,
                                       stderr=subprocess.PIPE, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    losses = {}
    for label, process in runs.items():
        out, err = process.communicate(timeout=600)
        found = figures(out)
        assert "il_k1_db" in found, out[-2000:] + err[-2000:]
        losses[label] = found["il_k1_db"]
    print(losses)
    assert abs(losses["wired"] - losses["plain"]) <= 0.05
