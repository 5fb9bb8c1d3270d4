# ------------------------------------------------------------------
# test_sizing.py   hand model of the sampler core
# ------------------------------------------------------------------

import math

import pytest

from kauprim import core_bench, sizing, study
from kauprim.sizing import Core, Corner, Sizing, SizingError

from test_schematic import DEVICES as SCHEMATIC

FIXTURE_LINES = sizing.FIXTURE.read_text().splitlines()
FIRST_ROW     = FIXTURE_LINES[2].split(",")


@pytest.fixture(scope="module")
def devices():
    return sizing.read_devices()


@pytest.fixture(scope="module")
def tt(devices):
    return Corner("tt", devices)


def write_fixture(tmp_path, lines):
    path = tmp_path / "device_parameters.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def with_cell(column, value):
    row = list(FIRST_ROW)
    row[sizing.COLUMNS.index(column)] = value
    return ",".join(row)


# ------------------------------------------------------------------
# Fixture
# ------------------------------------------------------------------

def test_fixture_reads(devices):
    corners = [corner.name for corner in sizing.read_corners()]
    assert {key[0] for key in devices} == set(corners)
    assert {key[1] for key in devices} == set(sizing.DEVICES)


GARBLED = [
    pytest.param(lambda lines: lines[1:],                                  "first line",
                 id="no_generator_line"),
    pytest.param(lambda lines: [lines[0], lines[1].replace("ispec_a", "is"), *lines[2:]],
                 "header", id="wrong_header"),
    pytest.param(lambda lines: [*lines[:2], with_cell("ispec_a", "1.2e-6x")], "not a number",
                 id="garbled_number"),
    pytest.param(lambda lines: [*lines[:2], with_cell("vt_v", "nan")],      "not finite",
                 id="nan"),
    pytest.param(lambda lines: [*lines[:2], with_cell("cgg_f", "-1e-15")],  "positive",
                 id="negative_capacitance"),
    pytest.param(lambda lines: [*lines[:2], with_cell("n", "0.9")],        "below 1",
                 id="slope_below_one"),
    pytest.param(lambda lines: [*lines[:2], with_cell("device", "nfet_01v8")], "unknown device",
                 id="unknown_device"),
    pytest.param(lambda lines: [*lines[:2], ",".join(FIRST_ROW[:-1])],     "columns",
                 id="missing_column"),
    pytest.param(lambda lines: [*lines[:2], lines[2], lines[2]],          "twice",
                 id="repeated_row"),
    pytest.param(lambda lines: lines[:2],                                  "no device rows",
                 id="no_rows"),
    pytest.param(lambda lines: [*lines[:2], ""],                           "empty line",
                 id="empty_line"),
]


@pytest.mark.parametrize("change, message", GARBLED)
def test_garbled_fixture_fails(tmp_path, change, message):
    path = write_fixture(tmp_path, change(FIXTURE_LINES))
    with pytest.raises(SizingError, match=message):
        sizing.read_devices(path)


def test_missing_fixture_fails(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        sizing.read_devices(tmp_path / "absent.csv")


def test_unknown_corner_fails(devices):
    with pytest.raises(SizingError, match="not in the device fixture"):
        Corner("qq_cold", devices)


def test_uncharacterised_length_fails(tt):
    with pytest.raises(SizingError, match="L = 0.25 um is not characterised"):
        tt.device("nfet_01v8_lvt", 0.25, 1.0)


def test_width_below_characterised_fails(tt):
    with pytest.raises(SizingError, match="below the narrowest"):
        tt.device("nfet_01v8_lvt", 0.15, 0.415)


@pytest.mark.parametrize("kind, length", [("nfet_01v8_lvt", 0.15), ("pfet_01v8_lvt", 0.35)])
def test_width_interpolation_lies_between_neighbours(tt, kind, length):
    narrow, wide = tt.device(kind, length, 1.0), tt.device(kind, length, 2.0)
    middle = tt.device(kind, length, 4 / 3)
    for name in (*sizing.LINEAR, *sizing.LOGARITHMIC):
        low, high = sorted((getattr(narrow, name), getattr(wide, name)))
        assert low <= getattr(middle, name) <= high, name
    assert middle.w == pytest.approx(4 / 3, abs=1e-3)


# ------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    ({"input_pair": "cmos"},        "input_pair"),
    ({"w_in": 0},                   "positive"),
    ({"l_latch_n": -0.15},          "positive"),
    ({"w_clock": math.nan},         "finite"),
    ({"w_reset": math.inf},         "finite"),
    ({"w_in": "2"},                 "finite number"),
    ({"w_in": True},                "finite number"),
    ({"wire_ff": -1},               "positive"),
])
def test_bad_sizing_fails(change, message):
    with pytest.raises(SizingError, match=message):
        Sizing(**change)


