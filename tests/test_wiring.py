# ------------------------------------------------------------------
# test_wiring.py   per-net wiring report on small netlists
# ------------------------------------------------------------------

import pytest

from kauprim.checks import wiring

from conftest import ROOT, edited_copy, netlist_with_lines

CASES  = ROOT / "tests" / "cases" / "wiring"
WITHIN = CASES / "phase_sampler.spice"
CELL   = "phase_sampler"


def with_lines(tmp_path, lines):
    return netlist_with_lines(tmp_path, WITHIN, lines)


def edit(tmp_path, old, new):
    return edited_copy(tmp_path, WITHIN, old, new)


def without(tmp_path, net):
    """A copy of the case netlist in which a net appears on no line."""
    kept = [line for line in WITHIN.read_text().splitlines()
            if net not in line.split() or line.startswith(".subckt")]
    copy = tmp_path / WITHIN.name
    copy.write_text("\n".join(kept) + "\n")
    return copy


def run(capsys, netlist, *options):
    """Exit status and printed lines of the command line."""
    code = wiring.main(["--netlist", str(netlist), "--cell", CELL, *options])
    return code, capsys.readouterr().out.splitlines()


def net_lines(lines):
    """Printed net lines by net, each as its wiring, budget and verdict."""
    rows = {}
    for line in lines[:-1]:
        tag, net, value, _, _, budget, _, verdict = line.split()
        assert tag == "wiring:"
        rows[net] = (value, budget, verdict)
    return rows


# ------------------------------------------------------------------
# Case netlist
# ------------------------------------------------------------------

def test_case_netlist_is_within_budget(capsys):
    code, lines = run(capsys, WITHIN)
    assert code == 0
    assert list(net_lines(lines)) == list(wiring.BUDGET_FF)
    assert lines[0] == "wiring: san       2.109 fF   budget 2.8 fF   within"
    assert lines[-1] == "WIRING PASS phase_sampler"


def test_clkg_matches_a_hand_sum():
    # Cw0 CLK, Cw16 san, Cw17 sap, Cw37 xcore_dl, Cw38 xcore_dr, Cw42 xcore_vlat, Cw43 VSS
    by_hand = 1.9721 + 0.312 + 0.312 + 0.26 + 0.26 + 0.52 + 1.43
    rows = {row.net: row for row in wiring.measure(WITHIN, CELL)}
    assert rows["clkg"].wiring == pytest.approx(by_hand, abs=1e-3)
    assert f"{rows['clkg'].wiring:.3f}" == "5.066"


def test_bare_core_names_are_accepted(tmp_path, capsys):
    netlist = edit(tmp_path, "xcore_", "")
    assert "xcore_" not in netlist.read_text()
    _, prefixed = run(capsys, WITHIN)
    code, bare = run(capsys, netlist)
    assert code == 0
    assert bare == prefixed


# ------------------------------------------------------------------
# Verdicts at the budget
# ------------------------------------------------------------------

@pytest.mark.parametrize("extra, printed, verdict, code", [
    ("1.913e-16", "2.800", "within", 0),
    ("1.923e-16", "2.801", "over",   2),
], ids=["at_budget", "past_budget"])
def test_verdict_at_the_budget(tmp_path, capsys, extra, printed, verdict, code):
    # The case netlist gives san 2.1087 fF. At the budget the added values sum to
    # 2.8000000000000003 fF in floating point, which must still count as within.
    netlist = with_lines(tmp_path, ["Cx0 san INN 5.0e-16", f"Cx1 san QB {extra}"])
    status, lines = run(capsys, netlist)
    rows = net_lines(lines)
    assert status == code
    assert rows["san"] == (printed, "2.8", verdict)
    assert rows["sap"] == ("2.109", "2.8", "within")
    assert lines[-1] == f"WIRING {'PASS' if code == 0 else 'OVER'} phase_sampler"


@pytest.mark.parametrize("heavy, light", [("san", "sap"), ("sap", "san")])
def test_unequal_latch_nodes_keep_their_names(tmp_path, capsys, heavy, light):
    netlist = with_lines(tmp_path, [f"Cx0 {heavy} VDD 8.0e-16", f"Cx1 {light} VDD 1.0e-16"])
    code, lines = run(capsys, netlist)
    rows = net_lines(lines)
    assert code == 2
    assert rows[heavy] == ("2.909", "2.8", "over")
    assert rows[light] == ("2.209", "2.8", "within")
    assert lines[-1] == "WIRING OVER phase_sampler"


