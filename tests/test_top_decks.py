import re

import pytest

from loader import ROOT, load
from ostrel import cosim, dither_runs, spice, tdc_runs, top
from ostrel.measure import MeasurementError
from ostrel.model.logic.package import PRESET_WAIT_DEFAULT

power = load("benches/power.py", "power_bench")
startup = load("benches/startup.py", "startup_bench")
lock = load("benches/lock.py", "lock_bench")

CORNER = spice.Corner(**spice.CORNERS["typical"])
START = top.Start(fcw=20, coarse=28, medium=30, fine=14, gain_seed=3144, period_seed=6684, ratio_seed=4133,
                  duty_seed=251, fraction=87)
CHECKED = ("refbuf", "saff_dither", "ostrel_analog", "tdc", "retimer", "dco")


def joined(text):
    return re.sub(r"\n\+", " ", text)


def ports():
    found = {}
    for path in (ROOT / "circuits").glob("*.sp"):
        for line in joined(path.read_text()).splitlines():
            words = line.split()
            if words and words[0].lower() == ".subckt":
                found[words[1]] = words[2:]
    return found


def instances(deck, cell):
    """Node lists of the deck's instances of cell."""
    return [line.split()[1:-1] for line in joined(deck).splitlines()
            if line[:1].lower() == "x" and line.split()[-1] == cell]


def decks():
    retimer, _ = tdc_runs.retimer_deck(CORNER, "retimer20", 200e-12, 500e-12, 2e-12, 5)
    return {
        "lock": lock.write_deck(CORNER, START, 40e-9),
        "power": power.deck(CORNER, dict(coarse=3, medium=33, fine=17)),
        "startup": startup.deck(CORNER, 0, 1),
        "tdc line": tdc_runs.line_deck(CORNER),
        "tdc sweep": tdc_runs.sweep_deck(CORNER, 6e-12, 5)[0],
        "tdc retimer": retimer,
        "dither": dither_runs.deck(CORNER)[0],
    }


@pytest.mark.parametrize("name", ["lock", "power", "startup", "tdc line", "tdc sweep", "tdc retimer", "dither"])
def test_every_instance_has_its_cell_ports(name):
    deck = decks()[name]
    known = ports()
    seen = 0
    for cell in CHECKED:
        for nodes in instances(deck, cell):
            assert len(nodes) == len(known[cell]), f"{name}: {cell} with {len(nodes)} nodes"
            seen += 1
    assert seen > 0


@pytest.mark.parametrize("name", ["power", "startup", "tdc line", "tdc sweep", "tdc retimer"])
def test_refbuf_takes_the_dither_output(name):
    deck = decks()[name]
    (refbuf,) = instances(deck, "refbuf")
    (dither,) = instances(deck, "saff_dither")
    named = dict(zip(ports()["refbuf"], refbuf))
    assert (named["frefi"], named["fref_dly"]) == (dither[2], dither[3])
    for pin in dither[4:]:
        assert re.search(rf"(?m)^v{pin} {pin}_(drv|src) ", deck, re.I), f"{name}: {pin} is not driven"


def test_lock_deck_places_the_dither_pins_on_the_top():
    deck = lock.write_deck(CORNER, START, 40e-9)
    (nodes,) = instances(deck, "ostrel_analog")
    named = dict(zip(ports()["ostrel_analog"], nodes))
    assert [named[f"dither{i}"] for i in range(9)] == [f"dither{i}" for i in range(9)]
    (inside,) = instances((ROOT / "circuits/ostrel_analog.sp").read_text(), "saff_dither")
    assert inside[4:] == [f"dither{i}" for i in range(9)]
    for i in range(9):
        assert f"adither{i}_da [d_dither{i}] [dither{i}_drv] logic_out" in deck


def logic_vectors(deck):
    """Input and output nodes of the d_cosim instance, bit 0 first."""
    match = re.search(r"^actrl \[\n(.*?)^\+ \] \[\n(.*?)^\+ \] ", deck, re.S | re.M)
    inputs, outputs = (" ".join(line.lstrip("+") for line in part.splitlines()).split()[::-1]
                       for part in match.groups())
    return inputs, outputs


def test_lock_deck_enables_the_dither_and_reads_its_levels():
    inputs, outputs = logic_vectors(top.closed_loop(START, library="/unused/ostrel_cosim.so"))
    assert len(inputs) == cosim.INPUT_WIDTH and len(outputs) == cosim.OUTPUT_WIDTH
    assert inputs[118] == "done"
    assert outputs[159:168] == [f"d_dither{i}" for i in range(9)]
    assert outputs[157:159] != ["d_dither0", "d_dither1"]
    off = top.Start(**{**START.__dict__, "saff_dither": False})
    inputs, _ = logic_vectors(top.closed_loop(off, library="/unused/ostrel_cosim.so"))
    assert inputs[118] == "dzero"


def test_wrapper_matches_the_field_map():
    text = (ROOT / "rtl/ostrel_cosim.v").read_text()
    assert ".saff_dither_en(din[118])" in text
    assert ".saff_dither(saff_dither)" in text
    assert re.search(r"assign dout = \{24'b0, saff_dither, cal_failed, locked,", text)
    assert cosim.OUTPUTS["saff_dither"] == (159, 9) and cosim.OUTPUTS["cal_failed"] == (158, 1)