def test_default_sizing_is_the_schematic():
    expected = {name: (f"{kind}_01v8_lvt", drain, gate, source, bulk, width, length)
                for name, kind, drain, gate, source, bulk, width, length
                in SCHEMATIC["sampler_core"]}
    found = {name: (kind, drain, gate, source, bulk, width, length)
             for name, kind, drain, gate, source, bulk, width, length in Sizing().devices()}
    assert found == expected

    logic = {name: (width, length) for name, _, _, _, _, _, width, length
             in SCHEMATIC["buffer"] + SCHEMATIC["nor_sr_latch"] + SCHEMATIC["first_sampler"]}
    assert (Sizing().w_buffer_n, Sizing().l_buffer_n) == logic["MN1"]
    assert (Sizing().w_buffer_p, Sizing().l_buffer_p) == logic["MP1"]
    assert sizing.SR_LATCH_N == logic["MNA1"] and sizing.SR_LATCH_P == logic["MPA1"]
    assert sizing.CLOCK_INVERTER_N == logic["MCKN"] and sizing.CLOCK_INVERTER_P == logic["MCKP"]


def test_devices_follow_the_schematic_names():
    names = [device[0] for device in Sizing().devices()]
    assert names == ["MCLK", "MPL", "MPR", "MNL", "MNR", "MINP", "MINN", "MRL", "MRR"]

    pmos = {device[0]: device for device in Sizing(input_pair="pmos", l_in=0.35).devices()}
    assert pmos["MINP"][1:6] == ("pfet_01v8_lvt", "san", "INP", "vlat", "VDD")
    assert pmos["MINN"][1:6] == ("pfet_01v8_lvt", "sap", "INN", "vlat", "VDD")


# ------------------------------------------------------------------
# Model against ngspice
# ------------------------------------------------------------------

WINDOW_NS = core_bench.EVAL_NS
POINTS    = study.comparison_points()

# Points where the model and the transient disagree by more than a factor of 2
MISSES = {
    "pmos_w4_dv1mv": "the model's settled split is 1 mV under VDD/2, so it never counts the "
                     "decision, while the transient settles just above VDD/2 after 26 ns",
}


def point_id(pair, width, dv):
    return f"{pair}_w{width:g}_dv{dv * 1e3:g}mv"


@pytest.fixture(scope="module")
def transients(tmp_path_factory):
    points = [(study.point_sizing(pair, width), "tt", 27, dv) for pair, width, dv in POINTS]
    results = core_bench.latch_times(points, tmp_path_factory.mktemp("latch"), jobs=2)
    return dict(zip(POINTS, results))


def listed(points):
    marked = []
    for point in points:
        reason = MISSES.get(point_id(*point))
        marks = [pytest.mark.xfail(reason=reason, strict=True)] if reason else []
        marked.append(pytest.param(*point, id=point_id(*point), marks=marks))
    return marked


@pytest.mark.parametrize("pair, width, dv", listed(POINTS))
def test_latch_time_within_factor_of_two(tt, transients, pair, width, dv):
    simulated = transients[(pair, width, dv)]
    latch = Core(study.point_sizing(pair, width), tt).evaluate(dv)
    print(f"\n{point_id(pair, width, dv)}: model {latch.t_latch_ns:.2f} ns, "
          f"ngspice {simulated.t_latch_ns} ns")

    if simulated.t_latch_ns is None:
        assert latch.t_latch_ns > WINDOW_NS
        return
    assert latch.sign == simulated.sign == 1
    assert 0.5 <= latch.t_latch_ns / simulated.t_latch_ns <= 2


# ------------------------------------------------------------------
# Hand calculation at tt 27 C
# ------------------------------------------------------------------

