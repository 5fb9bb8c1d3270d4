# ------------------------------------------------------------------
# test_precharge.py   precharge clears the core at fs -40 C
# ------------------------------------------------------------------

import pytest

from kauprim import spice

from conftest import make
from test_schematic import INPUT_LEAD, VDD, bench, falling, rising

# Latch nodes at the end of precharge, volts above VSS. A buffer output is low
# below VDD/2, where the NOR SR latch switches, as the decide bench reads it.
CLEARED = 0.060

LATCH   = ("san", "sap")
BUFFERS = ("san_buf", "sap_buf")
NODES   = LATCH + BUFFERS


@pytest.fixture(scope="module")
def netlists():
    make("netlists")


# The decision of the first cycle is rail to rail, so the winning node, vlat and
# the inner node on its side start precharge at VDD. At fs -40 C the slow pMOS
# path from vlat holds the winning node up while the fast reset pulls it down.
@pytest.mark.parametrize("sign", [1, -1], ids=["inp_high", "inn_high"])
def test_precharge_clears_the_core_at_fs_cold(netlists, tmp_path, sign):
    level = VDD if sign > 0 else 0.0
    inp = [VDD / 2, level, VDD / 2]
    inn = [VDD / 2, VDD - level, VDD / 2]
    input_times = [rising(1) - INPUT_LEAD, falling(1) + INPUT_LEAD]

    end = rising(2)
    measures = [f".measure tran {node}_end find v(xdut.{node}) at={end}n" for node in NODES]
    measures.append(f".measure tran winner_peak max v(xdut.{'sap' if sign > 0 else 'san'}) "
                    f"from={rising(1)}n to={falling(1)}n")
    names = [line.split()[2] for line in measures]

    title = f"phase sampler precharge after a rail-to-rail decision, sign {sign:+d}, fs -40 C"
    deck = bench(title, "fs", -40, inp, inn, input_times, measures, end + 1)
    figures = spice.run(deck, tmp_path / "precharge", timeout=240, figures=names)

    levels = ", ".join(f"{node} {figures[f'{node}_end'] * 1e3:.1f} mV" for node in NODES)
    print(f"\nend of precharge at fs -40 C, sign {sign:+d}: {levels}")

    assert figures["winner_peak"] > VDD / 2, "the rail-to-rail decision was not taken"
    for node in LATCH:
        assert abs(figures[f"{node}_end"]) < CLEARED, levels
    for node in BUFFERS:
        assert figures[f"{node}_end"] < VDD / 2, levels
