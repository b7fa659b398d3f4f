from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def deck_lines(name):
    lines = []
    for line in (BENCHES / name).read_text().splitlines():
        stripped = line.strip()
        if stripped.startswith(".include") and stripped.split()[1].endswith(".inc"):
            lines += deck_lines(stripped.split()[1])
        else:
            lines.append(stripped)
    return lines


SEARCH = "foreach bias_code 8 7 9 6 10 5 11 4 12 3 13 2 14 1 15 0"


def test_includes_are_expanded():
    assert ".include bias.inc" in (BENCHES / "segment_common.inc").read_text()
    assert SEARCH in deck_lines("segment.sp")


@pytest.mark.parametrize("name", ["segment.sp", "path.sp", "codestep.sp", "carry.sp"])
def test_trim_search_runs_before_klu(name):
    # the bias include's own control block runs first, on the default solver
    lines = deck_lines(name)
    assert not any(line.startswith(".option") and "klu" in line for line in lines)
    search = lines.index(SEARCH)
    solver = lines.index("option klu")
    transient = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert search < solver < transient
    assert lines[solver:transient].count(".control") == 0


def test_word_gap_has_no_trim_search():
    lines = deck_lines("wordgap.sp")
    assert ".options method=trap klu" in lines
    assert SEARCH not in lines


def test_missing_deck_fails():
    with pytest.raises(FileNotFoundError):
        deck_lines("nodeck.sp")