def test_latch_time_against_hand_calculation(tt):
    # Both latch nodes of the first schematic balance near 0.444 V, where the 1 um
    # nMOS and the 2 um pMOS carry the same current. Values per um from the fixture's
    # tt rows: nfet L 0.15 W 1 (n 1.536, ihalf 0.854 nA, dibl 1.583/V, cgg 0.849 fF,
    # cgd 0.250 fF), pfet L 0.35 W 2 (n 1.792, dibl 1.622/V, cgg 1.023 fF, cgd 0.033 fF)
    # and pfet L 0.35 W 0.42 (cgg 1.143 fF).
    ut = 0.025852
    vm = 0.444

    # latch current from the half-rail figure, raised in weak inversion to vm
    current = 0.854e-9 * math.exp((vm - 0.3) / (1.536 * ut)) * math.exp(1.583 * (vm - 0.3))
    assert current == pytest.approx(40.3e-9, rel=0.01)

    # Gm of both halves less the drain conductance of both
    gm = current / (1.536 * ut) + current / (1.792 * ut) - current * (1.583 + 1.622)
    assert gm == pytest.approx(1.756e-6, rel=0.01)

    # opposite gates, buffer input, input and reset overlaps, and the cross-coupled
    # overlaps three more times for the differential swing
    capacitance = ((2 * 1.023 + 1 * 0.849) + (1 * 0.849 + 0.42 * 1.143) + 2 * 0.250
                   + 3 * (2 * 0.033 + 1 * 0.250)) * 1e-15
    assert capacitance == pytest.approx(5.67e-15, rel=0.01)
    tau = capacitance / gm

    # a 10 mV input keeps pushing through a 1 um input device at 0.3 V
    input_current = 0.854e-9 * math.exp(1.583 * (vm - 0.3))
    dv0 = input_current / (1.536 * ut) * 0.010 * tau / capacitance

    # nodes charged to the metastable level by about 5 uA of latch pMOS, plus half the edge
    t_rise = capacitance * 0.4 / 2e-6 + 0.5e-9
    t_latch = t_rise + tau * math.log(0.6 / (2 * dv0))
    assert tau == pytest.approx(3.23e-9, rel=0.01)
    assert t_latch == pytest.approx(26.1e-9, rel=0.02)

    latch = Core(Sizing(), tt).evaluate(0.010)
    print(f"\nhand tau {tau * 1e9:.2f} ns, t_latch {t_latch * 1e9:.1f} ns; "
          f"model tau {latch.tau_ns:.2f} ns, t_latch {latch.t_latch_ns:.1f} ns")
    assert 0.75 <= latch.tau_ns * 1e-9 / tau <= 1.5
    assert 0.75 <= latch.t_latch_ns * 1e-9 / t_latch <= 1.5


# ------------------------------------------------------------------
# Verdicts and worst cases
# ------------------------------------------------------------------

DECISION = {"name": "decision_time", "figure": "decide.t_decide_ns", "max": 50, "unit": "ns"}
ERRORS   = {"name": "decision_errors", "figure": "decide.errors", "max": 0}
SPREAD   = {"name": "offset_spread", "figure": "offset.vos_mv", "min": -36, "max": 36,
            "unit": "mV", "statistic": "3sigma"}


@pytest.mark.parametrize("spec, value, verdict", [
    (DECISION, 49.999, "meets"),
    (DECISION, 50.001, "fails"),
    (ERRORS,   0.0,    "meets"),
    (ERRORS,   1.0,    "fails"),
    (SPREAD,   35.999, "meets"),
    (SPREAD,   36.001, "fails"),
    (SPREAD,  -36.001, "fails"),
])
def test_verdict_just_past_each_limit(spec, value, verdict):
    assert sizing._judge(value, spec)[1] == verdict


class FakeCore:
    """Stands in for Core with fixed decision times, signs and kickbacks."""

    vdd = 0.6

    def __init__(self, decisions, kickbacks=None):
        self.decisions, self.kickbacks = decisions, kickbacks or {}

    def decision_time(self, amplitude):
        t, sign = self.decisions[round(amplitude, 3)]
        return t, type("Latch", (), {"sign": sign})

    def kickback(self, amplitude):
        return self.kickbacks[round(amplitude, 3)]


@pytest.mark.parametrize("decisions, errors", [
    ({0.01: (30, 1), 0.2: (20, 1), 0.6: (10, 1)},  0),
    ({0.01: (30, 1), 0.2: (20, -1), 0.6: (10, 1)}, 2),
    ({0.01: (30, 1), 0.2: (20, 1), 0.6: (10, -1)}, 2),
    ({0.01: (30, 1), 0.2: (51, 1), 0.6: (10, 1)},  2),
    ({0.01: (51, 1), 0.2: (20, 1), 0.6: (10, 1)},  2),
    ({0.01: (30, 0), 0.2: (20, 1), 0.6: (10, 1)},  2),
])
def test_decide_counts_each_wrong_or_late_amplitude(decisions, errors):
    t, counted = sizing.decide(FakeCore(decisions), 100)
    assert t == decisions[0.01][0]
    assert counted == errors


@pytest.mark.parametrize("kickbacks", [{0.01: 0.004, 0.6: 0.009}, {0.01: 0.009, 0.6: 0.004}],
                         ids=["rail_to_rail_worse", "small_worse"])
def test_kickback_takes_the_larger_amplitude(kickbacks):
    spec = {"name": "kickback", "figure": "kickback.v_peak_mv", "max": 20}
    value, _ = sizing._predict(FakeCore({}, kickbacks), spec, 100)
    assert value == pytest.approx(9.0)