def test_power_deck_holds_the_dither_at_mid_level_on_its_own_supply():
    deck = power.deck(CORNER, dict(coarse=3, medium=33, fine=17))
    high = {int(i) for i in re.findall(r"(?m)^vdither(\d) dither\d_drv vss \{vdd\}", deck)}
    low = {int(i) for i in re.findall(r"(?m)^vdither(\d) dither\d_drv vss 0", deck)}
    assert high == {2, 5, 8} and low == {0, 1, 3, 4, 6, 7}
    (dither,) = instances(deck, "saff_dither")
    assert dither[0] == "vdd_saff_dither" and "saff_dither" in power.SUPPLIES


def test_lock_deck_ties_the_duty_seed_above_the_dither_enable():
    inputs, _ = logic_vectors(top.closed_loop(START, library="/unused/ostrel_cosim.so"))
    assert cosim.INPUTS["duty_seed"] == (119, 9)
    bits = [int(node == "done") for node in inputs[119:128]]
    assert sum(bit << i for i, bit in enumerate(bits)) == START.duty_seed
    assert all(node in ("done", "dzero") for node in inputs[119:128])
    text = (ROOT / "rtl/ostrel_cosim.v").read_text()
    assert ".duty_seed({din[127:119], 7'b0})" in text


@pytest.mark.parametrize("wait", [1, 2, 3])
def test_lock_deck_ties_the_preset_wait_above_the_duty_seed(wait):
    inputs, _ = logic_vectors(top.closed_loop(top.Start(**{**START.__dict__, "preset_wait": wait}),
                                              library="/unused/ostrel_cosim.so"))
    assert cosim.INPUTS["preset_wait"] == (128, 2)
    assert [int(node == "done") for node in inputs[128:130]] == [wait & 1, wait >> 1]
    assert all(node == "dzero" for node in inputs[130:])
    assert ".preset_wait(din[129:128])" in (ROOT / "rtl/ostrel_cosim.v").read_text()


def test_lock_bench_takes_the_shortest_preset_wait():
    assert lock.PRESET_WAIT == 1 and lock.FIRST_EDGE == 5
    assert START.preset_wait == PRESET_WAIT_DEFAULT == 3


@pytest.mark.parametrize("duty, seed", [(0.5, 256), (0.45, 230), (0.55, 282), (0.25, 128), (0.75, 384)])
def test_duty_seed_of_a_measured_duty(duty, seed):
    assert top.duty_seed(duty) == seed


@pytest.mark.parametrize("duty", [0.2, 0.8, float("nan"), -0.5])
def test_duty_seed_outside_the_logic_range_fails(duty):
    with pytest.raises(MeasurementError):
        top.duty_seed(duty)


def test_line_deck_gives_each_edge_room_for_twice_the_step_limit():
    deck = tdc_runs.line_deck(CORNER)
    source = re.search(r"pwl\(([^)]*)\)", deck).group(1).split()
    times = [float(t.rstrip("p")) for t in source[0::2]]
    levels = source[1::2]
    # the two edges at the midpoints of their ramps, and the end of the run
    edges = [(times[i] + times[i + 1]) / 2 for i in range(len(levels) - 1) if levels[i] != levels[i + 1]]
    stop = float(re.search(r"^\.tran \S+ (\S+)p", deck, re.M).group(1))
    assert len(edges) == 2 and edges[0] == pytest.approx(200) and stop == pytest.approx(2200)
    room = min(edges[1] - edges[0], stop - edges[1])
    assert room >= 2 * 15 * 33


def test_model_line_deck_gives_each_edge_the_fit_window():
    deck = tdc_runs.line_deck(CORNER, 600e-12)
    assert "pwl(0 {vdd} 191p {vdd} 209p 0 791p 0 809p {vdd})" in deck
    assert re.search(r"^\.tran 0\.5p 1400p 0 1p$", deck, re.M)


def test_decision_deck_holds_the_saff_clock_inputs_in_place_of_the_tdc():
    full, _ = tdc_runs.retimer_deck(CORNER, "full", 200e-12, 1e-9, 2e-12, 5)
    bare, stop = tdc_runs.retimer_deck(CORNER, "bare", 200e-12, 1e-9, 2e-12, 5, line=False)
    assert "Xtdc " in full and "Xtdc " not in bare
    assert not re.search(r"^Cq\d+ ", bare, re.M) and not re.search(r"xtdc\.tap", bare)
    for entry in tdc_runs.SAFF_CLOCK_LOAD + ["Xret vdd vss fref_b ckv_c en bypass ckr retimer"]:
        assert entry in bare
    assert re.search(r"^Xref .* refbuf$", bare, re.M) and re.search(r"^Xdither .* saff_dither$", bare, re.M)
    # every dither stage at level 0
    assert all(f"Vdither{k} dither{k}_src 0 0" in bare for k in range(9))
    assert stop == pytest.approx(1e-9 + 4 * (3 * 200e-12 + 2e-12) + 2.5 * 200e-12)
