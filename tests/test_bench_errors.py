"""A missing or garbled bench input fails with an error naming what and where.

The inputs are in tests/cases/: a configuration whose switch_block schematic
does not exist, and small decks that are tests/cases/skew_small.sp with one
line broken, run as the switch_skew bench of tests/cases/bench_deck.toml
(-D deck=PATH). skew_small.sp itself must run and give a figure, so that a
broken deck fails for its broken line alone.
"""

import difflib

import pytest

from run_signoff import CASES, ROOT, bench_figures, signoff

DECK_CONFIG = CASES / "bench_deck.toml"
SMALL = CASES / "skew_small.sp"


def sim(config, out_dir, *extra):
    return signoff("sim", config, "switch_skew", "--schematic",
                   "--corner", "tt", "--at", "temp=27", "--out", out_dir, *extra)


def netlist_lines(path):
    """A deck's lines less its comments (the title line is a comment too)."""
    return [line for line in (ROOT / path).read_text().splitlines()
            if not line.startswith("*")]


def assert_one_line_broken(deck):
    """DECK is skew_small.sp with one line changed or added."""
    diff = [d for d in difflib.ndiff(netlist_lines(SMALL), netlist_lines(deck))
            if d[:2] in ("- ", "+ ")]
    assert len([d for d in diff if d.startswith("+ ")]) == 1, diff
    assert len(diff) <= 2, diff


def assert_names(out, *names):
    low = out.casefold()
    for name in names:
        assert str(name).casefold() in low, f"output does not name {name!r}:\n{out}"


def test_configs_in_cases_validate():
    for config in (DECK_CONFIG, CASES / "missing_schematic.toml"):
        rc, out = signoff("validate", config)
        assert rc == 0, f"{config} does not validate:\n{out}"


def test_small_deck_runs(out_dir):
    rc, out = sim(DECK_CONFIG, out_dir, "-D", f"deck={SMALL}")
    runs = bench_figures(out, "switch_skew")
    assert rc in (0, 1), out
    assert len(runs) == 1 and "skew_ps" in runs[0][1], f"no skew_ps:\n{out}"


def test_missing_schematic(out_dir):
    missing = "tests/cases/absent/switch_block.spice"
    assert not (ROOT / missing).exists()
    rc, out = sim(CASES / "missing_schematic.toml", out_dir)
    assert rc != 0, out
    assert not bench_figures(out, "switch_skew"), out
    assert_names(out, "switch_block", missing)


# (deck, text of its broken line that the error must quote)
BROKEN = [
    pytest.param("skew_unknown_load.sp", "no_such_load", id="unknown_cell"),
    pytest.param("garbled_source.sp", "pw#l", id="garbled_source"),
    pytest.param("garbled_control.sp", "abs(t_t - t_b", id="garbled_control"),
    pytest.param(
        "garbled_junk.sp", "@@ garbled", id="garbled_junk",
        marks=pytest.mark.xfail(strict=False, reason=(
            "with a line that starts with @, ngspice stops on "
            "'incomplete or empty netlist'; signoff relays only that, and "
            "neither its message nor the run log names the line"))),
    pytest.param(
        "garbled_param.sp", "inv_stage w=", id="garbled_param",
        marks=pytest.mark.xfail(strict=False, reason=(
            "the run log names the line ('Netlist line no. N: Mismatch: 0 "
            "formal but 1 actual params', N counted in the run's run.sp), "
            "but signoff's message gives only 'fatal error in ngspice'"))),
]


@pytest.mark.parametrize("deck, quoted", BROKEN)
def test_broken_deck(out_dir, deck, quoted):
    path = CASES / deck
    assert_one_line_broken(path)
    rc, out = sim(DECK_CONFIG, out_dir, "-D", f"deck={path}")
    assert rc != 0, out
    assert not bench_figures(out, "switch_skew"), f"a figure was printed:\n{out}"
    # where: the bench, and the run log of this run
    assert_names(out, "switch_skew", f"{out_dir}/spec/switch_skew/")
    # what: the broken line
    assert_names(out, quoted)


def test_deck_without_its_cell(out_dir):
    """The device under test misspelled: the deck no longer holds its cell.

    signoff refuses the deck before any run and names the bench and the cell
    it lacks (not the misspelled name).
    """
    path = CASES / "skew_dut_misspelled.sp"
    assert_one_line_broken(path)
    rc, out = sim(DECK_CONFIG, out_dir, "-D", f"deck={path}")
    assert rc != 0, out
    assert not bench_figures(out, "switch_skew"), f"a figure was printed:\n{out}"
    # one message names both: "switch_block" alone is in every run's trailer
    assert any("switch_skew" in line and "switch_block" in line
               for line in out.splitlines()), out