@pytest.mark.parametrize("margins", [(3.0, -1.0), (-1.0, 3.0)], ids=["second", "first"])
def test_worst_row_has_least_margin(margins):
    rows = [sizing.Row(spec="kickback", corner=f"c{i}", unit="mV", limit="", prediction=0.0,
                       margin=margin, verdict="") for i, margin in enumerate(margins)]
    assert study.worst(rows, "kickback").margin == -1.0


def test_unknown_figure_fails():
    spec = {"name": "odd", "figure": "decide.other", "max": 1}
    with pytest.raises(SizingError, match="no figure decide.other"):
        sizing._predict(FakeCore({}), spec, 100)


@pytest.mark.parametrize("values, expected", [((1.0, -1.0), 0.5), ((-1.0, -2.0), 0.0),
                                               ((2.0, 1.0), 1.0)])
def test_falling_root_and_its_ends(values, expected):
    start, end = values
    line = lambda x: start + (end - start) * x
    assert sizing.falling_root(line, 0.0, 1.0) == pytest.approx(expected, abs=1e-6)


# ------------------------------------------------------------------
# Study tables
# ------------------------------------------------------------------

def test_feasibility_covers_every_row_and_corner(devices):
    rows = sizing.feasibility(Sizing(), devices)
    corners = [corner.name for corner in sizing.read_corners()]
    for spec in sizing.read_specs():
        found = [row.corner for row in rows if row.spec == spec["name"]]
        if sizing.modelled(spec):
            assert found == spec.get("corners", corners), spec["name"]
        else:
            assert found == ["all"], spec["name"]


def test_committed_model_tables_are_current():
    text = study.TABLES.read_text()
    assert text.startswith(study.HEADER)
    _, attempts, rows = study.model_tables()
    assert attempts in text
    assert rows in text


# ------------------------------------------------------------------
# Second sources in the committed study tables
# ------------------------------------------------------------------

# Cases where the model and the bench differ by more than a factor of 2
SECOND_SOURCE_MISSES = {
    "offset_base_mnr": "the transient builds about three times the model's early imbalance "
                       "from a 1 um nMOS input, so the model refers latch nMOS shifts 4 times "
                       "too large for the nMOS pair",
    "kick_rec_rail":   "vlat rises more slowly than the model's MCLK edge while the input at "
                       "0 V draws from it, so the model's vlat coupling is 3.5 times too large",
    "kick_rec_fs_hot": "the same vlat edge at fs 85 C, 2.3 times too large",
}


def committed_second_sources():
    rows = study.read_table(study.TABLES.read_text(), "second-source-table")
    return {row[0]: (row[3], row[4]) for row in rows}


def second_source_cases():
    marked = []
    for case in study.SECOND_SOURCES:
        reason = SECOND_SOURCE_MISSES.get(case[0])
        marks = [pytest.mark.xfail(reason=reason, strict=True)] if reason else []
        marked.append(pytest.param(case, id=case[0], marks=marks))
    return marked


@pytest.mark.parametrize("case", second_source_cases())
def test_second_source_within_factor_of_two(devices, case):
    name, attempt, kind, _, _, corner, argument = case
    committed = committed_second_sources()
    assert name in committed, f"{name} is missing from {study.TABLES.name}"
    model_text, bench_text = committed[name]

    model = study.model_figure(kind, Core(study.ATTEMPTS[attempt][0], Corner(corner, devices)),
                               argument)
    assert float(model_text) == pytest.approx(model, rel=0.01), "the committed table is stale"
    if bench_text == "beyond 300":
        # no input in the bracket overcomes the shift, so the model must refer it beyond too
        assert abs(model) > study.TRIP_BRACKET[1]
        return
    assert 0.5 <= model / float(bench_text) <= 2


def test_read_table_needs_its_label_and_rules():
    text = ".. _demo:\n\n====  ===\nA     B\n====  ===\nx     1 2\n====  ===\n"
    assert study.read_table(text, "demo") == [["x", "1 2"]]
    with pytest.raises(ValueError, match="no table labelled"):
        study.read_table(text, "other")
    with pytest.raises(ValueError, match="no closing rule"):
        study.read_table(text.rsplit("====", 1)[0], "demo")


@pytest.mark.parametrize("label, model_column", [("transient-table", 1),
                                                 ("comparison-table", 3)])
def test_committed_model_columns_are_current(devices, label, model_column):
    rows = study.read_table(study.TABLES.read_text(), label)
    recommended = study.ATTEMPTS[study.RECOMMENDED][0]
    assert rows
    for row in rows:
        if label == "transient-table":
            latch = Core(recommended, Corner(row[0], devices)).evaluate(0.010)
        else:
            width, dv = float(row[1]), float(row[2]) * 1e-3
            latch = Core(study.point_sizing(row[0], width), Corner("tt", devices)).evaluate(dv)
        assert row[model_column] == study.number(latch.t_latch_ns), row
