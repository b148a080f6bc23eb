import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bitline_coupling  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "bitline_coupling"


def run(monkeypatch, capsys, path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    status = bitline_coupling.main()
    return status, capsys.readouterr()


def figure(output):
    lines = [line for line in output.splitlines() if line.startswith("bitline_coupling_pct = ")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


def test_known_answer(monkeypatch, capsys):
    # blb0 carries 11 fF in all, 2 fF of it to bl1; the 3 fF to its own bl does not count
    status, output = run(monkeypatch, capsys, CASES / "known.spice")
    assert status == 0
    assert figure(output.out) == pytest.approx(100 * 2 / 11, abs=1e-3)
    assert "blb0 to bl1" in output.out


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_pair_in_either_order(reverse):
    caps = [("bl0", "vss", 10e-15), ("blb0", "vss", 10e-15), ("bl1", "vss", 30e-15),
            ("blb1", "vss", 10e-15), ("blb0", "bl1", 1e-15), ("bl1", "bl0", 3e-15)]
    if reverse:
        caps = [(second, first, value) for first, second, value in reversed(caps)]
    (share, net, other), _ = bitline_coupling.coupling(caps)
    assert (net, other) == ("bl0", "bl1")
    assert share == pytest.approx(100 * 3 / 13)


def test_smaller_line_sets_the_share():
    caps = [("bl0", "vss", 40e-15), ("bl2", "vss", 5e-15), ("bl0", "bl2", 1e-15)]
    (share, net, _), _ = bitline_coupling.coupling(caps)
    assert net == "bl2"
    assert share == pytest.approx(100 / 6)


def test_garbled_netlist_fails(monkeypatch, capsys):
    status, output = run(monkeypatch, capsys, CASES / "garbled.spice")
    assert status != 0
    assert "bitline_coupling_pct" not in output.out


def test_missing_netlist_fails(monkeypatch, capsys, tmp_path):
    status, output = run(monkeypatch, capsys, tmp_path / "none.spice")
    assert status != 0
    assert "bitline_coupling_pct" not in output.out
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert bitline_coupling.main() != 0


def test_single_column_fails():
    with pytest.raises(bitline_coupling.BadNetlist):
        bitline_coupling.coupling([("bl0", "vss", 1e-15), ("blb0", "bl0", 1e-15)])