# ------------------------------------------------------------------
# Inputs that stop the report
# ------------------------------------------------------------------

def cannot_run(tmp_path, capsys, netlist, message):
    table = tmp_path / "wiring.rst"
    code, lines = run(capsys, netlist, "--rst", str(table))
    assert code == 1
    assert len(lines) == 2
    assert lines[0].startswith("wiring: cannot run: ") and message in lines[0], lines
    assert lines[1] == "WIRING FAIL phase_sampler"
    assert not table.exists()


@pytest.mark.parametrize("net, message", [
    ("san_buf",    "budget net san_buf is absent from phase_sampler"),
    ("xcore_vlat", "budget net vlat or xcore_vlat is absent from phase_sampler"),
])
def test_missing_budget_net_cannot_run(tmp_path, capsys, net, message):
    cannot_run(tmp_path, capsys, without(tmp_path, net), message)


def test_net_under_both_names_cannot_run(tmp_path, capsys):
    netlist = with_lines(tmp_path, ["Cx0 dl VSS 1.0e-17"])
    cannot_run(tmp_path, capsys, netlist,
               "budget net dl is in phase_sampler both as dl and as xcore_dl")


def test_garbled_capacitor_line_cannot_run(tmp_path, capsys):
    number = WITHIN.read_text().splitlines().index("Cw16 clkg san 3.12e-16") + 1
    netlist = edit(tmp_path, "Cw16 clkg san 3.12e-16", "Cw16 clkg san 0.312f")
    cannot_run(tmp_path, capsys, netlist, f"line {number}: cannot read the capacitor line")


def test_missing_file_cannot_run(tmp_path, capsys):
    cannot_run(tmp_path, capsys, tmp_path / "absent.spice", "is missing")


def test_missing_subcircuit_cannot_run(tmp_path, capsys):
    netlist = edit(tmp_path, ".subckt phase_sampler", ".subckt other_cell")
    cannot_run(tmp_path, capsys, netlist, "holds no subcircuit phase_sampler")


# ------------------------------------------------------------------
# Table
# ------------------------------------------------------------------

def test_table_holds_every_net(tmp_path, capsys):
    netlist = with_lines(tmp_path, ["Cx0 xcore_wr VSS 1.0e-15"])
    table = tmp_path / "wiring.rst"
    code, lines = run(capsys, netlist, "--rst", str(table))
    text = table.read_text().splitlines()
    assert code == 2
    assert text[0] == (".. generated by python -m kauprim.checks.wiring from the netlist of "
                       "signoff extract, do not edit")
    assert text[1] == f"   read from {netlist}"
    assert text[3:5] == [".. list-table::", "   :header-rows: 1"]

    # every row as four cells
    body = text[6:]
    assert len(body) == 4 * (len(wiring.BUDGET_FF) + 1)
    rows = [tuple(line.split(" - ", 1)[1] for line in body[start:start + 4])
            for start in range(0, len(body), 4)]
    assert all(body[start].startswith("   * - ") for start in range(0, len(body), 4))
    assert rows[0] == ("Net", "Wiring (fF)", "Budget (fF)", "Verdict")
    assert rows[1] == ("san", "2.109", "2.8", "within")
    assert rows[8] == ("wr", "1.792", "1.7", "over")
    assert rows[14] == ("clkg", "5.066", "7.3", "within")

    # the table agrees with the printed lines
    assert {net: cells for net, *cells in rows[1:]} == \
        {net: list(cells) for net, cells in net_lines(lines).items()}


# ------------------------------------------------------------------
# Committed table of the block
# ------------------------------------------------------------------

EXTRACTED = ROOT / "build" / "extracted" / "phase_sampler.spice"
TABLE     = ROOT / "doc" / "wiring_table.rst"


def test_committed_table_matches_the_extraction():
    # make test extracts the block for the guard-ring check first, so the netlist is the
    # one of the layout in this checkout.
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: run make guard-ring"
    rows = wiring.measure(EXTRACTED, CELL)
    relative = EXTRACTED.relative_to(ROOT)
    assert TABLE.read_text() == wiring.table(rows, relative), \
        "doc/wiring_table.rst is stale: run make wiring"
