import re
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches" / "channel"))
import trim  # noqa: E402
from phases import PhaseError  # noqa: E402


def log_of(*searches, count=None, per=63, late=0):
    """A run log of the trim deck, a search each (code, residual in mV)."""
    lines = [f"searches = {len(searches) if count is None else count}"]
    for k, (code, residual) in enumerate(searches, 1):
        first = (k - 1) * per + 1
        lines += [f"search_first_{k} = {first}", f"search_last_{k} = {first + 62 + late}", f"code_{k} = {code}",
                  f"baseline_mv_{k} = -19.4", f"residual_mv_{k} = {residual}"]
    return "\n".join(lines) + "\n"


def residual(log, count=2):
    return trim.worse(trim.searches(log, count))


# the worse residual, in either order

@pytest.mark.parametrize("first,second,expected", [
    (1.2, -1.5, -1.5), (-1.5, 1.2, -1.5), (1.5, -1.2, 1.5), (-1.2, 1.5, 1.5),
])
def test_the_worse_residual_in_either_order(first, second, expected):
    assert residual(log_of((42, first), (21, second))) == expected


@pytest.mark.parametrize("value", [2.001, -2.001, 1.999, -1.999])
def test_residual_near_the_limit_is_read_as_printed(value):
    # past 2 mV of either sign it must reach the row unchanged, so that the row fails it
    assert residual(log_of((42, 0.3), (21, value))) == value
    assert residual(log_of((42, value), (21, 0.3))) == value


def test_codes_and_residuals_of_each_search():
    results = trim.searches(log_of((42.0004, -0.52), (21, 0.61)), 2)
    assert [r["code"] for r in results] == [42, 21]
    assert [r["residual_mv"] for r in results] == [-0.52, 0.61]


# searches expected from the run

@pytest.mark.parametrize("mode,seed,count", [("trim", "", 2), ("trim", "7", 1), ("full_scale", "", 1)])
def test_searches_expected(mode, seed, count):
    assert trim.expected_searches(mode, seed) == count


def test_seed_not_set_fails():
    with pytest.raises(PhaseError, match="SIGNOFF_SEED is not set"):
        trim.expected_searches("trim", None)


def test_corner_with_one_search_fails():
    with pytest.raises(PhaseError, match="ran 1 searches, not 2"):
        residual(log_of((42, 0.3)), count=2)


def test_sample_with_two_searches_fails():
    with pytest.raises(PhaseError, match="ran 2 searches, not 1"):
        residual(log_of((42, 0.3), (21, 0.2)), count=1)


# searches that never end, codes never printed

def test_search_that_never_ends_fails():
    log = re.sub(r"^search_last_2 = .*\n", "", log_of((42, 0.3), (21, 0.2)), flags=re.M)
    with pytest.raises(PhaseError, match="search 2 never ended"):
        residual(log)


@pytest.mark.parametrize("late", [1, -1])
def test_search_ending_off_its_period_fails(late):
    with pytest.raises(PhaseError, match="not 62 periods later"):
        residual(log_of((42, 0.3), (21, 0.2), late=late))


def test_code_never_printed_fails():
    log = re.sub(r"^code_1 = .*\n", "", log_of((42, 0.3), (21, 0.2)), flags=re.M)
    with pytest.raises(PhaseError, match="code_1 printed 0 times"):
        residual(log)


@pytest.mark.parametrize("code", [41.5, 64, -1])
def test_code_off_the_codes_fails(code):
    with pytest.raises(PhaseError, match="which is no code"):
        residual(log_of((code, 0.3), (21, 0.2)))


# missing or garbled records

@pytest.mark.parametrize("record,message", [
    ("", "residual_mv_2 printed 0 times"),
    ("residual_mv_2 = 0.2\nresidual_mv_2 = 0.2", "residual_mv_2 printed 2 times"),
    ("residual_mv_2 = nan", "residual_mv_2 = nan"),
    ("residual_mv_2 = 0.2mV", "residual_mv_2 = 0.2mV"),
])
def test_missing_or_garbled_record_fails(record, message):
    log = re.sub(r"^residual_mv_2 = .*$", record, log_of((42, 0.3), (21, 0.2)), flags=re.M)
    with pytest.raises(PhaseError, match=message):
        residual(log)


def test_search_past_the_expected_fails():
    log = log_of((42, 0.3), (21, 0.2)) + "residual_mv_3 = 0.1\n"
    with pytest.raises(PhaseError, match="holds searches"):
        residual(log)


def test_no_search_fails():
    with pytest.raises(PhaseError, match="no search"):
        trim.worse([])


def test_post_fails_on_a_folder_without_its_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert trim.main([]) == 1
    assert "trim:" in capsys.readouterr().err


def test_post_fails_without_seed(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert trim.main([]) == 1
    assert "SIGNOFF_SEED is not set" in capsys.readouterr().err


def test_unknown_mode_fails():
    assert trim.main(["half_scale"]) == 2
