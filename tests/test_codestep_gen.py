import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import codestep_gen  # noqa: E402


def test_committed_deck_is_generated():
    assert (ROOT / "benches" / "codestep.sp").read_text() == codestep_gen.deck()


def test_masters_hold_first_code():
    # code 40 sets bits 3 and 5, and a master sits low for a set bit
    assert codestep_gen.code_sequence()[0] == 40
    held = [line for line in codestep_gen.deck().splitlines() if line.startswith(".ic")]
    assert held == [
        ".ic v(xreg.xff0.m)={vdd}",
        ".ic v(xreg.xff1.m)={vdd}",
        ".ic v(xreg.xff2.m)={vdd}",
        ".ic v(xreg.xff3.m)=0",
        ".ic v(xreg.xff4.m)={vdd}",
        ".ic v(xreg.xff5.m)=0",
    ]


def test_trim_search_stays_on_default_solver():
    lines = codestep_gen.deck().splitlines()
    assert not any(line.startswith(".options") and "klu" in line for line in lines)
    control = lines.index(".control")
    solver = lines.index("option klu")
    transient = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert control < solver < transient
